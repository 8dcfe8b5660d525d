# =============================================================================
# floorplan.py  ra_cl placed and routed from its sizing
# =============================================================================
from __future__ import annotations

import json
from pathlib import Path

import gdstk

from liagm import kit as kitmod
from liagm.layout import mim, pair
from liagm.layout.block import Block, Group, Member, Port, device_block, junction_totals, plan_rows, resistor_block
from liagm.layout.draw import Canvas
from liagm.sizing.circuit import PINS, ROSTER

# -----------------------------------------------------------------------------
# Blocks
# -----------------------------------------------------------------------------
# The input pair is ra_pair's 2-D common-centroid array, not shared rows.
PAIR = "ra_pair"

# Each block is one guard ring; each inner list is a group whose devices
# share rows. Blocks are stacked upward in this order, right of the
# routing channel, with the resistors' block after sense.
#            block          well    ring   groups
BLOCKS = (
    ("bias_n",    None,   "VSS",  (("MB1", "MB2", "MB3", "MRS"), ("MSU", "MSK"))),
    ("tail",      "VDD",  "VDD",  (("M0",),)),
    ("pair",      "TAIL", "TAIL", PAIR),
    ("sink_n",    None,   "VSS",  (("M2P",), ("M2N",), ("M2D",), ("M4P",), ("M4N",))),
    ("cm_n",      None,   "VSS",  (("MKP", "MKN"), ("MKR", "MTS"), ("MNA", "MNB"))),
    ("cm_p",      "VDD",  "VDD",  (("MPA", "MPB"), ("MCA",), ("MCB",))),
    ("sense",     None,   "VSS",  (("MFP", "MFN"), ("MFR",), ("MSA", "MSB"))),
    ("zero_cap",  None,   "VSS",  (("CZ",),)),
    ("load_n",    None,   "VSS",  (("M3P", "M3N", "M5P", "M5N"), ("M3R",))),
    ("stage2_n",  None,   "VSS",  (("M6P",), ("M6N",), ("MBN",))),
    ("cascode_p", "VDD",  "VDD",  (("M7P",), ("M7N",), ("MBD",), ("MSW",))),
    ("source_p",  "VDD",  "VDD",  (("M8P", "M8N"), ("MB4", "MBP", "MBQ", "MRA"))),
    ("replica",   "XS",   "XS",   (("M1R",),)),
)


ROW_WIDTH_UM = 240.0      # longest row of fingers
BLOCK_GAP    = 1.5        # um between block outlines, above the n-well spacing
MIM_OVER     = "source_p"
MIM_INSET    = 3.0        # um from the channel and the top edge, past capm.2b
MIM_GAP      = 3.0        # um between the two capacitors


class FloorplanError(ValueError):
    pass


def members(names: tuple, devices: dict) -> list:
    roster = {name: (d, g, s) for name, _, d, g, s, *_ in ROSTER}
    out = []
    for name in names:
        d, g, s = roster[name]
        # A common drain is the shared strip of the sense followers.
        outer = d if name.startswith("MF") else s
        out.append(Member(name, devices[name]["fingers"], d, g, s, outer))
    return out


def groups(devices: dict) -> list:
    """(block, well, ring, [Group]) of every block, from the sizing's devices."""
    out, seen = [], set()
    for block, well, ring, names in BLOCKS:
        if names == PAIR:
            seen.update(("M1P", "M1N"))
            out.append((block, well, ring, PAIR))
            continue
        gs = []
        for group in names:
            first = devices[group[0]]
            shapes = {(devices[n]["device"], devices[n]["finger_w_um"], devices[n]["l_um"]) for n in group}
            if len(shapes) != 1:
                raise FloorplanError(f"{'/'.join(group)} share rows but not their device and shape: {sorted(shapes)}")
            gs.append(Group(first["device"], first["finger_w_um"], first["l_um"], members(group, devices)))
            seen.update(group)
        out.append((block, well, ring, gs))
    missing = sorted(set(devices) - seen)
    if missing:
        raise FloorplanError(f"devices with no block in the floorplan: {', '.join(missing)}")
    return out


def junctions(fingers: dict, shapes: dict, kit: str = "sky130A") -> dict:
    """Drawn diffusion per finger of every device, from the floorplan's rows:
    name -> (ad, as, pd, ps) in um2 and um."""
    k = kitmod.get(kit)
    devices = {name: {"fingers": fingers[name]} for name, *_ in ROSTER}
    out = {}
    w, l = shapes["M1P"]
    if fingers["M1P"] != fingers["M1N"] or shapes["M1N"] != (w, l):
        raise FloorplanError("M1P and M1N differ in fingers or shape, so no common-centroid pair")
    for name, j in pair.junctions(k, w, l, fingers["M1P"]).items():
        out[name] = (j.ad_um2, j.as_um2, j.pd_um, j.ps_um)
    for block, well, ring, names in BLOCKS:
        if names == PAIR:
            continue
        for group in names:
            w, l = shapes[group[0]]
            g = Group("", w, l, members(group, devices))
            for name, (ad, as_, pd, ps, n) in junction_totals(k, g, plan_rows(k, g, ROW_WIDTH_UM)).items():
                out[name] = tuple(round(v / n, 6) for v in (ad, as_, pd, ps))
    return out


def pair_block(k, name: str, devices: dict) -> Block:
    m1 = devices["M1P"]
    if m1["fingers"] != devices["M1N"]["fingers"]:
        raise FloorplanError("M1P and M1N differ in fingers, so no common-centroid pair")
    c = Canvas(name, k)
    got = pair.draw(c, m1["device"], m1["finger_w_um"], m1["l_um"], m1["fingers"])
    # ra_pair names its drains DP and DN; in ra_cl they are X of each side
    rename = {"DP": devices["M1P"]["nets"]["d"], "DN": devices["M1N"]["nets"]["d"]}
    ports = [Port(rename.get(p.net, p.net), p.y, p.width) for p in got["ports"]]
    # ra_pair's own port labels would name nets inside ra_cl
    c.cell.remove(*c.cell.labels)
    return Block(name=name, cell=c.cell, box=got["box"], ports=ports, well="TAIL")


# -----------------------------------------------------------------------------
# Channel
# -----------------------------------------------------------------------------
WIDE = {"VDD": 3.0, "VSS": 3.0, "TAIL": 2.0}     # column widths, um; others 0.4
COLUMN_W     = 0.4
COLUMN_SPACE = 0.8


def layout(folder: Path) -> gdstk.Library:
    sizing = json.loads((Path(folder) / "sizing.json").read_text())
    k = kitmod.get(sizing["kit"])
    devices = {d["name"]: d for d in sizing["devices"]}

    blocks = []
    for name, well, ring, gs in groups(devices):
        if gs == PAIR:
            blocks.append(pair_block(k, f"ra_cl_{name}", devices))
            continue
        blocks.append(device_block(k, f"ra_cl_{name}", gs, ROW_WIDTH_UM, well, ring))
    bars = [(r["name"], r["plus"], r["minus"], r["w_um"], r["l_um"]) for r in sizing["resistors"]]
    at = [b.name for b in blocks].index("ra_cl_sense") + 1
    blocks.insert(at, resistor_block(k, "ra_cl_resistors", bars, "VSS"))

    # nets of the channel, one met3 column each
    nets = []
    for b in blocks:
        for p in b.ports:
            if p.net not in nets:
                nets.append(p.net)
    order = sorted(nets, key=lambda n: (n not in WIDE, n))
    x, column = 0.0, {}
    for net in order:
        w = WIDE.get(net, COLUMN_W)
        column[net] = (x + w / 2, w)
        x += w + COLUMN_SPACE
    channel_right = x + BLOCK_GAP

    top = Canvas("ra_cl", k)
    lib = gdstk.Library(name="ra_cl", unit=1e-6, precision=1e-9)
    y = 0.0
    reach, placed = {}, {}
    for b in blocks:
        dx = top.snap(channel_right - b.box[0])
        dy = top.snap(y - b.box[1])
        top.cell.add(gdstk.Reference(b.cell, (dx, dy)))
        lib.add(b.cell)
        for p in b.ports:
            py = top.snap(p.y + dy)
            cx, _ = column[p.net]
            _port_wire(top, cx, b.box[0] + dx, py, p.width)
            lo, hi = reach.get(p.net, (py, py))
            reach[p.net] = (min(lo, py), max(hi, py))
        placed[b.name] = (b.box[0] + dx, b.box[1] + dy, b.box[2] + dx, b.box[3] + dy)
        y = b.box[3] + dy + BLOCK_GAP

    # Miller capacitors over one block, each plate on met4 to its column
    host = placed[f"ra_cl_{MIM_OVER}"]
    x = host[0] + MIM_INSET
    cy = host[3] - MIM_INSET
    for cap in sizing["capacitors"]:
        cy -= cap["l_um"]
        got = mim.draw(top, cap["w_um"], cap["l_um"], x, cy)
        for pad, net in ((got["top"], cap["top"]), (got["bottom"], cap["bottom"])):
            py = top.snap((pad[1] + pad[3]) / 2)
            _plate_wire(top, column[net][0], pad, py)
            lo, hi = reach.get(net, (py, py))
            reach[net] = (min(lo, py), max(hi, py))
        cy = got["box"][1] - MIM_GAP
    if cy < host[1]:
        raise FloorplanError(f"the Miller capacitors do not fit over block {MIM_OVER}")

    for net, (lo, hi) in reach.items():
        cx, w = column[net]
        e = max(top.r("m3.4") + top.r("via2.1a") / 2, top.r("m3.6") / w / 2)
        top.rect("met3", cx - w / 2, lo - e, cx + w / 2, hi + top.snap_up(e))
        if net in PINS:
            top.label("met3", net, cx, hi)
    missing = [p for p in PINS if p not in reach]
    if missing:
        raise FloorplanError(f"pins with no port in the floorplan: {', '.join(missing)}")

    lib.add(top.cell)
    return lib


def _plate_wire(c: Canvas, cx: float, pad: tuple, y: float) -> None:
    """met4 from a capacitor's pad to its net's column, via3 onto the column."""
    cut = c.r("via3.1")
    half = c.snap_up(cut / 2 + c.r("m4.3"))
    c.rect("met4", cx - half, y - half, pad[0] + half, y + half)
    c.rect("via3", cx - cut / 2, y - cut / 2, cx + cut / 2, y + cut / 2)


def _port_wire(c: Canvas, cx: float, edge: float, y: float, width: float) -> None:
    """met2 from the block's edge to its net's column, via2 onto the column."""
    cut = c.r("via2.1a")
    ex, ey = c.r("via2.5"), c.r("via2.4")
    c.rect("met2", cx - cut / 2 - ex, y - width / 2, edge, y + width / 2)
    c.rect("met2", cx - cut / 2 - ex, y - cut / 2 - ey, cx + cut / 2 + ex, y + cut / 2 + ey)
    c.rect("via2", cx - cut / 2, y - cut / 2, cx + cut / 2, y + cut / 2)


def area_um2(lib: gdstk.Library) -> float:
    (x0, y0), (x1, y1) = lib.top_level()[0].bounding_box()
    return (x1 - x0) * (y1 - y0)
