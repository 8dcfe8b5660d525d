# =============================================================================
# cells.py  sizes, layout and netlist of the central cells
# =============================================================================
from __future__ import annotations

import tomllib
from pathlib import Path

import gdstk
import jinja2

from liagm import kit as kitmod
from liagm.layout import mim, mirror, pair, res
from liagm.layout.draw import Canvas
from liagm.layout.mos import Finger, diffusion, mos_row
from liagm.layout.route import strap_tracks, track_plan
from liagm.layout.tap import guard_ring, tap_width

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "specs" / "cells.toml"
TEMPLATES = ROOT / "templates"


# -----------------------------------------------------------------------------
# Test cells of the primitives
# -----------------------------------------------------------------------------
def draw_mim(c: Canvas, w: float, l: float) -> dict:
    """One MIM, its terminals labelled on their met4 pads."""
    cap = mim.draw(c, w, l, 0, 0)
    for port, key in (("TOP", "top"), ("BOT", "bottom")):
        x0, y0, x1, y1 = cap[key]
        c.label("met4", port, (x0 + x1) / 2, (y0 + y1) / 2)
    return cap


def draw_res(c: Canvas, bars: list) -> dict:
    """res_high_po bars stacked upwards, left heads aligned, in a p+ ring on
    VSS. Bar k has ports Ak (left) and Bk (right) on its met2 pads."""
    r = c.r
    boxes, y = [], 0.0
    for k, (w, l) in enumerate(bars, 1):
        if boxes:
            y = boxes[-1][3] + r("rpm.2") + res.rpm_margin(c.kit, w)
        bar = res.draw(c, w, l, 0, y)
        boxes.append(bar["box"])
        for port, side in ((f"A{k}", "left"), (f"B{k}", "right")):
            x0, y0, x1, y1 = bar[side]
            c.label("met2", port, (x0 + x1) / 2, (y0 + y1) / 2)

    # The ring keeps poly.9 from the resistor poly, and the ring's psdm keeps
    # the implant spacing from the resistor's. Both are counted from the rpm.
    clear = max(r("poly.9"), r("rpm.4") + r("nsd.2") + r("nsd.5a")) - r("rpm.3")
    x0, y0 = min(b[0] for b in boxes) - clear, min(b[1] for b in boxes) - clear
    x1, y1 = max(b[2] for b in boxes) + clear, max(b[3] for b in boxes) + clear
    ring = guard_ring(c, "p", (x0, y0, x1, y1))
    c.label("met1", "VSS", (ring[0] + ring[2]) / 2, ring[3] - tap_width(c) / 2)
    return {"bars": boxes, "ring": ring}


def check_res(kit, bars: list) -> None:
    if not bars:
        raise kitmod.KitError("ra_res: no bars")
    for w, l in bars:
        res.check(kit, w, l)


# native nfet row: its one device and that device's drain and source
NVT_TERMINALS = {"M": ("D", "S")}


def nvt_plan(fingers: int) -> tuple:
    """Fingers, strip nets and owners of a row of the native nfet between
    two dummies shorted to S."""
    if fingers < 2 or fingers % 2:
        raise ValueError(f"ra_nvt: fingers must be even and at least 2, not {fingers}")
    plan = [Finger("S", "bottom", dummy=True)] + [Finger("G", "top")] * fingers
    plan.append(Finger("S", "bottom", dummy=True))
    sd = ["S"] + [("S", "D")[k % 2] for k in range(fingers + 1)] + ["S"]
    owners = [None] + ["M"] * fingers + [None]
    return plan, sd, owners


def nvt_junctions(kit, finger_w: float, l: float, fingers: int) -> dict:
    _, sd, owners = nvt_plan(fingers)
    return diffusion(kit, finger_w, l, owners, sd, NVT_TERMINALS)


def draw_nvt(c: Canvas, device: str, finger_w: float, l: float, fingers: int) -> dict:
    """A row of nfet_03v3_nvt fingers with D and S on met2 tracks over it,
    G on the met1 bar above it, in a p+ ring on VSS outside the hvi."""
    if c.kit.device(device).polarity != "n":
        raise ValueError(f"ra_nvt is an nfet row: {device} is not an nfet")
    plan, sd, _ = nvt_plan(fingers)
    r = c.r

    tracks = track_plan(c, ["D", "S"], finger_w / 2)
    half = r("via.1a") / 2 + r("via.5a")
    span = (min(tracks.values()) - half, max(tracks.values()) + half)
    row = mos_row(c, device, finger_w, l, plan, sd, strap_span=span)
    spans = strap_tracks(c, row, tracks)

    # The ring is a thin-oxide tap, so it keeps clear of the hvi and hvntm,
    # and its psdm stays off both.
    core = c.bbox(("diff", "poly", "li", "met1", "met2", "npc", "nsdm", "lvtn", "hvi", "hvntm", "lvnative"))
    clear = max(r("hvdifftap.23"), r("hvntm.6a")) + r("nsd.5a")
    ring = guard_ring(c, "p", (core[0] - clear, core[1] - clear, core[2] + clear, core[3] + clear))

    for net in ("D", "S"):
        c.label("met2", net, sum(spans[net]) / 2, tracks[net])
    y0, y1 = row.bar_y["top"]
    c.label("met1", "G", row.gate_x[len(row.gate_x) // 2], (y0 + y1) / 2)
    c.label("met1", "VSS", (ring[0] + ring[2]) / 2, ring[3] - tap_width(c) / 2)
    return {"row": row, "ring": ring}


# -----------------------------------------------------------------------------
# Cell tables
# -----------------------------------------------------------------------------
# layout generator and drawn junctions per cell
DRAW = {
    "ra_pair":   pair.draw,
    "ra_mirror": mirror.draw,
    "ra_nvt":    draw_nvt,
    "ra_mim":    draw_mim,
    "ra_res":    draw_res,
}
JUNCTIONS = {
    "ra_pair":   pair.junctions,
    "ra_mirror": mirror.junctions,
    "ra_nvt":    nvt_junctions,
}
# size check of the cells without MOS, which have no junctions
PASSIVES = {
    "ra_mim":    mim.check,
    "ra_res":    check_res,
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
    k = kitmod.get(kit)
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    template = f"{cell}.spice.j2"

    # passives held to the kit's rules, with their model names
    if cell in PASSIVES:
        PASSIVES[cell](k, **params)
        return env.get_template(template).render(mim_model=k.mim.model, res_model=k.resistor.model,
                                                 **params)
    if cell not in JUNCTIONS:
        raise KeyError(f"no netlist for cell {cell!r} (has: {', '.join(list(JUNCTIONS) + list(PASSIVES))})")

    # device held to the kit's limits
    dev = k.check_size(params["device"], params["finger_w"], params["l"])

    # source and drain diffusion as the layout draws the row
    shape = {k: v for k, v in params.items() if k not in ("device", "ring_clearance")}
    junctions = JUNCTIONS[cell](k, **shape)
    return env.get_template(template).render(model=dev.model, junctions=junctions, **params)
