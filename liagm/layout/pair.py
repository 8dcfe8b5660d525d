# =============================================================================
# pair.py  common-centroid PMOS input pair ra_pair
# =============================================================================
from __future__ import annotations

import math

from liagm.layout.block import Port
from liagm.layout.draw import Canvas
from liagm.layout.mos import Diffusion, Finger, mos_row, row_totals, strip_geometry
from liagm.layout.route import hwire, strap_tracks, track_plan, track_width, vwire
from liagm.layout.tap import guard_ring, tap_strip, tap_width
from liagm.layout.via import via_stack

PORTS = ("INP", "INN", "DP", "DN", "TAIL")

# netlist device, gate and drain of each unit kind
DEVICES   = {"A": "M1P", "B": "M1N"}
GATES     = {"A": "INP", "B": "INN"}
DRAINS    = {"A": "DP", "B": "DN"}
TERMINALS = {"M1P": ("DP", "TAIL"), "M1N": ("DN", "TAIL")}
DUMMY     = "D"

# spacing kept between the shapes of neighbouring rows, per layer
ROW_SPACING = {
    "diff":  "difftap.3",
    "poly":  "poly.2",
    "licon": "licon.2",
    "li":    "li.3",
    "mcon":  "ct.2",
    "met1":  "m1.2",
    "via":   "via.2",
}


# -----------------------------------------------------------------------------
# Array plan
# -----------------------------------------------------------------------------
# Every row is a palindrome of two-finger unit slots, so both halves of a row
# have their x centroid at the row's centre. A row of odd length n holds one
# more unit of one half than of the other (imbalance +1 or -1). The rows run
# + - - + in y, four by four, so rows at mirrored heights carry the same
# imbalance and the imbalances cancel: the y centroids coincide too.
#
# Dummy units: S, the slots of a full row, is the least odd number with R S
# at least 2 x units. The first k = (R S - 2 units) / 2 rows, taken from the
# outside in (bottom, top, second, second from top, ...), get one dummy unit
# at each end. Some spare slots are needed: when every slot is filled and
# the units per side are odd, R or S is even, and along that axis each
# half's moment about the centre, in half-pitches, is a sum of an odd count
# of odd numbers. It is odd, never the zero that both halves need.
#
# Row count: R is a multiple of four. Mirrored rows carry the same imbalance,
# so the imbalances of the lower R / 2 rows must sum to zero.
def _check_fingers(fingers_per_side) -> int:
    if not isinstance(fingers_per_side, int) or fingers_per_side < 4 or fingers_per_side % 2:
        raise ValueError(f"ra_pair: fingers per side must be an even number of at least 4 (two-finger "
                         f"units, two or more per side), not {fingers_per_side}")
    return fingers_per_side // 2


def _palindrome(n: int) -> str:
    """Row of n unit slots (n odd) reading the same both ways, one A more than B."""
    q = (n - 1) // 2
    base, centre = {0: ("ABBA", "A"), 1: ("ABBA", "B"), 2: ("ABBA", "A"), 3: ("BAAB", "B")}[q % 4]
    left = (base * (q // 4 + 1))[:q]
    return left + centre + left[::-1]


def row_orders(fingers_per_side: int, row_count: int) -> list:
    """Slot string of each row, bottom first: A (INP), B (INN) or D (dummy unit)."""
    units = _check_fingers(fingers_per_side)
    if row_count < 4 or row_count % 4:
        raise ValueError(f"ra_pair: the rows run + - - + in y, so their count must be a multiple of 4, "
                         f"not {row_count}")
    slots = math.ceil(2 * units / row_count)
    slots += 1 - slots % 2
    spare = (row_count * slots - 2 * units) // 2
    if spare and slots < 3:
        raise ValueError(f"ra_pair: {units} units per side do not fill {row_count} rows")
    outside_in = [r // 2 if r % 2 == 0 else row_count - 1 - r // 2 for r in range(row_count)]
    short = set(outside_in[:spare])

    orders = []
    for r in range(row_count):
        order = _palindrome(slots - 2 if r in short else slots)
        if r % 4 in (1, 2):
            order = order.translate(str.maketrans("AB", "BA"))
        orders.append(DUMMY + order + DUMMY if r in short else order)
    return orders


def rows(fingers_per_side: int, row_count: int) -> list:
    """Device of each finger (None for a dummy) and net of each strip, per row."""
    out = []
    for order in row_orders(fingers_per_side, row_count):
        owners, nets = [None], ["TAIL", "TAIL"]
        for u in order:
            if u == DUMMY:
                owners += [None, None]
                nets += ["TAIL", "TAIL"]
            else:
                owners += [DEVICES[u]] * 2
                nets += [DRAINS[u], "TAIL"]
        owners.append(None)
        nets.append("TAIL")
        out.append((owners, nets))
    return out


# -----------------------------------------------------------------------------
# Row count
# -----------------------------------------------------------------------------
# Of the multiples of four, R is the one whose rows, stacked, come closest to
# square (least |ln(width / height)|), width being the diffusion of a full
# row and height R row pitches. The pitch is measured on a trial row of the
# kit's drawn pfet, not of the device asked for, so that the netlist's
# junctions, which are rendered without the device, see the same R.
def _reference_pfet(kit) -> str:
    for dev in kit.devices.values():
        if dev.polarity == "p" and dev.drawn:
            return dev.name
    raise ValueError(f"kit {kit.name}: no pfet that the layout primitives draw")


def row_count(kit, finger_w: float, l: float, fingers_per_side: int) -> int:
    units = _check_fingers(fingers_per_side)
    sd_w, pitch = strip_geometry(kit, l)
    row_pitch = _row_pitch(Canvas("trial", kit), _reference_pfet(kit), finger_w, l)
    best = None
    for count in range(4, 2 * units + 1, 4):
        try:
            orders = row_orders(fingers_per_side, count)
        except ValueError:
            continue
        width = (2 * len(orders[0]) + 2) * pitch + sd_w
        skew = abs(math.log(width / (count * row_pitch)))
        if best is None or skew < best[0] - 1e-9:
            best = (skew, count)
    if best is None:
        raise ValueError(f"ra_pair: no array of rows holds {units} units per side")
    return best[1]


def junctions(kit, finger_w: float, l: float, fingers_per_side: int) -> dict:
    """Drain and source diffusion per finger of M1P and M1N over all rows, as drawn."""
    count = row_count(kit, finger_w, l, fingers_per_side)
    totals = row_totals(kit, finger_w, l, rows(fingers_per_side, count), TERMINALS)
    return {name: Diffusion(*(round(v / sums[4], 6) for v in sums[:4])) for name, sums in totals.items()}


# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------
def _row(kit, device: str, finger_w: float, l: float, order: str, flip: bool, strap_span: tuple) -> tuple:
    """One row from x = 0, its diffusion from y = 0 to finger_w. A's gates are
    contacted above the row and B's below, or the other way round if flip.

    mos_row ties only a row's end fingers as dummies, so each dummy unit is
    a two-finger row of dummies of its own, abutted on the strip it shares."""
    c = Canvas("row", kit)
    sd_w, pitch = strip_geometry(kit, l)
    ends = len(order) - len(order.lstrip(DUMMY))
    core = order[ends:len(order) - ends]
    if not core or DUMMY in core or order[len(order) - ends:] != DUMMY * ends:
        raise ValueError(f"ra_pair: dummy units only at both ends of a row, equally, not {order}")
    side = {"A": "bottom" if flip else "top", "B": "top" if flip else "bottom"}

    fingers, nets = [Finger("TAIL", "top", dummy=True)], ["TAIL", "TAIL"]
    for u in core:
        fingers += [Finger(GATES[u], side[u])] * 2
        nets += [DRAINS[u], "TAIL"]
    fingers.append(Finger("TAIL", "top", dummy=True))
    nets.append("TAIL")
    piece = Canvas("core", kit)
    row = mos_row(piece, device, finger_w, l, fingers, nets, strap_span=strap_span)
    c.paste(piece, 2 * ends * pitch, 0)

    for k in range(ends):
        for start in (2 * k, 2 * len(order) - 2 * k):
            island = Canvas("dummy", kit)
            mos_row(island, device, finger_w, l, [Finger("TAIL", "top", dummy=True)] * 2, ["TAIL"] * 3,
                    strap_span=strap_span)
            c.paste(island, start * pitch, 0)

    # a via on each bar, at the drain of every unit contacted there
    via = kit.rule("via.1a")
    for slot, u in enumerate(order):
        if u != DUMMY:
            x = c.snap(sd_w / 2 + (2 * slot + 2) * pitch)
            y0, y1 = row.bar_y[side[u]]
            c.rect("via", x - via / 2, (y0 + y1 - via) / 2, x + via / 2, (y0 + y1 + via) / 2)

    strips = 2 * len(order) + 3
    return c, {
        "order":   order,
        "sd_x":    [c.snap(sd_w / 2 + j * pitch) for j in range(strips)],
        "sd_nets": ["TAIL", "TAIL"] + [n for u in order for n in (("TAIL", "TAIL") if u == DUMMY
                                                                   else (DRAINS[u], "TAIL"))] + ["TAIL"],
        "gate_x":  [c.snap(sd_w + l / 2 + i * pitch) for i in range(strips - 1)],
        "bar_y":   dict(row.bar_y),
        "bar_net": dict(row.bar_net),
        "length":  c.snap((strips - 1) * pitch + sd_w),
    }


def _extents(c: Canvas, pieces: list) -> tuple:
    """Lowest and highest y of each layer over all rows, in a row's own frame.
    met2 stands for the gate wires, which cover the bars."""
    names = {c.kit.layer(name): name for name in ("diff", "poly", "licon", "li", "mcon", "met1", "via",
                                                  "npc", "psdm", "lvtn")}
    low, high = {}, {}
    for piece, info in pieces:
        spans = [(names[(p.layer, p.datatype)], p.bounding_box()) for p in piece.cell.polygons
                 if (p.layer, p.datatype) in names]
        spans += [("met2", ((0, y0), (0, y1))) for y0, y1 in info["bar_y"].values()]
        for name, ((_, y0), (_, y1)) in spans:
            low[name] = min(low.get(name, y0), y0)
            high[name] = max(high.get(name, y1), y1)
    return low, high


def _stack_pitch(c: Canvas, pieces: list) -> float:
    """Row pitch that keeps every layer of one row clear of the next. The npc
    of facing gate contacts is merged rather than spaced."""
    low, high = _extents(c, pieces)
    rules = dict(ROW_SPACING, met2="m2.2")
    return c.snap_up(max(high[name] - low[name] + c.r(rule) for name, rule in rules.items() if name in low))


def _row_pitch(c: Canvas, device: str, finger_w: float, l: float) -> float:
    tracks = track_plan(c, ["DN", "TAIL", "DP"], finger_w / 2)
    half = c.snap_up(c.r("via.1a") / 2 + c.r("via.5a"))
    span = (min(tracks.values()) - half, max(tracks.values()) + half)
    return _stack_pitch(c, [_row(c.kit, device, finger_w, l, "ABA", False, span)])


# -----------------------------------------------------------------------------
# Stacking
# -----------------------------------------------------------------------------
# The ring alone leaves the middle rows of a tall array too far from an n+
# tap (lu.3), so the rows are split into equal groups with a tap strip
# between groups. Equal groups keep the rows' heights mirrored about the
# centre, which the y centroid needs. The distance is taken in y only, to
# full-width taps, so it bounds the true one.
def _stack(c: Canvas, pieces: list, finger_w: float, ring_gap: float) -> tuple:
    """y of each row and of each tap strip."""
    pitch = _stack_pitch(c, pieces)
    low, high = _extents(c, pieces)
    tap_w = tap_width(c)
    licon = c.r("licon.9") + c.r("nsd.5a")
    facing = {"poly": c.r("poly.5"), "li": c.r("li.3"), "met1": c.r("m1.2"), "diff": c.r("difftap.3"),
              "licon": licon}
    below = max(high[name] + space for name, space in facing.items())
    above = max(space - low[name] for name, space in facing.items())
    count = len(pieces)

    for groups in (g for g in range(1, count + 1) if count % g == 0):
        ys, strips, y = [], [], 0.0
        for index in range(count):
            ys.append(y)
            if (index + 1) % (count // groups) or index == count - 1:
                y = c.snap(y + pitch)
                continue
            strip = c.snap_up(y + below)
            strips.append(strip)
            y = c.snap_up(strip + tap_w + above)
        under = [ys[0] + min(low.values()) - ring_gap] + [s + tap_w for s in strips]
        over = strips + [ys[-1] + max(high.values()) + ring_gap]
        if _farthest(ys, finger_w, under, over) <= c.r("lu.3"):
            return ys, strips
    raise ValueError(f"ra_pair: no grouping of {count} rows keeps the diffusion within "
                     f"{c.r('lu.3')} um of an n+ tap")


def _farthest(ys: list, finger_w: float, under: list, over: list) -> float:
    """Farthest any diffusion lies in y from the n+ tap edges below (under)
    and above (over) it."""
    worst = 0.0
    for y in ys:
        below = max(e for e in under if e <= y)
        above = min(e for e in over if e >= y + finger_w)
        mid = min(max((below + above) / 2, y), y + finger_w)
        worst = max(worst, min(mid - below, above - mid))
    return worst


# -----------------------------------------------------------------------------
# Cell
# -----------------------------------------------------------------------------
def draw(c: Canvas, device: str, finger_w: float, l: float, fingers_per_side: int,
         ring_clearance: float = 0.3) -> dict:
    """Draw the pair as a block. Returns its box (n-well included), ports
    (block.Port, met2 from the left edge: per row its strap tracks and one
    gate wire per bar), well net, ring outline, slot orders and
    (owners, strip nets) of each row, row and tap-strip heights, the
    farthest diffusion-to-tap distance and the spines' x."""
    if c.kit.device(device).polarity != "p":
        raise ValueError(f"ra_pair is the PMOS input pair: {device} is not a pfet")
    count = row_count(c.kit, finger_w, l, fingers_per_side)
    orders = row_orders(fingers_per_side, count)
    sd_w, _ = strip_geometry(c.kit, l)
    tw = track_width(c)
    half = c.snap_up(c.r("via.1a") / 2 + c.r("via.5a"))
    cl = ring_clearance + c.r("nsd.5a")

    # rows, and tap strips between groups of them
    tracks = track_plan(c, ["DN", "TAIL", "DP"], finger_w / 2)
    span = (min(tracks.values()) - half, max(tracks.values()) + half)
    pieces = [_row(c.kit, device, finger_w, l, order, index % 2 == 1, span)
              for index, order in enumerate(orders)]
    ys, tap_rows = _stack(c, pieces, finger_w, cl)
    for (piece, _), y in zip(pieces, ys):
        c.paste(piece, 0, y)
    length = pieces[0][1]["length"]
    tap_w = tap_width(c)
    for y in tap_rows:
        tap_strip(c, "n", (0, y, length, y + tap_w))

    # npc in one stripe per gate-contact channel, split where a tap strip runs
    npc = c.r("licon.1") / 2 + c.r("licon.15")
    gate_x = pieces[0][1]["gate_x"]
    bands = []
    for (piece, _), y in zip(pieces, ys):
        boxes = [p.bounding_box() for p in piece.cell.polygons if (p.layer, p.datatype) == c.kit.layer("npc")]
        lower = [b for b in boxes if b[1][1] < finger_w / 2]
        upper = [b for b in boxes if b[0][1] > finger_w / 2]
        bands += [(y + min(b[0][1] for b in side), y + max(b[1][1] for b in side)) if side else None
                  for side in (lower, upper)]
    stripes = [bands[0]]
    for index in range(len(pieces) - 1):
        top, bottom = bands[2 * index + 1], bands[2 * index + 2]
        if top and bottom and not any(ys[index] < t < ys[index + 1] for t in tap_rows):
            stripes.append((top[0], bottom[1]))
        else:
            stripes += [top, bottom]
    stripes.append(bands[-1])
    for stripe in filter(None, stripes):
        c.rect("npc", gate_x[0] - npc, stripe[0], gate_x[-1] + npc, stripe[1])

    # met1 spines joining the rows, beside their right ends
    spine_nets = ("INP", "INN", "DP", "DN")
    first = c.snap(length - sd_w / 2 + half + c.r("m1.2") + half)
    spine_x = {net: c.snap(first + k * (2 * half + c.r("m1.2"))) for k, net in enumerate(spine_nets)}
    joints = {net: [] for net in spine_nets}
    for (_, info), y in zip(pieces, ys):
        for side, net in info["bar_net"].items():
            joints[net].append(c.snap(y + sum(info["bar_y"][side]) / 2))
        for net in ("DP", "DN"):
            if net in info["sd_nets"]:
                joints[net].append(c.snap(y + tracks[net]))
    for net, at in joints.items():
        if at:
            vwire(c, "met1", spine_x[net], min(at) - half, max(at) + half, 2 * half)

    # n+ ring on TAIL and the n-well it ties; the tap strips join it in met1,
    # and in nsdm, which would otherwise come too close to the ring's
    core = c.bbox(("diff", "tap", "poly", "li", "met1", "npc", "psdm", "nsdm", "lvtn"))
    ring = guard_ring(c, "n", (core[0] - cl, core[1] - cl, core[2] + cl, core[3] + cl))
    nw = c.r("difftap.10")
    well = c.rect("nwell", ring[0] - nw, ring[1] - nw, ring[2] + nw, ring[3] + nw)
    ring_x = (c.snap(ring[0] + tap_w / 2), c.snap(ring[2] - tap_w / 2))
    e = c.r("nsd.5a")
    for y in tap_rows:
        c.rect("met1", ring_x[0], y, tap_w, y + tap_w)
        c.rect("nsdm", ring[0] + tap_w, y - e, 0, y + tap_w + e)
    farthest = _farthest(ys, finger_w, [ring[1] + tap_w] + [t + tap_w for t in tap_rows],
                         tap_rows + [ring[3] - tap_w])
    if farthest > c.r("lu.3"):
        raise ValueError(f"ra_pair: diffusion {farthest:.2f} um from an n+ tap, over {c.r('lu.3')} um")

    # met2: tracks and gate wires, each from the left edge to its spine. A
    # gate wire is no wider than its bar, and meets its spine through a bare
    # cut: a via pad would come within met2 spacing of the track beside it.
    edge = well[0]
    via = c.r("via.1a")
    ports = []
    for (_, info), y in zip(pieces, ys):
        present = {net: c.snap(y + tracks[net]) for net in ("DN", "TAIL", "DP") if net in info["sd_nets"]}
        extend = {net: (edge, spine_x[net] + half) for net in ("DP", "DN") if net in present}
        extend["TAIL"] = (edge, ring_x[1] + half)
        strap_tracks(c, _Strips(info["sd_x"], info["sd_nets"]), present, extend=extend)
        for x in ring_x:
            via_stack(c, x, present["TAIL"], "met1", "met2")
        ports += [Port(net, yc, tw) for net, yc in present.items()]
        for side, net in info["bar_net"].items():
            y0, y1 = info["bar_y"][side]
            yc = c.snap(y + (y0 + y1) / 2)
            hwire(c, "met2", edge, spine_x[net] + half, yc, c.snap(y1 - y0))
            c.rect("via", spine_x[net] - via / 2, yc - via / 2, spine_x[net] + via / 2, yc + via / 2)
            ports.append(Port(net, yc, c.snap(y1 - y0)))
        for net in ("DP", "DN"):
            if net in present:
                via_stack(c, spine_x[net], present[net], "met1", "met2")
    ports.sort(key=lambda port: port.y)

    # one label per net, on its lowest port
    for net in PORTS:
        port = min((p for p in ports if p.net == net), key=lambda p: p.y)
        c.label("met2", net, edge + tw, port.y)

    return {"box": _bbox(c), "ports": ports, "well": "TAIL", "ring": ring, "orders": orders,
            "rows": rows(fingers_per_side, count), "row_y": ys, "tap_rows": tap_rows,
            "tap_distance": farthest, "spines": spine_x}


class _Strips:
    """The strips of a drawn row in the frame of the cell, as strap_tracks reads them."""

    def __init__(self, sd_x: list, sd_nets: list):
        self.sd_x, self.sd_nets = sd_x, sd_nets


def _bbox(c: Canvas) -> tuple:
    boxes = [p.bounding_box() for p in c.cell.polygons]
    return (c.snap(min(b[0][0] for b in boxes)), c.snap(min(b[0][1] for b in boxes)),
            c.snap(max(b[1][0] for b in boxes)), c.snap(max(b[1][1] for b in boxes)))
