"""The one way liagm starts ngspice: one run, one folder, one thread.

A run's figures are the `name = value` lines its .control script prints.
A run that exits non-zero, reports an error, or lacks a figure it was
asked for raises NgspiceError with the tail of its log; it never yields a
zero or a partial result.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

from liagm import kit as kitmod

FIGURE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|could not find a valid modelname|singular matrix|"
                   r"timestep too small|no convergence", re.I | re.M)


class NgspiceError(RuntimeError):
    pass


def deck_with_models(deck: str, corner: str, includes=(), kit: str = "sky130A") -> str:
    """The deck with the kit's model lines for a corner and the given netlist
    includes placed after its title line."""
    title, _, body = deck.partition("\n")
    head = kitmod.get(kit).model_lines(corner)
    head += [f".include {Path(p).resolve()}" for p in includes]
    return "\n".join([title, *head, body])


def run(deck: str, folder: Path, want: tuple = (), limit_lines: int = 100000) -> dict:
    """Run a deck in its own folder and return the figures it printed."""
    exe = shutil.which("ngspice")
    if not exe:
        raise NgspiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    proc = subprocess.run([exe, "-b", "run.sp"], cwd=folder, env=env,
                          capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (folder / "run.out").write_text(log)
    tail = "\n".join(log.splitlines()[-25:])
    if proc.returncode != 0:
        raise NgspiceError(f"ngspice exited {proc.returncode} in {folder}:\n{tail}")
    bad = ERROR.search(log)
    if bad:
        raise NgspiceError(f"ngspice reported '{bad.group(0).strip()}' in {folder}:\n{tail}")
    figures = {}
    for line in log.splitlines()[:limit_lines]:
        m = FIGURE.match(line)
        if m:
            figures[m.group(1)] = float(m.group(2))
    missing = [w for w in want if w not in figures]
    if missing:
        raise NgspiceError(f"ngspice printed no {', '.join(missing)} in {folder}:\n{tail}")
    return figures
