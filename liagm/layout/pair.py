# =============================================================================
# pair.py  common-centroid PMOS input pair ra_pair
# =============================================================================
from __future__ import annotations

from liagm.layout.draw import Canvas
from liagm.layout.mos import Finger, diffusion, mos_row
from liagm.layout.route import strap_tracks, track_plan
from liagm.layout.tap import guard_ring

PORTS = ("INP", "INN", "DP", "DN", "TAIL", "VDD")

# netlist device of each half and its drain and source
DEVICES   = {"A": "M1P", "B": "M1N"}
TERMINALS = {"M1P": ("DP", "TAIL"), "M1N": ("DN", "TAIL")}


def centroid_order(units_per_side: int) -> str:
    """ABBA repeated: the only 1-D order of two-finger units whose halves
    share a centroid and alternate evenly."""
    if units_per_side < 2 or units_per_side % 2:
        raise ValueError(f"a 1-D common-centroid pair needs an even number of units per side, "
                         f"not {units_per_side} (fingers per side a multiple of 4)")
    return "ABBA" * (units_per_side // 2)


def finger_plan(fingers_per_side: int) -> tuple:
    """Centroid order, fingers, strip nets and the device of each finger."""
    if fingers_per_side % 2:
        raise ValueError(f"ra_pair: fingers per side must be even (two-finger units), not {fingers_per_side}")
    order = centroid_order(fingers_per_side // 2)
    gate = {"A": "INP", "B": "INN"}
    drain = {"A": "DP", "B": "DN"}
    side = {"A": "top", "B": "bottom"}
    fingers = [Finger("TAIL", "top", dummy=True)]
    owners = [None]
    sd = ["TAIL", "TAIL"]
    for u in order:
        fingers += [Finger(gate[u], side[u]), Finger(gate[u], side[u])]
        owners += [DEVICES[u]] * 2
        sd += [drain[u], "TAIL"]
    fingers.append(Finger("TAIL", "top", dummy=True))
    owners.append(None)
    sd.append("TAIL")
    return order, fingers, sd, owners


def junctions(kit, finger_w: float, l: float, fingers_per_side: int) -> dict:
    """Drain and source diffusion per finger of M1P and M1N, as drawn."""
    _, _, sd, owners = finger_plan(fingers_per_side)
    return diffusion(kit, finger_w, l, owners, sd, TERMINALS)


def draw(c: Canvas, device: str, finger_w: float, l: float, fingers_per_side: int,
         ring_clearance: float = 0.3) -> dict:
    if c.kit.device(device).polarity != "p":
        raise ValueError(f"ra_pair is the PMOS input pair: {device} is not a pfet")
    order, fingers, sd, _ = finger_plan(fingers_per_side)

    tracks = track_plan(c, ["DN", "TAIL", "DP"], finger_w / 2)
    half = (c.r("via.1a") / 2 + c.r("via.5a"))
    span = (min(tracks.values()) - half, max(tracks.values()) + half)
    row = mos_row(c, device, finger_w, l, fingers, sd, strap_span=span)
    spans = strap_tracks(c, row, tracks)

    core = c.bbox(("diff", "poly", "li", "met1", "met2", "npc", "psdm", "nsdm", "lvtn"))
    cl = ring_clearance + c.r("nsd.5a")
    ring = guard_ring(c, "n", (core[0] - cl, core[1] - cl, core[2] + cl, core[3] + cl))
    nw = c.r("difftap.10")
    c.rect("nwell", ring[0] - nw, ring[1] - nw, ring[2] + nw, ring[3] + nw)

    for net in ("DP", "DN", "TAIL"):
        c.label("met2", net, sum(spans[net]) / 2, tracks[net])
    for s, net in (("top", "INP"), ("bottom", "INN")):
        y0, y1 = row.bar_y[s]
        c.label("met1", net, row.gate_x[len(row.gate_x) // 2], (y0 + y1) / 2)
    w = ring[3] - c.snap(core[3] + cl)
    c.label("met1", "VDD", (ring[0] + ring[2]) / 2, ring[3] - w / 2)
    return {"row": row, "ring": ring, "order": order}
