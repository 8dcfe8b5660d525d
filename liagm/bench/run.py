# =============================================================================
# run.py  one bench deck at one PVT point, with its figures
# =============================================================================
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

from liagm import kit as kitmod
from liagm import limits as limits_mod
from liagm import ngspice

ROOT    = Path(__file__).resolve().parent.parent.parent
BENCHES = ROOT / "benches"
LIMITS  = ROOT / "signoff" / "ra_cl.limits.toml"

# the benches whose figures come from liagm.bench.post
POST = {"loop", "step", "swing"}

# the settings signoff runs its benches under, so that both converge alike
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n" + ngspice.ONE_THREAD

INCLUDE = re.compile(r"^\s*\.include\s+(benches/\S+)\s*$", re.I | re.M)
PARAM   = re.compile(r"^(\s*\.param\s+(\w+)\s*=\s*)[^=\n]*$", re.I | re.M)


class BenchError(RuntimeError):
    pass


def deck_path(bench: str | Path) -> Path:
    """A bench by name (benches/NAME.sp) or a deck by its path."""
    path = Path(bench)
    return path if path.suffix == ".sp" else BENCHES / f"{bench}.sp"


def deck(bench: str | Path, netlist: Path, corner: str, temp: float, vdd: float,
         overrides: dict | None = None, limits: Path = LIMITS, kit: str = "sky130A",
         seed: int | None = None) -> str:
    """The bench deck with the corner's models and params in front, its
    project includes inlined, and overrides of their .params. An override
    of a param that the deck or an include defines replaces that line; the
    others follow the includes (or lead the deck where it includes none).
    A seed switches the models' mismatch on and draws with it."""
    path = deck_path(bench)
    if not path.is_file():
        raise BenchError(f"no bench deck {path}")
    cond = limits_mod.conditions(limits, BenchError)
    if corner not in cond["rescap"]:
        raise BenchError(f"{limits} has no corner {corner!r}")
    res, cap = cond["rescap"][corner]
    title, _, body = path.read_text().partition("\n")

    # ngspice keeps the last .param of a name, so an override placed after
    # the includes would lose to a default that the deck sets below them.
    # The override takes the default's own line instead.
    overrides = {k.lower(): v for k, v in (overrides or {}).items()}
    found = set()

    def own(m):
        key = m.group(2).lower()
        if key not in overrides:
            return m.group(0)
        found.add(key)
        return f"{m.group(1)}{overrides[key]}"

    body, count = INCLUDE.subn(lambda m: (ROOT / m.group(1)).read_text() + "\0", body)
    body = PARAM.sub(own, body)
    extra = "".join(f".param {k} = {v}\n" for k, v in overrides.items() if k not in found)
    body = body.replace("\0", extra) if count else extra + body
    models = kitmod.get(kit).model_lines(corner, res, cap)
    if seed is not None:
        if ".param MC_MM_SWITCH=0" not in models:
            raise BenchError(f"the {corner} models have no mismatch switch to set")
        models = [".param MC_MM_SWITCH=1" if m == ".param MC_MM_SWITCH=0" else m for m in models]
        models.append(f".option seed={int(seed)}")
    head = [title, *models,
            f".temp {temp:g}", f".param vdd = {vdd:g}",
            *[f".param {k} = {v:g}" for k, v in cond["params"].items()],
            f".include {Path(netlist).resolve()}"]
    return "\n".join(head) + "\n" + body


def run(bench: str | Path, netlist: Path, folder: Path, corner: str = "tt", temp: float = 27.0,
        vdd: float = 1.2, overrides: dict | None = None, limits: Path = LIMITS,
        seed: int | None = None) -> dict:
    """Figures of one run: what the deck prints, then what post prints."""
    folder = Path(folder)
    text = deck(bench, netlist, corner, temp, vdd, overrides, limits, seed=seed)
    figures = ngspice.run(text, folder, init=SPICEINIT)
    name = deck_path(bench).stem
    if name in POST:
        cond = limits_mod.conditions(limits, BenchError)
        # an override of a corner param reaches the post as it reached the deck
        lowered = {k.lower(): v for k, v in (overrides or {}).items()}
        params = {k: lowered.get(k.lower(), v) for k, v in cond["params"].items()}
        env = dict(os.environ, SIGNOFF_DIR=str(folder.resolve()), SIGNOFF_CORNER=corner,
                   SIGNOFF_TEMP=f"{temp:g}", SIGNOFF_VDD=f"{vdd:g}",
                   **{f"SIGNOFF_{k.upper()}": f"{float(v):g}" for k, v in params.items()})
        # the step's stack margin reads the DC record of this netlist, not the build's
        extra = ["--dc", str(Path(netlist).resolve().parent / "dc.json")] if name == "step" else []
        proc = subprocess.run([sys.executable, "-m", "liagm.bench.post", name, *extra], cwd=ROOT, env=env,
                              capture_output=True, text=True)
        if proc.returncode != 0:
            raise BenchError(f"post {name} in {folder} failed: {proc.stderr.strip()}")
        for line in proc.stdout.splitlines():
            m = ngspice.FIGURE.match(line)
            if not m:
                raise BenchError(f"post {name} printed a line that is no figure: {line!r}")
            figures[m.group(1)] = float(m.group(2))
    return figures
