# ------------------------------------------------------------------
# gmid_sweep.py    sweep runs that write the gm/ID tables
# ------------------------------------------------------------------
from __future__ import annotations

import json
import multiprocessing
import os
import shutil
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from tallysar.sizing import gmid_checks
from tallysar.sizing.gmid import (INDEX, Device, SweepPlan, Tables, read_table, sweep_deck, sweep_frame,
                                  table_name, write_table)
from tallysar.spicerun import run_ngspice

# ------------------------------------------------------------------
# Sweep runs
# ------------------------------------------------------------------
def default_jobs() -> int:
    return len(os.sched_getaffinity(0))


def run_sweep(plan: SweepPlan, device: Device, corner: dict, runs: Path, generator: str,
              staging: Path) -> dict:
    """One device at one corner: run, write its table, read it back and check weak inversion."""
    name = f"{device.kind}_{corner['name']}"
    run = run_ngspice(sweep_deck(plan, device, corner, "sweep.txt"), runs / name, name, ["sweep.txt"])
    frame = sweep_frame(plan, device, corner, run.outputs[0].read_text(), str(run.outputs[0]))
    path = staging / table_name(device, corner)
    write_table(path, frame, device, corner, generator)
    weak = gmid_checks.weak_inversion_table(read_table(path), device.kind, corner["temp"])
    return {"kind": device.kind, "model": device.model, "corner": corner["name"],
            "file": table_name(device, corner), "rows": len(frame), "cpu_s": round(run.cpu_s, 3),
            "weak_inversion": weak}


def _work(item):
    what, plan, device, corner, runs, generator, staging = item
    if what == "sweep":
        return what, run_sweep(plan, device, corner, runs, generator, staging)
    return what, gmid_checks.run_check(plan, corner, runs)


def write_tables(plan: SweepPlan, out: str | Path, runs: str | Path | None = None,
                 jobs: int | None = None, generator: str = "tallysar gmid") -> dict:
    """Sweep every device at every corner, check the tables, and write them all or none.

    Each sweep or check is one worker process, so the ngspice runs and the
    writing of the tables share the cores.
    """
    out = Path(out)
    runs = Path(runs) if runs else out / "runs"
    out.mkdir(parents=True, exist_ok=True)
    index_path = out / INDEX
    if index_path.exists():
        index_path.unlink()
    jobs = jobs or default_jobs()
    staging = Path(tempfile.mkdtemp(dir=out, prefix=".staging-"))
    try:
        work = [("sweep", plan, device, corner, runs, generator, staging)
                for device in plan.devices for corner in plan.corners]
        work += [("check", plan, None, corner, runs, generator, staging)
                 for corner in plan.corners if corner["name"] in plan.check_corners]
        context = multiprocessing.get_context("fork")
        with ProcessPoolExecutor(max_workers=jobs, mp_context=context) as pool:
            results = list(pool.map(_work, work))
        entries = [r for what, r in results if what == "sweep"]
        measured = [r for what, r in results if what == "check"]

        for entry in entries:
            os.replace(staging / entry["file"], out / entry["file"])
        checked = Tables({(e["kind"], e["corner"]): read_table(out / e["file"])
                          for e in entries if e["corner"] in plan.check_corners})
        checks = gmid_checks.compare_checks(plan, checked, measured)
    finally:
        shutil.rmtree(staging, ignore_errors=True)

    weak = [dict(e.pop("weak_inversion"), kind=e["kind"], corner=e["corner"]) for e in entries]
    index = {
        "generator":   generator,
        "note":        "generated file, rebuilt by make and never edited by hand",
        "plan":        plan.source,
        "kit":         plan.kit,
        "jobs":        jobs,
        "width_um":    plan.width_um,
        "lengths_um":  list(plan.lengths_um),
        "vds_v":       list(plan.vds_v),
        "vsb_v":       list(plan.vsb_v),
        "vgs_step_v":  plan.vgs_step_v,
        "corners":     [dict(c) for c in plan.corners],
        "tables":      entries,
        "check":       checks,
        "weak_inversion": gmid_checks.weak_inversion_summary(weak),
        "cpu_s":       round(sum(e["cpu_s"] for e in entries) + sum(m["cpu_s"] for m in measured), 3),
        "runs":        len(entries) + len(measured),
    }
    with open(index_path, "w") as stream:
        json.dump(index, stream, indent=2)
        stream.write("\n")
    return index
