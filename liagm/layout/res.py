# =============================================================================
# res.py  res_high_po bar with met2 pads at both heads
# =============================================================================
from __future__ import annotations

from liagm.kit import KitError
from liagm.layout.draw import Canvas, snap_up
from liagm.layout.via import cut_array

# -----------------------------------------------------------------------------
# Sizes and heads
# -----------------------------------------------------------------------------
# licons per head by body width, under the kit's rule names
HEAD_LICONS = {
    0.35: "rpm.1g",
    0.69: "rpm.1h",
    1.41: "rpm.1i",
    2.85: "rpm.1j",
    5.73: "rpm.1k",
}


def head_length(kit) -> float:
    """Poly of each head beyond the body: the slotted licon and its end enclosure."""
    return kit.rule("licon.1c") + kit.rule("licon.8a")


def check(kit, w: float, l: float) -> None:
    res = kit.resistor
    if not any(abs(w - f) < 1e-9 for f in res.widths_um):
        widths = ", ".join(f"{f:g}" for f in res.widths_um)
        raise KitError(f"{res.name}: width {w} um is not one of the kit's ({widths} um)")
    if not any(abs(w - f) < 1e-9 for f in HEAD_LICONS):
        raise KitError(f"{res.name}: no head licon count known for width {w} um")
    if l < res.l_min_um - 1e-9:
        raise KitError(f"{res.name}: l = {l} um is below its minimum {res.l_min_um} um")


def rpm_margin(kit, w: float) -> float:
    """Distance from the body's long edges to the rpm's, which keeps its
    enclosure of the poly and its own minimum width."""
    r = kit.rule
    grow = max(0.0, r("rpm.1a") - (w + 2 * r("rpm.3"))) / 2
    return snap_up(r("rpm.3") + grow, r("grid"))


def head_licons(kit, w: float) -> int:
    rule = next(name for width, name in HEAD_LICONS.items() if abs(w - width) < 1e-9)
    return int(kit.rule(rule))


# -----------------------------------------------------------------------------
# Bar
# -----------------------------------------------------------------------------
def draw(c: Canvas, w: float, l: float, x: float, y: float) -> dict:
    """One horizontal res_high_po. Its body (the poly_res marker) spans (x, y)
    to (x + l, y + w), and Magic reads l and w from exactly that marker. Each
    head is contacted through slotted licons, li, mcon and met1 to a via and a
    met2 pad over the head. Nothing else is drawn on met1 or met2."""
    check(c.kit, w, l)
    r = c.r
    l = c.snap(l)
    head = head_length(c.kit)

    # poly, body marker and implants
    x0, x1 = x - head, x + l + head
    c.rect("poly", x0, y, x1, y + w)
    c.rect("poly_res", x, y, x + l, y + w)
    for layer, rule in (("npc", "rpm.5"), ("psdm", "rpm.4")):
        e = r(rule)
        c.rect(layer, x0 - e, y - e, x1 + e, y + w + e)
    e, side = r("rpm.3"), rpm_margin(c.kit, w)
    rpm = c.rect("rpm", x0 - e, y - side, x1 + e, y + w + side)

    # heads: one licon row across the width, li, mcon, met1, via and met2
    n = head_licons(c.kit, w)
    slot_w, slot_l, pitch = r("licon.1b"), r("licon.1c"), r("licon.1b") + r("licon.2c")
    span = n * slot_w + (n - 1) * r("licon.2c")
    if span > w - 2 * r("licon.8a") + 1e-9:
        raise ValueError(f"{c.cell.name}: {n} head licons do not fit a {w} um bar")
    edge = r("li.5")
    pads = {}
    for side, (cut_x0, cut_x1) in (("left", (x - slot_l, x)), ("right", (x + l, x + l + slot_l))):
        first = y + (w - span) / 2
        for k in range(n):
            c.rect("licon", cut_x0, first + k * pitch, cut_x1, first + k * pitch + slot_w)
        box = (cut_x0 - edge, y, cut_x1 + edge, y + w)
        c.rect("li", *box)
        m = r("m1.5")
        cut_array(c, "mcon", (box[0] + m, box[1] + m, box[2] - m, box[3] - m), r("ct.1"), r("ct.2"))
        c.rect("met1", *box)
        v = r("via.5a")
        cut_array(c, "via", (box[0] + v, box[1] + v, box[2] - v, box[3] - v), r("via.1a"), r("via.2"))
        pads[side] = c.rect("met2", *box)

    return {"box": rpm, "left": pads["left"], "right": pads["right"]}
