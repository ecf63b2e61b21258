# ------------------------------------------------------------------
# plots.py    figures of the design reports
# ------------------------------------------------------------------
from __future__ import annotations

from pathlib import Path

from tallysar.errors import TallysarError
from tallysar.sizing.gmid_checks import at_overdrive, curve_of

STYLES = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def gmid_unit_plot(tables, out: str | Path, generator: str, kind: str, l: float, vds: float, vsb: float,
                   overdrive: float, assumed_gm_id: float, corners: list[str]) -> list[dict]:
    """gm/ID against ID/W of one device at CORNERS, with the point at OVERDRIVE marked."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot
    except ImportError:
        raise TallysarError("matplotlib: not installed (pip install tallysar[plot])") from None

    figure, axes = pyplot.subplots(figsize=(7.0, 4.6), dpi=110)
    points = []
    for corner in corners:
        curve = curve_of(tables, kind, corner, l, vds, vsb)
        colour = STYLES.get(corner)
        axes.semilogx(curve.columns["id_w"] * 1e6, curve.columns["gm_id"], color=colour, label=corner)
        point = at_overdrive(tables, kind, corner, l, vds, vsb, overdrive)
        axes.plot(point["id_w"] * 1e6, point["gm_id"], "o", color=colour)
        points.append(point)
    axes.axhline(assumed_gm_id, color="grey", linestyle="--", linewidth=0.8,
                 label=f"first pass, {assumed_gm_id:g} /V assumed")
    axes.set_xlim(1e-3, 1e3)
    axes.set_xlabel("ID/W (uA/um)")
    axes.set_ylabel("gm/ID (1/V)")
    axes.set_title(f"{kind} W = {points[0]['w']:g} um, L = {l:g} um, VDS = {vds:g} V, VSB = {vsb:g} V; "
                   f"dots at VGS - Vth = {overdrive:g} V", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, metadata={"Software": generator,
                                  "Description": "generated file, never edited by hand"})
    pyplot.close(figure)
    return points
