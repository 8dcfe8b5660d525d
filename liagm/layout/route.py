# =============================================================================
# route.py  straight wires and met2 tracks over strap rows
# =============================================================================
from __future__ import annotations

from liagm.layout.draw import Canvas
from liagm.layout.via import via_stack

# minimum width rule per conductor
WIDTH_RULE = {
    "li":   "li.1",
    "met1": "m1.1",
    "met2": "m2.1",
    "met3": "m3.1",
    "met4": "m4.1",
}


def hwire(c: Canvas, layer: str, x0: float, x1: float, y: float, width: float) -> tuple:
    if width < c.r(WIDTH_RULE[layer]) - 1e-9:
        raise ValueError(f"{layer} wire of {width} um is below the minimum width")
    return c.rect(layer, x0, y - width / 2, x1, y + width / 2)


def vwire(c: Canvas, layer: str, x: float, y0: float, y1: float, width: float) -> tuple:
    if width < c.r(WIDTH_RULE[layer]) - 1e-9:
        raise ValueError(f"{layer} wire of {width} um is below the minimum width")
    return c.rect(layer, x - width / 2, y0, x + width / 2, y1)


def track_width(c: Canvas) -> float:
    """As wide as a via's met2 pad, so the pads leave no notches in the track."""
    return c.snap_up(c.r("via.1a") + 2 * c.r("m2.5"))


def track_plan(c: Canvas, nets: list, centre: float) -> dict:
    """y of each net's met2 track, stacked around centre at the minimum pitch."""
    pitch = c.snap_up(track_width(c) + c.r("m2.2"))
    first = centre - (len(nets) - 1) * pitch / 2
    return {net: c.snap(first + k * pitch) for k, net in enumerate(nets)}


def strap_tracks(c: Canvas, row, track_y: dict, extend: dict | None = None) -> dict:
    """Join each net's straps in the row with a met2 track, a via on every
    strap. extend gives a net an (x0, x1) its track must span as well.
    Returns the (x0, x1) of each net's track."""
    spans = {}
    reach = c.r("via.1a") / 2 + c.r("m2.5")

    # vias on the straps
    for x, net in zip(row.sd_x, row.sd_nets):
        if net not in track_y:
            continue
        via_stack(c, x, track_y[net], "met1", "met2")
        lo, hi = spans.get(net, (x, x))
        spans[net] = (min(lo, x), max(hi, x))

    # tracks across them
    for net, (lo, hi) in spans.items():
        x0, x1 = lo - reach, hi + reach
        if extend and net in extend:
            x0, x1 = min(x0, extend[net][0]), max(x1, extend[net][1])
        hwire(c, "met2", x0, x1, track_y[net], track_width(c))
        spans[net] = (x0, x1)

    missing = set(track_y) - set(spans)
    if missing:
        raise ValueError(f"{c.cell.name}: no strap on net(s) {', '.join(sorted(missing))}")
    return spans
