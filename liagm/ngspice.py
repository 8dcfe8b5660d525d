# =============================================================================
# ngspice.py  one ngspice run, one folder, one thread
# =============================================================================
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from liagm import kit as kitmod

FIGURE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERROR  = re.compile(r"^\s*(error|fatal)\b|could not find a valid modelname|singular matrix|"
                    r"timestep too small|no convergence", re.I | re.M)


class NgspiceError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Decks and runs
# -----------------------------------------------------------------------------
def deck_with_models(deck: str, corner: str, includes=(), kit: str = "sky130A") -> str:
    title, _, body = deck.partition("\n")
    head = kitmod.get(kit).model_lines(corner)
    head += [f".include {Path(p).resolve()}" for p in includes]
    return "\n".join([title, *head, body])


# ngspice takes its thread count from num_threads, not from OpenMP's
# variable, and otherwise starts one thread per processor it sees. Two runs
# of two threads on two cores ran 26 times slower than one thread each.
ONE_THREAD = "set num_threads=1\n"


def run(deck: str, folder: Path, want: tuple = (), limit_lines: int = 100000,
        init: str = ONE_THREAD) -> dict:
    """The `name = value` figures a deck prints, run under the .spiceinit
    lines init. A run that exits non-zero, reports an error or lacks a
    wanted figure raises with its log's tail."""
    exe = shutil.which("ngspice")
    if not exe:
        raise NgspiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)

    (folder / ".spiceinit").write_text(init)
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


# -----------------------------------------------------------------------------
# Raw files
# -----------------------------------------------------------------------------
def read_raw(path: Path) -> dict:
    """Vectors of a binary raw file written by `write` with filetype=binary,
    by name in lower case; complex plots give complex vectors."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as err:
        raise NgspiceError(f"raw file {path} can't be read: {err}") from None

    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise NgspiceError(f"raw file {path}: no 'Binary:' section (not a binary raw file)")
    header = data[:marker].decode("latin-1").splitlines()

    fields, names, in_vars = {}, [], False
    for line in header:
        if in_vars:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            in_vars = False
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            in_vars = True

    try:
        count_vars = int(fields["no. variables"])
        count_points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise NgspiceError(f"raw file {path}: header lacks its variable or point count") from None
    width = 2 if "complex" in fields.get("flags", "").lower() else 1
    if len(names) != count_vars:
        raise NgspiceError(f"raw file {path}: {len(names)} variables listed, header says {count_vars}")

    body = data[marker + len(b"Binary:\n"):]
    expected = 8 * width * count_vars * count_points
    if len(body) != expected:
        raise NgspiceError(f"raw file {path}: {len(body)} bytes of data, expected {expected}")
    table = np.frombuffer(body, dtype="<f8" if width == 1 else "<c16").reshape(count_points, count_vars)
    return {name: table[:, k].copy() for k, name in enumerate(names)}
