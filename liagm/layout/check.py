# =============================================================================
# check.py  guard ring and centroid check of an input pair
# =============================================================================
from __future__ import annotations

from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from liagm import kit as kitmod
from liagm.layout.via import METALS

CONDUCTORS = ("poly", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4")
IMPLANT = {"p": "psdm", "n": "nsdm"}
RING_FOR = {"p": "n", "n": "p"}          # pair polarity -> tap type of its ring
# Largest gap the ring search closes when it reports where a ring is open.
GAP_SEARCH_UM = 4.0


class CheckError(ValueError):
    pass


@dataclass
class Half:
    net: str
    fingers: int = 0
    area2: int = 0                         # twice the gate area, dbu^2
    moment6: list = field(default_factory=lambda: [0, 0])   # 6 x first moment, dbu^3

    def centroid(self) -> tuple:
        return tuple(Fraction(m, 3 * self.area2) for m in self.moment6)


@dataclass
class Row:
    box: db.Box
    nets: list                             # gate net of each finger, in order along the row


@dataclass
class Result:
    gds: str
    cell: str
    dbu: float
    grid: float
    polarity: str = ""
    halves: dict = field(default_factory=dict)
    rows: list = field(default_factory=list)
    ring: str = ""
    ring_box: db.Box | None = None
    gap: db.Box | None = None
    misses: list = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return not self.misses


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------
def _read(gds, cell: str) -> tuple:
    path = Path(gds)
    if not path.is_file():
        raise CheckError(f"{path}: no such GDS file")
    ly = db.Layout()
    try:
        ly.read(str(path))
    except RuntimeError as e:
        raise CheckError(f"{path}: not a readable GDS ({str(e).splitlines()[0]})") from None
    top = ly.cell(cell)
    if top is None:
        names = ", ".join(sorted(c.name for c in ly.each_cell())) or "none"
        raise CheckError(f"{path}: no cell {cell!r} (cells: {names})")
    return ly, top


def _region(ly, top, k, name) -> db.Region:
    index = ly.find_layer(*k.layer(name))
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def _inner_point(poly: db.Polygon) -> db.Point:
    centre = poly.bbox().center()
    if poly.inside(centre):
        return centre
    for part in db.Region(poly).decompose_trapezoids_to_region().each():
        c = part.bbox().center()
        if poly.inside(c):
            return c
    raise CheckError(f"gate polygon at {poly.bbox()} has no inner point")


def _moments(poly: db.Polygon) -> tuple:
    # shoelace on the hull less the holes, exact in integers
    def ring(points):
        a2 = mx = my = 0
        pts = list(points)
        for p, q in zip(pts, pts[1:] + pts[:1]):
            cross = p.x * q.y - q.x * p.y
            a2 += cross
            mx += (p.x + q.x) * cross
            my += (p.y + q.y) * cross
        return (a2, mx, my) if a2 >= 0 else (-a2, -mx, -my)

    a2, mx, my = ring(poly.each_point_hull())
    for h in range(poly.holes()):
        ha, hx, hy = ring(poly.each_point_hole(h))
        a2, mx, my = a2 - ha, mx - hx, my - hy
    return a2, mx, my


# -----------------------------------------------------------------------------
# Nets
# -----------------------------------------------------------------------------
class Nets:
    def __init__(self, ly, top, k):
        self.dbu = ly.dbu
        self.l2n = l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
        self.layer = layer = {}
        for name in CONDUCTORS + ("diff", "tap"):
            layer[name] = l2n.make_layer(ly.layer(*k.layer(name)), name)
        sd = layer["diff"] - layer["poly"]
        l2n.register(sd, "sd")
        for lower, cut, upper in (("poly", "licon", "li"), ("li", "mcon", "met1"), ("met1", "via", "met2"),
                                  ("met2", "via2", "met3"), ("met3", "via3", "met4")):
            l2n.connect(layer[lower], layer[cut])
            l2n.connect(layer[cut], layer[upper])
        l2n.connect(sd, layer["licon"])
        l2n.connect(layer["tap"], layer["licon"])
        for name in ("poly", "tap") + METALS:
            l2n.connect(layer[name])
        l2n.connect(sd)
        for metal in METALS:
            text = l2n.make_text_layer(ly.layer(*k.layer(f"{metal}_label")), f"{metal}_label")
            l2n.connect(layer[metal], text)
        l2n.extract_netlist()

    def names(self, layer: str, poly: db.Polygon) -> set:
        p = _inner_point(poly)
        net = self.l2n.probe_net(self.layer[layer], db.DPoint(p.x * self.dbu, p.y * self.dbu))
        return set(net.name.split(",")) if net is not None and net.name else set()


# -----------------------------------------------------------------------------
# Ring
# -----------------------------------------------------------------------------
def _enclosing_hole(ring: db.Region, inner: db.Region):
    for poly in ring.each():
        for h in range(poly.holes()):
            hole = db.Region(db.Polygon(list(poly.each_point_hole(h))))
            if (inner - hole).is_empty():
                return poly
    return None


def _check_ring(res: Result, ly, top, k, nets: Nets, pair_diff: db.Region) -> None:
    kind = RING_FOR[res.polarity]
    own, other = IMPLANT[kind], IMPLANT[RING_FOR[kind]]
    tap = _region(ly, top, k, "tap")
    # Strips that touch only at a corner do not close a ring.
    taps = ((tap & _region(ly, top, k, own)) - _region(ly, top, k, other)).merged(True, 0)
    label = f"{kind}+ tap"

    ring = _enclosing_hole(taps, pair_diff)
    if ring is not None:
        contacts = (_region(ly, top, k, "licon") & db.Region(ring)).count()
        net = ",".join(sorted(nets.names("tap", ring))) or "unnamed"
        res.ring = f"{label}, closed, encloses the pair's diffusion, {contacts} contacts, net {net}"
        res.ring_box = ring.bbox()
        if not contacts:
            res.misses.append(f"the {label} ring has no contact")
        if kind == "n" and not (db.Region(ring) - _region(ly, top, k, "nwell")).is_empty():
            res.misses.append("the n+ tap ring is not wholly inside an n-well")
        return

    # where is it open: close gaps of growing width until a ring appears
    step = max(1, round(res.grid / ly.dbu))
    size = step
    while size * ly.dbu <= GAP_SEARCH_UM / 2:
        closed = taps.sized(size).sized(-size).merged(True, 0)
        poly = _enclosing_hole(closed, pair_diff)
        if poly is not None:
            gap = (db.Region(poly) - taps).merged()
            res.gap = gap.bbox()
            res.ring = f"{label}, open"
            res.ring_box = poly.bbox()
            res.misses.append(f"no closed {label} ring encloses the pair: gap at {_box_um(res.gap, ly.dbu)}")
            return
        size *= 2
    other_ring = _enclosing_hole(tap, pair_diff)
    res.ring = "none"
    if other_ring is not None:
        res.misses.append(f"no closed {label} ring encloses the pair: the closed tap ring there "
                          f"is not {label}")
    else:
        res.misses.append(f"no closed {label} ring encloses the pair: no ring found")


def _box_um(box: db.Box, dbu: float) -> str:
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})"
            f"-({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")


# -----------------------------------------------------------------------------
# Check
# -----------------------------------------------------------------------------
def check_pair(gds, cell: str, gates: tuple = ("INP", "INN"), kit: str = "sky130A") -> Result:
    k = kitmod.get(kit)
    if len(gates) != 2 or gates[0] == gates[1]:
        raise CheckError(f"the pair needs two distinct gate nets, not {', '.join(gates)}")
    ly, top = _read(gds, cell)
    res = Result(gds=str(gds), cell=cell, dbu=ly.dbu, grid=k.rule("grid"))

    diff = _region(ly, top, k, "diff")
    gate_region = _region(ly, top, k, "poly") & diff
    if gate_region.is_empty():
        raise CheckError(f"{cell}: no gate (poly over diff) in the layout")
    nets = Nets(ly, top, k)
    found = [(poly, nets.names("poly", poly)) for poly in gate_region.each()]
    res.halves = {net: Half(net) for net in gates}

    # pair fingers by gate net
    pair_gates = db.Region()
    for poly, names in found:
        hit = names & set(gates)
        if len(hit) == 2:
            raise CheckError(f"{cell}: gate at {_box_um(poly.bbox(), ly.dbu)} joins {gates[0]} and {gates[1]}")
        if hit:
            half = res.halves[hit.pop()]
            a2, mx, my = _moments(poly)
            half.fingers += 1
            half.area2 += a2
            half.moment6[0] += mx
            half.moment6[1] += my
            pair_gates.insert(poly)
    for half in res.halves.values():
        if not half.fingers:
            raise CheckError(f"{cell}: no gate on net {half.net} (is its label on metal missing?)")

    # polarity from the implant over the pair's gates
    kinds = [p for p, imp in IMPLANT.items() if (pair_gates - _region(ly, top, k, imp)).is_empty()]
    if len(kinds) != 1:
        raise CheckError(f"{cell}: the pair's gates are not all under one implant (psdm or nsdm)")
    res.polarity = kinds[0]

    # rows and their end fingers
    pair_diff = db.Region()
    for row_poly in diff.each():
        row = db.Region(row_poly)
        if (row & pair_gates).is_empty():
            continue
        pair_diff.insert(row_poly)
        box = row_poly.bbox()
        members = [(poly, names) for poly, names in found if not (db.Region(poly) & row).is_empty()]
        # along the spread of the gate centres, so a short row of wide fingers sorts right too
        xs = [m[0].bbox().center().x for m in members]
        ys = [m[0].bbox().center().y for m in members]
        axis = 0 if max(xs) - min(xs) >= max(ys) - min(ys) else 1
        members.sort(key=lambda m: (m[0].bbox().center().x, m[0].bbox().center().y)[axis])
        row_nets = [",".join(sorted(n)) or "unnamed" for _, n in members]
        res.rows.append(Row(box, row_nets))
        for end, (_, names) in (("first", members[0]), ("last", members[-1])):
            if names & set(gates):
                res.misses.append(f"row at {_box_um(box, ly.dbu)}: the {end} finger is on "
                                  f"{','.join(sorted(names))}, not a dummy")

    # centroids
    a, b = (res.halves[n] for n in gates)
    if a.area2 != b.area2:
        res.misses.append(f"gate areas differ: {a.net} {a.area2 * ly.dbu ** 2 / 2:.4f} um2, "
                          f"{b.net} {b.area2 * ly.dbu ** 2 / 2:.4f} um2")
    tol = Fraction(round(res.grid / ly.dbu))
    for axis, name in ((0, "dx"), (1, "dy")):
        offset = a.centroid()[axis] - b.centroid()[axis]
        if abs(offset) > tol:
            res.misses.append(f"centroid offset {name} = {float(offset) * ly.dbu:+.4f} um exceeds "
                              f"{res.grid} um")

    _check_ring(res, ly, top, k, nets, pair_diff)
    return res


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------
def report(res: Result) -> str:
    dbu = res.dbu
    kind = {"p": "pfet", "n": "nfet"}[res.polarity]
    nets = " and ".join(res.halves)
    lines = [f"{res.cell} ({res.gds}): {kind} input pair, gates {nets}",
             f"  {'half':<6}{'fingers':>8}{'gate_um2':>12}{'centroid_x_um':>16}{'centroid_y_um':>16}"]
    for h in res.halves.values():
        cx, cy = (float(v) * dbu for v in h.centroid())
        lines.append(f"  {h.net:<6}{h.fingers:>8}{h.area2 * dbu ** 2 / 2:>12.4f}{cx:>16.4f}{cy:>16.4f}")
    a, b = res.halves.values()
    dx, dy = (float(p - q) * dbu for p, q in zip(a.centroid(), b.centroid()))
    lines.append(f"  centroid offset  dx = {dx:+.4f} um  dy = {dy:+.4f} um  (tolerance {res.grid} um)")
    for n, row in enumerate(res.rows, 1):
        dummies = sum(net not in res.halves for net in row.nets)
        lines.append(f"  row {n:<3}{_box_um(row.box, dbu)}  {len(row.nets)} fingers, {dummies} dummies, "
                     f"ends {row.nets[0]}, {row.nets[-1]}")
    ring = f"  ring   {res.ring}"
    if res.ring_box is not None:
        ring += f", box {_box_um(res.ring_box, dbu)}"
    lines.append(ring)
    if res.gap is not None:
        lines.append(f"  gap    {_box_um(res.gap, dbu)}")
    for miss in res.misses:
        lines.append(f"  miss: {miss}")
    count = len(res.misses)
    lines.append("layout check: " + ("PASS" if res.passed else f"FAIL ({count} miss{'es' * (count > 1)})"))
    return "\n".join(lines)
