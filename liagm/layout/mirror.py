# =============================================================================
# mirror.py  interdigitated nfet current mirror ra_mirror
# =============================================================================
from __future__ import annotations

from liagm.layout.draw import Canvas
from liagm.layout.mos import Finger, diffusion, mos_row
from liagm.layout.route import strap_tracks, track_plan
from liagm.layout.tap import guard_ring, tap_width
from liagm.layout.via import via_stack

PORTS = ("IREF", "IOUT", "VSS")

# netlist device of each unit and its drain and source
DEVICES   = {"R": "MREF", "O": "MOUT"}
TERMINALS = {"MREF": ("IREF", "VSS"), "MOUT": ("IOUT", "VSS")}


def interdigitate(ref_units: int, out_units: int) -> str:
    """Reference units spread evenly among the output units; the order must
    read the same both ways, or the two devices would not share a centroid."""
    n = ref_units + out_units
    ref_at = {round((i + 0.5) * n / ref_units - 0.5) for i in range(ref_units)}
    order = "".join("R" if k in ref_at else "O" for k in range(n))
    if order != order[::-1] or order.count("R") != ref_units:
        raise ValueError(f"no symmetric interdigitation of {ref_units} reference and "
                         f"{out_units} output units (got {order})")
    return order


def finger_plan(ref_fingers: int, ratio: int) -> tuple:
    """Interdigitation order, fingers, strip nets and the device of each finger."""
    if ref_fingers % 2:
        raise ValueError(f"ra_mirror: reference fingers must be even (two-finger units), not {ref_fingers}")
    order = interdigitate(ref_fingers // 2, ratio * ref_fingers // 2)
    drain = {"R": "IREF", "O": "IOUT"}
    fingers = [Finger("VSS", "bottom", dummy=True)]
    owners = [None]
    sd = ["VSS", "VSS"]
    for u in order:
        fingers += [Finger("IREF", "top"), Finger("IREF", "top")]
        owners += [DEVICES[u]] * 2
        sd += [drain[u], "VSS"]
    fingers.append(Finger("VSS", "bottom", dummy=True))
    owners.append(None)
    sd.append("VSS")
    return order, fingers, sd, owners


def junctions(kit, finger_w: float, l: float, ref_fingers: int, ratio: int) -> dict:
    """Drain and source diffusion per finger of MREF and MOUT, as drawn."""
    _, _, sd, owners = finger_plan(ref_fingers, ratio)
    return diffusion(kit, finger_w, l, owners, sd, TERMINALS)


def draw(c: Canvas, device: str, finger_w: float, l: float, ref_fingers: int, ratio: int,
         ring_clearance: float = 0.3) -> dict:
    if c.kit.device(device).polarity != "n":
        raise ValueError(f"ra_mirror is an nfet mirror to VSS: {device} is not an nfet")
    order, fingers, sd, _ = finger_plan(ref_fingers, ratio)

    tracks = track_plan(c, ["IOUT", "VSS"], finger_w / 2)
    half = (c.r("via.1a") / 2 + c.r("via.5a"))
    span = (min(tracks.values()) - half, max(tracks.values()) + half)
    row = mos_row(c, device, finger_w, l, fingers, sd, strap_span=span)

    # Diode connection: each reference drain strap runs up into the gate bar.
    bar0, bar1 = row.bar_y["top"]
    for x, net in zip(row.sd_x, row.sd_nets):
        if net == "IREF":
            c.rect("met1", x - half, row.strap_y[0], x + half, bar1)

    core = c.bbox(("diff", "poly", "li", "met1", "met2", "npc", "psdm", "nsdm", "lvtn"))
    cl = ring_clearance + c.r("nsd.5a")
    inner = (core[0] - cl, core[1] - cl, core[2] + cl, core[3] + cl)
    w = tap_width(c)
    ring_x = (c.snap(inner[0]) - w / 2, c.snap(inner[2]) + w / 2)
    spans = strap_tracks(c, row, tracks, extend={"VSS": (ring_x[0] - half, ring_x[1] + half)})
    ring = guard_ring(c, "p", inner)
    for x in ring_x:
        via_stack(c, x, tracks["VSS"], "met1", "met2")

    c.label("met2", "IOUT", sum(spans["IOUT"]) / 2, tracks["IOUT"])
    c.label("met2", "VSS", sum(spans["VSS"]) / 2, tracks["VSS"])
    c.label("met1", "IREF", row.gate_x[len(row.gate_x) // 2], (bar0 + bar1) / 2)
    return {"row": row, "ring": ring, "order": order}
