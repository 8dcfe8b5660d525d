# =============================================================================
# mim.py  MIM capacitor with both terminals on met4
# =============================================================================
from __future__ import annotations

from liagm.kit import KitError
from liagm.layout.draw import Canvas
from liagm.layout.via import cut_array

# via3 cuts along each side of a terminal pad
PAD_CUTS = 2


# -----------------------------------------------------------------------------
# Pad geometry
# -----------------------------------------------------------------------------
def _pads(kit) -> dict:
    r = kit.rule
    span = PAD_CUTS * r("via3.1") + (PAD_CUTS - 1) * r("via3.2")
    return {
        "m4": span + 2 * r("m4.3"),                # met4 pad side
        "m3": span + 2 * r("via3.5"),              # met3 under the bottom pad
        "inset": r("capm.4") - r("m4.3"),          # top plate met4 inside capm
        # The top plate is usually wider than 3 um, so its wider spacing is kept.
        "gap": max(r("m4.2"), r("m4.5ab")),
    }


def min_length(kit) -> float:
    """Shortest l that keeps the two pads on the left side apart."""
    p = _pads(kit)
    lift = (p["m3"] - p["m4"]) / 2 - kit.rule("capm.3")
    return round(2 * p["m4"] + p["gap"] + p["inset"] + lift, 6)


def check(kit, w: float, l: float) -> None:
    """Refuse a plate that the kit's rules or the two pads do not allow."""
    r, name = kit.rule, kit.mim.name
    short, long = sorted((w, l))
    if short < r("capm.1") - 1e-9:
        raise KitError(f"{name}: side {short} um is below the minimum capm width {r('capm.1')} um")
    if long > r("capm.6") * short + 1e-9:
        raise KitError(f"{name}: {w} x {l} um exceeds the longest side ratio {r('capm.6'):g} (capm.6)")
    need = min_length(kit)
    if l < need - 1e-9:
        raise KitError(f"{name}: l = {l} um leaves no room for both pads on the left side "
                       f"(at least {need} um)")


# -----------------------------------------------------------------------------
# Capacitor
# -----------------------------------------------------------------------------
def draw(c: Canvas, w: float, l: float, x: float, y: float) -> dict:
    """One cap_mim_m3_1 whose capm spans (x, y) to (x + w, y + l), top plate
    on met4 over it, bottom plate on the met3 below. Both pads lie at the
    left side, the bottom one at the lower left corner and the top one at
    the upper left corner, so that a met4 wire coming from -x reaches
    either without passing the other. Sizes are drawn to the grid."""
    check(c.kit, w, l)
    r, p = c.r, _pads(c.kit)
    w, l = c.snap(w), c.snap(l)
    cut, space = r("via3.1"), r("via3.2")

    # plates
    c.rect("capm", x, y, x + w, y + l)
    e3 = r("capm.3")
    c.rect("met3", x - e3, y - e3, x + w + e3, y + l + e3)

    # top plate: via3 over the capm, met4 across it
    e = r("capm.4")
    cut_array(c, "via3", (x + e, y + e, x + w - e, y + l - e), cut, space)
    inset = p["inset"]
    c.rect("met4", x + inset, y + inset, x + w - inset, y + l - inset)

    # bottom pad: met3 out of the plate's left edge, via3 to a met4 pad
    bx1 = x + inset - p["gap"]
    bx0 = bx1 - p["m4"]
    by0 = y - e3 + (p["m3"] - p["m4"]) / 2
    bottom = c.rect("met4", bx0, by0, bx1, by0 + p["m4"])
    enclose = r("m4.3")
    cut_array(c, "via3", (bx0 + enclose, by0 + enclose, bx1 - enclose, by0 + p["m4"] - enclose), cut, space)
    m3_x0 = bx0 + enclose - r("via3.5")
    c.rect("met3", m3_x0, y - e3, x - e3, y - e3 + p["m3"])

    # top pad: met4 out of the top plate's upper left corner
    ty1 = y + l - inset
    top = c.rect("met4", bx0, ty1 - p["m4"], x + inset, ty1)

    box = (c.snap(min(m3_x0, bx0)), c.snap(y - e3), c.snap(x + w + e3), c.snap(y + l + e3))
    return {"box": box, "top": top, "bottom": bottom}
