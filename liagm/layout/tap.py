# =============================================================================
# tap.py  contacted tap strips and closed guard rings
# =============================================================================
from __future__ import annotations

from liagm.layout.draw import Canvas
from liagm.layout.via import cut_array

# implant per tap kind
IMPLANT = {
    "n": "nsdm",
    "p": "psdm",
}


def tap_width(c: Canvas) -> float:
    return c.snap_up(c.r("licon.1") + 2 * c.r("licon.7"))


def tap_strip(c: Canvas, kind: str, box: tuple, cut_box: tuple | None = None) -> None:
    """Tap, implant, li and met1 over box, with licon and mcon inside cut_box,
    by default the box less the tap's licon enclosure."""
    if kind not in IMPLANT:
        raise ValueError(f"tap kind must be 'n' or 'p', not {kind!r}")

    # tap and its implant
    x0, y0, x1, y1 = box
    c.rect("tap", *box)
    e = c.r("nsd.5a")
    c.rect(IMPLANT[kind], x0 - e, y0 - e, x1 + e, y1 + e)

    # li and met1
    c.rect("li", *box)
    c.rect("met1", *box)

    # licon and mcon cuts
    m = c.r("licon.7")
    cb = cut_box or (x0 + m, y0 + m, x1 - m, y1 - m)
    cut_array(c, "licon", cb, c.r("licon.1"), c.r("licon.2"))
    cut_array(c, "mcon", cb, c.r("ct.1"), c.r("ct.2"))


def guard_ring(c: Canvas, kind: str, inner: tuple) -> tuple:
    """Four tap strips around the inner box, meeting at the corners.
    Returns the ring's outer box."""
    w = tap_width(c)
    x0, y0, x1, y1 = (c.snap(v) for v in inner)
    X0, Y0, X1, Y1 = x0 - w, y0 - w, x1 + w, y1 + w
    m = c.r("licon.7")

    # Top and bottom strips run the full width and the sides fill between
    # them. The sides keep their cuts a cut spacing clear of the corners,
    # where the full-width strips have cuts of their own.
    tap_strip(c, kind, (X0, Y0, X1, y0))
    tap_strip(c, kind, (X0, y1, X1, Y1))
    s = c.r("licon.2") + c.r("licon.1") / 2
    for sx0, sx1 in ((X0, x0), (x1, X1)):
        tap_strip(c, kind, (sx0, y0, sx1, y1), cut_box=(sx0 + m, y0 + s, sx1 - m, y1 - s))
    return (X0, Y0, X1, Y1)
