# =============================================================================
# cells.py  sizes, layout and netlist of the central cells
# =============================================================================
from __future__ import annotations

import tomllib
from pathlib import Path

import gdstk
import jinja2

from liagm import kit as kitmod
from liagm.layout import mirror, pair
from liagm.layout.draw import Canvas

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "specs" / "cells.toml"
TEMPLATES = ROOT / "templates"

# layout generator and drawn junctions per cell
DRAW = {
    "ra_pair":   pair.draw,
    "ra_mirror": mirror.draw,
}
JUNCTIONS = {
    "ra_pair":   pair.junctions,
    "ra_mirror": mirror.junctions,
}


def sizes(cell: str, path: Path = SIZES) -> dict:
    table = tomllib.loads(Path(path).read_text())
    if cell not in table:
        raise KeyError(f"no sizes for cell {cell!r} in {path} (has: {', '.join(table)})")
    return dict(table[cell])


def layout(cell: str, params: dict, kit: str = "sky130A") -> gdstk.Library:
    if cell not in DRAW:
        raise KeyError(f"no layout generator for cell {cell!r} (has: {', '.join(DRAW)})")
    k = kitmod.get(kit)
    c = Canvas(cell, k)
    DRAW[cell](c, **params)

    lib = gdstk.Library(name=cell, unit=1e-6, precision=1e-9)
    lib.add(c.cell)
    return lib


def render(cell: str, params: dict, kit: str = "sky130A") -> str:
    # device held to the kit's limits
    k = kitmod.get(kit)
    dev = k.check_size(params["device"], params["finger_w"], params["l"])

    # source and drain diffusion as the layout draws the row
    shape = {k: v for k, v in params.items() if k not in ("device", "ring_clearance")}
    junctions = JUNCTIONS[cell](k, **shape)

    env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return env.get_template(f"{cell}.spice.j2").render(model=dev.model, junctions=junctions, **params)
