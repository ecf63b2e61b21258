# ------------------------------------------------------------------
# __main__.py    tallysar command line
# ------------------------------------------------------------------
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from tallysar.errors import TallysarError

COMP_PARAMS = "design/sar10/sar10_comp.toml"


def _comp(args) -> None:
    from tallysar.cells import sar10_comp

    params = sar10_comp.load_params(args.params)
    if args.schematic:
        path = Path(args.schematic)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(sar10_comp.schematic(params))
    if args.gds:
        from tallysar.layout import sar10_comp as comp_layout

        path = Path(args.gds)
        path.parent.mkdir(parents=True, exist_ok=True)
        comp_layout.write_gds(params, path)


def _size(args) -> None:
    from tallysar.sizing.record import size, write_record

    from tallysar.spec import load_spec

    out = Path(args.out or f"build/sizing/{load_spec(args.spec)['name']}.json")
    record = size(args.spec, runs=out.parent / "runs", parasitics=args.parasitics)
    write_record(record, out)
    residue, caps = record["residue"], record["capacitors"]
    print(f"tallysar size: {out}: N = {residue['N']}, M = {residue['M']}, "
          f"bound {residue['bound']}, brute force {residue['brute_force']}")
    print(f"tallysar size: mismatch {caps['mismatch_pct_sqrt_ff']:.3f} %·sqrt(fF), "
          f"Cu = {caps['cu_ff']:.2f} fF ({caps['cu_set_by']}), Cdec = {caps['cdec_pf']:.1f} pF")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="tallysar")
    commands = parser.add_subparsers(dest="command", required=True)

    comp = commands.add_parser("comp", help="write the sar10_comp schematic and layout")
    comp.add_argument("--params", default=COMP_PARAMS)
    comp.add_argument("--schematic", help="path of the SPICE schematic to write")
    comp.add_argument("--gds", help="path of the GDS layout to write")
    comp.set_defaults(run=_comp)

    sizer = commands.add_parser("size", help="size a SAR from its specification")
    sizer.add_argument("spec", help="specification, for example specs/sar10.toml")
    sizer.add_argument("--out", help="sizing record to write (default build/sizing/NAME.json)")
    sizer.add_argument("--parasitics", help="first parasitic values (default design/NAME/parasitics.toml)")
    sizer.set_defaults(run=_size)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except TallysarError as error:
        print(f"tallysar: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
