# =============================================================================
# via.py  contact and via cuts, via stacks
# =============================================================================
from __future__ import annotations

import math

from liagm.layout.draw import Canvas

# (cut layer, cut size rule, cut spacing rule) between two conductors.
CUTS = {
    ("li", "met1"): ("mcon", "ct.1", "ct.2"),
    ("met1", "met2"): ("via", "via.1a", "via.2"),
    ("met2", "met3"): ("via2", "via2.1a", "via2.2"),
    ("met3", "met4"): ("via3", "via3.1", "via3.2"),
}
# Pad half-extension beyond a cut, per (conductor, cut layer): the larger of
# the kit's two enclosures, on all sides, so no orientation is illegal.
PAD_ENCLOSURE = {
    ("li", "mcon"): "li.5",
    ("met1", "mcon"): "m1.5",
    ("met1", "via"): "via.5a",
    ("met2", "via"): "m2.5",
    ("met2", "via2"): "via2.5",
    ("met3", "via2"): "m3.4",
    ("met3", "via3"): "via3.5",
    ("met4", "via3"): "m4.3",
}
METALS = ("li", "met1", "met2", "met3", "met4")
AREA = {"li": "li.6", "met1": "m1.6", "met2": "m2.6", "met3": "m3.6", "met4": "m4.4a"}


def cut_array(c: Canvas, layer: str, box: tuple, size: float, space: float) -> list:
    """As many cuts as fit in box, centred; returns their centres. None fitting is an error."""
    x0, y0, x1, y1 = box
    pitch = size + space
    nx = int((x1 - x0 - size) / pitch + 1e-6) + 1
    ny = int((y1 - y0 - size) / pitch + 1e-6) + 1
    if x1 - x0 < size - 1e-9 or y1 - y0 < size - 1e-9:
        raise ValueError(f"{c.cell.name}: no room for a {layer} cut in {box}")
    cx0 = c.snap((x0 + x1 - (nx - 1) * pitch) / 2)
    cy0 = c.snap((y0 + y1 - (ny - 1) * pitch) / 2)
    centres = []
    for i in range(nx):
        for j in range(ny):
            cx, cy = cx0 + i * pitch, cy0 + j * pitch
            c.rect(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
            centres.append((cx, cy))
    return centres


def via_stack(c: Canvas, x: float, y: float, lower: str, upper: str) -> None:
    """One cut per level from lower to upper metal at (x, y), with legal pads
    on every metal between them and on both ends."""
    i0, i1 = METALS.index(lower), METALS.index(upper)
    if i1 <= i0:
        raise ValueError(f"via stack from {lower} to {upper}: upper must lie above lower")
    for lo, hi in zip(METALS[i0:i1], METALS[i0 + 1:i1 + 1]):
        cut, size_rule, _ = CUTS[(lo, hi)]
        s = c.r(size_rule)
        c.rect(cut, x - s / 2, y - s / 2, x + s / 2, y + s / 2)
        for metal in (lo, hi):
            # A lone pad must also meet its metal's minimum area.
            side = max(s + 2 * c.r(PAD_ENCLOSURE[(metal, cut)]), math.sqrt(c.r(AREA[metal])))
            half = c.snap_up(side / 2)
            c.rect(metal, x - half, y - half, x + half, y + half)
