# ------------------------------------------------------------------
# __main__.py    tallysar command line
# ------------------------------------------------------------------
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from tallysar.errors import TallysarError

SIZING      = "build/sizing/sar10.json"
GMID_PLAN   = "design/sar10/gmid.toml"
GMID_TABLES = "build/gmid"


def _comp(args) -> None:
    from tallysar.cells import sar10_comp

    params = sar10_comp.record_params(args.record)
    if args.schematic:
        path = Path(args.schematic)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(sar10_comp.schematic(params))
    if args.gds:
        from tallysar.layout import sar10_comp as comp_layout

        path = Path(args.gds)
        path.parent.mkdir(parents=True, exist_ok=True)
        comp_layout.write_gds(params, path)


def _cuarray(args) -> None:
    from tallysar.cells import sar10_cu_array

    if args.schematic:
        path = Path(args.schematic)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(sar10_cu_array.schematic())
    if args.gds:
        from tallysar.layout import sar10_cu_array as array_layout

        array_layout.write_gds(sar10_cu_array.record_geometry(args.record), args.gds)


def _size(args) -> None:
    from tallysar.sizing.record import size, summary, write_record

    from tallysar.spec import load_spec

    out = Path(args.out or f"build/sizing/{load_spec(args.spec)['name']}.json")
    record = size(args.spec, runs=out.parent / "runs", parasitics=args.parasitics, tables=args.tables,
                  gmid_plan=args.gmid_plan, switch_plan=args.switches, unit_plan=args.unit_plan)
    write_record(record, out)
    for line in summary(record, out):
        print(line)


def _gmid(args) -> None:
    from tallysar.sizing import gmid, gmid_sweep

    plan = gmid.read_plan(args.plan)
    generator = f"tallysar gmid --plan {args.plan} --out {args.out}"
    runs = args.runs or str(Path(args.out) / "runs")
    index = gmid_sweep.write_tables(plan, args.out, runs=runs, jobs=args.jobs, generator=generator)
    weak = index["weak_inversion"]
    worst_check = max(abs(e) for c in index["check"] for e in c["error_pct"].values())
    print(f"tallysar gmid: {args.out}: {len(index['tables'])} tables, {index['runs']} ngspice runs, "
          f"{index['cpu_s']:.1f} CPU s on {index['jobs']} workers")
    print(f"tallysar gmid: separate .op within {worst_check:.3f} %, weak inversion within "
          f"{abs(weak['worst']['error_pct']):.2f} % on {weak['curves']} curves, "
          f"n from {weak['n_range'][0]:.3f} to {weak['n_range'][1]:.3f}")


def _gmid_plot(args) -> None:
    from tallysar.plots import gmid_unit_plot
    from tallysar.sizing.gmid import load_tables

    tables = load_tables(args.tables)
    generator = f"tallysar gmid-plot --tables {args.tables} --out {args.out}"
    points = gmid_unit_plot(tables, args.out, generator, "nfet", args.l, args.vds, args.vsb,
                            args.overdrive, args.assumed, args.corners)
    for point in points:
        print(f"tallysar gmid-plot: {point['corner']}: VGS {point['vgs']:.3f} V, Vth {point['vth']:.3f} V, "
              f"gm/ID {point['gm_id']:.2f} /V, ID/W {point['id_w'] * 1e6:.3f} uA/um, "
              f"fT {point['ft'] / 1e9:.2f} GHz")


def _gmid_study(args) -> None:
    from tallysar.sizing.gmid import load_tables
    from tallysar.sizing.gmid_checks import interpolation_errors

    dense = load_tables(args.dense)
    for low, high in zip(args.bands[::2], args.bands[1::2]):
        errors = interpolation_errors(dense, args.vds, args.vsb, (low, high))
        figures = ", ".join(f"{q} {e['p95_pct']:.2f}/{e['max_pct']:.2f}" for q, e in errors.items())
        points = next(iter(errors.values()))["points"]
        print(f"tallysar gmid-study: vds {low:g} to {high:g} V, {points} points, "
              f"95th percentile/largest error in %: {figures}")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="tallysar")
    commands = parser.add_subparsers(dest="command", required=True)

    comp = commands.add_parser("comp", help="write the sar10_comp schematic and layout from the sizing record")
    comp.add_argument("--record", default=SIZING, help=f"sizing record (default {SIZING})")
    comp.add_argument("--schematic", help="path of the SPICE schematic to write")
    comp.add_argument("--gds", help="path of the GDS layout to write")
    comp.set_defaults(run=_comp)

    array = commands.add_parser("cuarray", help="write the sar10_cu_array schematic and layout from the sizing record")
    array.add_argument("--record", default=SIZING, help=f"sizing record (default {SIZING})")
    array.add_argument("--schematic", help="path of the SPICE schematic to write")
    array.add_argument("--gds", help="path of the GDS layout to write")
    array.set_defaults(run=_cuarray)

    sizer = commands.add_parser("size", help="size a SAR from its specification")
    sizer.add_argument("spec", help="specification, for example specs/sar10.toml")
    sizer.add_argument("--out", help="sizing record to write (default build/sizing/NAME.json)")
    sizer.add_argument("--parasitics", help="first parasitic values (default design/NAME/parasitics.toml)")
    sizer.add_argument("--tables", default=GMID_TABLES, help=f"gm/ID tables (default {GMID_TABLES})")
    sizer.add_argument("--gmid-plan", default=GMID_PLAN, help=f"sweep plan of the tables (default {GMID_PLAN})")
    sizer.add_argument("--switches", help="switch sizing plan (default design/NAME/switches.toml)")
    sizer.add_argument("--unit-plan", help="search plan of the half unit (default design/NAME/unit_cap.toml)")
    sizer.set_defaults(run=_size)

    tables = commands.add_parser("gmid", help="sweep the gm/ID tables in ngspice")
    tables.add_argument("--plan", default=GMID_PLAN, help=f"sweep plan (default {GMID_PLAN})")
    tables.add_argument("--out", default="build/gmid", help="folder of the tables (default build/gmid)")
    tables.add_argument("--runs", help="folder of the ngspice runs (default OUT/runs)")
    tables.add_argument("--jobs", type=int, help="ngspice runs at once (default: the usable cores)")
    tables.set_defaults(run=_gmid)

    plot = commands.add_parser("gmid-plot", help="plot gm/ID against ID/W of the comparator input unit")
    plot.add_argument("--tables", default="build/gmid")
    plot.add_argument("--out", default="reports/gmid-unit.png")
    plot.add_argument("--l", type=float, default=0.3, help="length in um (default the first-pass unit's)")
    plot.add_argument("--vds", type=float, default=0.9)
    plot.add_argument("--vsb", type=float, default=0.0)
    plot.add_argument("--overdrive", type=float, default=0.2,
                      help="VGS - Vth of the marked point (default the first-pass sizing's)")
    plot.add_argument("--assumed", type=float, default=10.0,
                      help="gm/ID that the first-pass sizing assumed (default 10 /V)")
    plot.add_argument("--corners", nargs="+", default=["tt", "ss_cold", "ff_hot"])
    plot.set_defaults(run=_gmid_plot)

    study = commands.add_parser("gmid-study", help="error of the lookup on a sub-grid of a dense sweep")
    study.add_argument("--dense", required=True, help="folder of the dense tables")
    study.add_argument("--vds", type=float, nargs="+", required=True, help="vds values of the sub-grid")
    study.add_argument("--vsb", type=float, nargs="+", required=True, help="vsb values of the sub-grid")
    study.add_argument("--bands", type=float, nargs="+", default=[0.1, 0.3, 0.3, 0.9, 0.9, 1.8],
                       help="vds bands, as pairs of low and high")
    study.set_defaults(run=_gmid_study)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except TallysarError as error:
        print(f"tallysar: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
