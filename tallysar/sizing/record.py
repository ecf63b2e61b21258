# ------------------------------------------------------------------
# record.py    sizing record of a SAR specification
# ------------------------------------------------------------------
from __future__ import annotations

import json
import os
import tempfile
from pathlib import Path

from tallysar.benches.comparator import DesignError, read_design
from tallysar.conversion import SarModel
from tallysar.sizing import comparator, gmid, strongarm, unit_mismatch
from tallysar.sizing.search import SizingError
from tallysar.sizing.capacitors import capacitor_record, read_parasitics
from tallysar.sizing.residue import residue_record
from tallysar.spec import load_spec, main_bits


def default_parasitics(spec_path: str | Path, name: str) -> Path:
    """design/NAME/parasitics.toml beside the specification's folder."""
    return Path(spec_path).resolve().parents[1] / "design" / name / "parasitics.toml"


# integration window of the noise transients, long enough for the largest load
TRAJECTORY_STOP_S = 3e-9

# the gain bench's main unit may lag the sized Cu by its print rounding
UNIT_TOLERANCE = 0.005


def check_bench_unit(parasitics: str | Path, cu_ff: float) -> None:
    """The gain bench's main unit must be the sized Cu."""
    try:
        drawn = read_design(parasitics).cu_ff
    except DesignError as error:
        raise SizingError(str(error)) from None
    if abs(drawn / cu_ff - 1) > UNIT_TOLERANCE:
        raise SizingError(f"{parasitics}: main.unit_ff {drawn:g} fF differs from the sized Cu "
                          f"{cu_ff:g} fF by more than {100 * UNIT_TOLERANCE:g} %")


def default_design(spec_path: str | Path, name: str) -> Path:
    """design/NAME/comparator.toml beside the specification's folder."""
    return Path(spec_path).resolve().parents[1] / "design" / name / "comparator.toml"


def comparator_sizing(spec: dict, model: SarModel, design: Path, parasitics: Path, tables_path: str | Path,
                      gmid_plan: str | Path, runs: Path) -> dict:
    """The comparator and timing sections, from the tables and the built comparator."""
    tables = gmid.load_tables(tables_path)
    corners = list(gmid.read_plan(gmid_plan).corners)
    lsb_v = (spec["references"]["vrefp_v"] - spec["references"]["vrefn_v"]) / model.total_cu

    def bias_run(folder):
        _, measured = comparator.load_measured(comparator.read_design(design)["measured"])
        return strongarm.integration_bias(measured["cell"], folder, "tt")

    def noise_run(params, built_bias, folder, fingers_max):
        """Worst corner by the static form from the tables, load by the trajectory form there."""
        bias = strongarm.integration_bias(params, folder / "op", "tt")
        static = strongarm.worst_corner_noise(tables, params, bias, corners, lsb_v=lsb_v)
        worst = static["worst"]["corner"]
        target = spec["comparator"]["noise_target_lsb"]
        corner_bias = strongarm.integration_bias(params, folder / f"op_{worst}", worst)
        runs = []

        def noise(fingers):
            loaded = dict(params, load=dict(params["load"], fingers=fingers))
            path = strongarm.integration_trajectory(loaded, folder / f"load{fingers}", worst, bias=corner_bias,
                                                    stop=TRAJECTORY_STOP_S)
            figure = strongarm.trajectory_figure(path, lsb_v)
            runs.append({"fingers": fingers, "t_int_ps": 1e12 * figure.t_int_s, "noise_lsb": figure.sigma_lsb,
                         "cpu_s": path["cpu_s"]})
            return figure.sigma_lsb

        fingers, _ = comparator.least_load(noise, target, 1, fingers_max)
        return {"target_lsb": target, "static_by_corner": static["corners"],
                "worst": {"corner": worst, "sigma_lsb": next(r["noise_lsb"] for r in runs if r["fingers"] == fingers)},
                "load_fingers": fingers, "load_runs": runs, "bias": bias}

    return comparator.comparator_record(spec, corners, design, parasitics, tables, bias_run,
                                        unit_mismatch.unit_gm_spread, noise_run, runs / "comparator", model)


def size(spec_path: str | Path, runs: str | Path = "build/sizing/runs",
         parasitics: str | Path | None = None, tables: str | Path = "build/gmid",
         gmid_plan: str | Path = "design/sar10/gmid.toml", design: str | Path | None = None) -> dict:
    """Every sizing step that is built, as one record."""
    spec = load_spec(spec_path)
    parasitics = parasitics or default_parasitics(spec_path, spec["name"])
    design = design or default_design(spec_path, spec["name"])
    cp_fraction = read_parasitics(parasitics)
    residue = residue_record(main_bits(spec), spec["ripple"]["attenuation"])
    model = SarModel(residue["N"], residue["M"])
    capacitors = capacitor_record(spec, model, Path(runs), cp_fraction)
    check_bench_unit(parasitics, capacitors["cu_ff"])
    sections = comparator_sizing(spec, model, Path(design), Path(parasitics), tables, gmid_plan, Path(runs))
    return {
        "generator":  f"tallysar size {spec_path}",
        "note":       "generated file, rebuilt by make and never edited by hand",
        "name":       spec["name"],
        "kit":        spec["kit"],
        "residue":    residue,
        "capacitors": capacitors,
        **sections,
    }


def write_record(record: dict, path: str | Path) -> None:
    """Write the record whole or not at all."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, scratch = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            json.dump(record, stream, indent=2)
            stream.write("\n")
        os.replace(scratch, path)
    except BaseException:
        os.unlink(scratch)
        raise
