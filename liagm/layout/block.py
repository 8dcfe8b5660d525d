# =============================================================================
# block.py  placeable blocks of ra_cl and their edge ports
# =============================================================================
from __future__ import annotations

import math
from dataclasses import dataclass, field

import gdstk

from liagm.layout.draw import Canvas
from liagm.layout.mos import Finger, mos_row, row_totals, strip_geometry
from liagm.layout.route import strap_tracks, track_plan, track_width
from liagm.layout.tap import guard_ring, tap_strip, tap_width
from liagm.layout.via import via_stack


@dataclass(frozen=True)
class Port:
    net: str
    y: float              # centre of a met2 wire that ends on the block's left edge
    width: float


@dataclass
class Block:
    """A drawn sub-cell of ra_cl. Everything it draws lies inside box; each
    port is a horizontal met2 wire reaching x = box[0], and nothing else on
    met2 comes within the met2 spacing of that edge. A block draws nothing
    on met3 or above."""
    name: str
    cell: gdstk.Cell
    box: tuple            # x0, y0, x1, y1 in the cell's um, wells and implants included
    ports: list = field(default_factory=list)
    well: str | None = None        # net of the n-well that reaches the box, if any


# -----------------------------------------------------------------------------
# Row plans
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Member:
    name: str             # netlist device, without its X
    fingers: int
    drain: str
    gate: str
    source: str
    outer: str            # strip net shared with the next unit: source, or drain where the source is not shared


@dataclass
class Group:
    """Devices of one kit device and shape that share rows: two-finger
    units, each with its inner strip on its own net and its outer strips on
    the group's shared net, a dummy tied to that net at each row end that
    is an outer strip. A row closed by a member's odd finger ends on that
    finger's inner strip with no dummy there."""
    device: str
    finger_w: float
    l: float
    members: list
    per_row: int = 0      # fingers in a row at most; 0 takes the block's width

    @property
    def outer(self) -> str:
        nets = {m.outer for m in self.members}
        if len(nets) != 1:
            raise ValueError(f"{'/'.join(m.name for m in self.members)}: rows share one outer net, not {sorted(nets)}")
        return nets.pop()

    def sides(self) -> dict:
        gates = []
        for m in self.members:
            if m.gate not in gates:
                gates.append(m.gate)
        if len(gates) > 2:
            raise ValueError(f"{'/'.join(m.name for m in self.members)}: {len(gates)} gate nets in one row, "
                             f"a row contacts two at most")
        return dict(zip(gates, ("top", "bottom")))


def inner(m: Member) -> str:
    return m.source if m.outer == m.drain else m.drain


def spread(members: list, rows: int) -> list:
    """Units of every member dealt to rows evenly, the halves of a matched
    pair in ABBA order and the order turned on every other row; a member's
    odd finger closes a row of its own."""
    units = {m.name: [2] * (m.fingers // 2) + [1] * (m.fingers % 2) for m in members}
    odd = [m.name for m in members if m.fingers % 2]
    if len(odd) > rows:
        raise ValueError(f"{len(odd)} members with an odd finger count need as many rows, not {rows}")

    # even units first, by Bresenham over the rows
    plan = [[] for _ in range(rows)]
    for m in members:
        n = m.fingers // 2
        for r in range(rows):
            take = (n * (r + 1)) // rows - (n * r) // rows
            plan[r] += [m.name] * take

    out = []
    for r, names in enumerate(plan):
        order = _interleave(names, flip=r % 2 == 1)
        row = [(name, 2) for name in order]
        out.append(row)
    for k, name in enumerate(odd):
        out[rows - 1 - k].append((name, 1))
    return [row for row in out if row]


def _interleave(names: list, flip: bool) -> list:
    counts = {}
    for n in names:
        counts[n] = counts.get(n, 0) + 1
    keys = list(counts)
    if flip:
        keys.reverse()
    if len(keys) == 2 and counts[keys[0]] == counts[keys[1]]:
        a, b = keys
        pattern = [a, b, b, a]
        return [pattern[k % 4] for k in range(2 * counts[a])]

    # the member furthest behind its share goes next
    total = len(names)
    done = {k: 0 for k in keys}
    out = []
    for step in range(total):
        name = max(keys, key=lambda k: (counts[k] * (step + 1) / total - done[k], -keys.index(k)))
        done[name] += 1
        out.append(name)
    return out


def row_strips(group: Group, units: list) -> tuple:
    """Fingers, owners and strip nets of one row."""
    by_name = {m.name: m for m in group.members}
    sides = group.sides()
    outer = group.outer
    fingers = [Finger(outer, "top", dummy=True)]
    owners, nets = [None], [outer, outer]
    for k, (name, nf) in enumerate(units):
        m = by_name[name]
        f = Finger(m.gate, sides[m.gate])
        if nf == 2:
            fingers += [f, f]
            owners += [name, name]
            nets += [inner(m), outer]
        else:
            if k != len(units) - 1:
                raise ValueError(f"{name}: a one-finger unit must close its row")
            fingers.append(f)
            owners.append(name)
            nets.append(inner(m))
    if nets[-1] == outer:
        fingers.append(Finger(outer, "top", dummy=True))
        owners.append(None)
        nets.append(outer)
    return fingers, owners, nets


def plan_rows(kit, group: Group, width_um: float) -> list:
    """Units of each row of the group, rows as long as width_um allows."""
    _, pitch = strip_geometry(kit, group.l)
    per_row = group.per_row or max(2, 2 * int((width_um / pitch - 3) // 2))
    total = sum(m.fingers for m in group.members)
    rows = max(1, math.ceil(total / per_row))
    rows = max(rows, sum(m.fingers % 2 for m in group.members))
    return spread(group.members, rows)


def junction_totals(kit, group: Group, rows: list) -> dict:
    """Drain and source diffusion summed over the rows: name -> [ad, as, pd, ps, fingers]."""
    terminals = {m.name: (m.drain, m.source) for m in group.members}
    strips = (row_strips(group, units)[1:] for units in rows)
    return row_totals(kit, group.finger_w, group.l, strips, terminals)


# -----------------------------------------------------------------------------
# Device block
# -----------------------------------------------------------------------------
GATE_VIA_X = -0.6         # um left of a row's first strip
TAP_CLEAR  = 0.3          # um from a row's outline to a tap's implant
RING_CLEAR = 0.3          # um from the rows to the ring's implant


def device_block(kit, name: str, groups: list, width_um: float, well: str | None,
                 ring_net: str) -> Block:
    """Rows of every group stacked upward in one guard ring: an n+ ring in
    an n-well on net `well` for pfets, a p+ ring on ring_net for nfets."""
    polarity = {kit.device(g.device).polarity for g in groups}
    if len(polarity) != 1:
        raise ValueError(f"{name}: nfets and pfets in one block")
    pol = polarity.pop()
    if (pol == "p") != (well is not None):
        raise ValueError(f"{name}: a pfet block needs its n-well net, an nfet block none")

    # A tap strip between every two rows keeps each diffusion within the
    # latch-up distance of a tap, however long the rows are.
    c = Canvas(name, kit)
    ports, taps = [], []
    w = tap_width(c)
    e = c.r("nsd.5a")
    y = 0.0
    for group in groups:
        for units in plan_rows(kit, group, width_um):
            if ports:
                taps.append(c.snap(y + TAP_CLEAR + e))
                y = taps[-1] + w + e + TAP_CLEAR
            fingers, _, nets = row_strips(group, units)
            row_ports, top = _draw_row(c, group, fingers, nets, y)
            ports += row_ports
            y = top

    # ring, well and the ring's own port
    core = c.bbox(("diff", "poly", "li", "met1", "met2", "npc", "psdm", "nsdm", "lvtn", "hvi"))
    cl = RING_CLEAR + c.r("nsd.5a")
    kind = "n" if pol == "p" else "p"
    inner = (c.snap(core[0] - cl), c.snap(core[1] - cl), c.snap(core[2] + cl), c.snap(core[3] + cl))
    ring = guard_ring(c, kind, inner)
    for ty in taps:
        tap_strip(c, kind, (inner[0], ty, inner[2], ty + w))
    if pol == "p":
        n = c.r("difftap.10")
        box = c.rect("nwell", ring[0] - n, ring[1] - n, ring[2] + n, ring[3] + n)
    else:
        box = (ring[0] - e, ring[1] - e, ring[2] + e, ring[3] + e)
    tap_net = well if pol == "p" else ring_net
    for p in ports:
        c.rect("met2", box[0], p.y - p.width / 2, GATE_VIA_X, p.y + p.width / 2)
    for ry in (ring[1] + w / 2, ring[3] - w / 2):
        via_stack(c, ring[0] + w / 2, ry, "met1", "met2")
        c.rect("met2", box[0], ry - track_width(c) / 2, ring[0] + w / 2, ry + track_width(c) / 2)
        ports.append(Port(tap_net, c.snap(ry), track_width(c)))
    return Block(name=name, cell=c.cell, box=box, ports=ports, well=well)


def _draw_row(c: Canvas, group: Group, fingers: list, nets: list, y0: float) -> tuple:
    """One row drawn at height y0 (its lowest shape), with its tracks and
    gate bars carried to met2 left of the row. Returns its ports and top."""
    scratch = Canvas(c.cell.name + "_row", c.kit)
    order = [group.outer] + sorted({n for n in nets if n != group.outer})
    tracks = _spread_tracks(scratch, order, group.finger_w)
    half = c.r("via.1a") / 2 + c.r("via.5a")
    span = (min(tracks.values()) - half, max(tracks.values()) + half)
    row = mos_row(scratch, group.device, group.finger_w, group.l, fingers, nets, strap_span=span)
    spans = strap_tracks(scratch, row, tracks)

    # gate bars to a via left of the row
    gate_ports = []
    via, enc1, enc2 = c.r("via.1a"), c.r("via.5a"), c.r("m2.4")
    for side, (b0, b1) in row.bar_y.items():
        yc = (b0 + b1) / 2
        first = min(gx for f, gx in zip(fingers, row.gate_x) if f.side == side and not f.dummy)
        scratch.rect("met1", GATE_VIA_X - via / 2 - enc1, b0, first, b1)
        scratch.rect("via", GATE_VIA_X - via / 2, yc - via / 2, GATE_VIA_X + via / 2, yc + via / 2)
        pad = (GATE_VIA_X - via / 2 - c.r("m2.5"), GATE_VIA_X + via / 2 + c.r("m2.5"))
        scratch.rect("met2", pad[0], yc - via / 2 - enc2, pad[1], yc + via / 2 + enc2)
        gate_ports.append((row.bar_net[side], yc, via + 2 * enc2))

    # tracks reach the via column too, so every port leaves from the row's left
    for net, (x0, x1) in spans.items():
        scratch.rect("met2", GATE_VIA_X - half, tracks[net] - track_width(c) / 2, x0, tracks[net] + track_width(c) / 2)

    (bx0, by0), (bx1, by1) = _bbox(scratch.cell)
    dy = c.snap(y0 - by0)
    c.paste(scratch, 0, dy)
    ports = [Port(net, c.snap(ty + dy), track_width(c)) for net, ty in tracks.items()]
    ports += [Port(net, c.snap(yc + dy), c.snap(w)) for net, yc, w in gate_ports]
    return ports, by1 + dy


def _spread_tracks(c: Canvas, nets: list, width: float) -> dict:
    """Tracks spread evenly over the finger width where it leaves room, at
    the minimum pitch around its middle where it does not. Neighbouring
    tracks at the minimum spacing couple about 0.08 fF/um, which on long
    rows loads the nets more than their devices do."""
    tw = track_width(c)
    least = c.snap_up(tw + c.r("m2.2"))
    if len(nets) == 1 or (len(nets) - 1) * least + tw > width:
        return track_plan(c, nets, width / 2)
    pitch = (width - tw) / (len(nets) - 1)
    return {net: c.snap(tw / 2 + k * pitch) for k, net in enumerate(nets)}


def _bbox(cell: gdstk.Cell) -> tuple:
    box = cell.bounding_box()
    if box is None:
        raise ValueError(f"{cell.name}: empty row")
    return box


# -----------------------------------------------------------------------------
# Resistor block
# -----------------------------------------------------------------------------
RES_RING_CLEAR = 0.6      # um from a bar's rpm to the ring, past the poly resistor spacing
RES_GAP        = 0.9      # um between two bars' rpm, past rpm.2


def resistor_block(kit, name: str, bars: list, ring_net: str) -> Block:
    """res_high_po bars stacked upward in a p+ ring on ring_net. bars holds
    (name, left net, right net, w, l); the right head's net returns to the
    left edge on a met2 lane above its bar."""
    from liagm.layout import res

    c = Canvas(name, kit)
    ports, y = [], 0.0
    tw = track_width(c)
    space = c.r("m2.2")
    for _, left, right, w, l in bars:
        scratch = Canvas(name + "_bar", kit)
        got = res.draw(scratch, w, l, 0.0, 0.0)
        box, lp, rp = got["box"], got["left"], got["right"]

        # lane from the right head over the bar
        lane = c.snap_up(max(box[3], lp[3], rp[3]) + space + tw / 2)
        rx = (rp[0] + rp[2]) / 2
        scratch.rect("met2", rx - tw / 2, (rp[1] + rp[3]) / 2, rx + tw / 2, lane + tw / 2)
        scratch.rect("met2", box[0], lane - tw / 2, rx + tw / 2, lane + tw / 2)
        ly = c.snap((lp[1] + lp[3]) / 2)
        scratch.rect("met2", box[0], ly - tw / 2, lp[2], ly + tw / 2)

        dy = c.snap(y - box[1])
        c.paste(scratch, -box[0], dy)
        ports += [Port(left, c.snap(ly + dy), tw), Port(right, c.snap(lane + dy), tw)]
        y = max(box[3] + dy + RES_GAP, lane + dy + tw / 2 + space)

    core = c.bbox(("rpm", "met2"))
    cl = RES_RING_CLEAR
    inner = (c.snap(core[0] - cl), c.snap(core[1] - cl), c.snap(core[2] + cl), c.snap(core[3] + cl))
    ring = guard_ring(c, "p", inner)
    e = c.r("nsd.5a")
    box = (ring[0] - e, ring[1] - e, ring[2] + e, ring[3] + e)
    w = tap_width(c)
    for p in ports:
        c.rect("met2", box[0], p.y - p.width / 2, core[0] + tw, p.y + p.width / 2)
    for ry in (ring[1] + w / 2, ring[3] - w / 2):
        via_stack(c, ring[0] + w / 2, ry, "met1", "met2")
        c.rect("met2", box[0], ry - tw / 2, ring[0] + w / 2, ry + tw / 2)
        ports.append(Port(ring_net, c.snap(ry), tw))
    return Block(name=name, cell=c.cell, box=box, ports=ports, well=None)
