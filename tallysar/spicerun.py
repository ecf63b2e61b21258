# ------------------------------------------------------------------
# spicerun.py    one ngspice batch run in its own folder
# ------------------------------------------------------------------
from __future__ import annotations

import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from tallysar.errors import TallysarError


class SpiceError(TallysarError):
    """An ngspice run that failed or left no output."""


@dataclass(frozen=True)
class SpiceRun:
    deck:     Path
    outputs:  list[Path]
    cpu_s:    float


def run_ngspice(deck: str, folder: Path, name: str, outputs: list[str]) -> SpiceRun:
    """Run DECK as FOLDER/NAME.sp with one thread; every output must appear.

    The outputs are removed first, so that a file left by an earlier run
    is never read as this run's result. The CPU time is the child's own,
    taken from wait4, so runs side by side do not count each other.
    """
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice: not found")
    folder.mkdir(parents=True, exist_ok=True)
    paths = [folder / output for output in outputs]
    for path in paths:
        if path.exists():
            path.unlink()
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    log_path = folder / f"{name}.log"

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log_path, "w") as log:
        child = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=folder, env=environment,
                                 stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
    cpu_s = usage.ru_utime + usage.ru_stime

    text = log_path.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines()
              if line.lstrip().lower().startswith("error")]
    missing = [path.name for path in paths if not path.exists()]
    if child.returncode != 0 or errors or missing:
        reason = errors[0] if errors else (
            f"exit {child.returncode}" if child.returncode else f"no output {missing[0]}")
        raise SpiceError(f"ngspice {deck_path}: {reason}")
    return SpiceRun(deck_path, paths, cpu_s)
