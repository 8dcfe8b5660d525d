# =============================================================================
# test_layout.py  layout primitives and the two cells
# =============================================================================
import dataclasses
import re

import gdstk
import pytest

from liagm import cells, kit
from liagm.kit import KitError
from liagm.layout import mirror, pair
from liagm.layout.draw import Canvas
from liagm.layout.mos import Finger, mos_row, strip_geometry
from liagm.layout.route import hwire, vwire
from liagm.layout.tap import guard_ring, tap_strip


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------
def _area(cell, a, b):
    k = kit.get()
    la, lb = k.layer(a), k.layer(b)
    pa = [p for p in cell.polygons if (p.layer, p.datatype) == la]
    pb = [p for p in cell.polygons if (p.layer, p.datatype) == lb]
    return sum(p.area() for p in gdstk.boolean(pa, pb, "and"))


# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("device,w,l,nf", [
    ("nfet_01v8_lvt", 2.0, 0.5,  4),
    ("pfet_01v8_lvt", 1.0, 0.35, 3),
    ("nfet_01v8_lvt", 4.0, 0.15, 2),
])
def test_gate_area_equals_w_times_l(device, w, l, nf):
    c = Canvas("t", kit.get())
    mos_row(c, device, w, l, [Finger("G")] * nf, ["S", "D"] * (nf // 2) + ["S"] * (1 + nf % 2))
    assert _area(c.cell, "poly", "diff") == pytest.approx(nf * w * l, rel=1e-9)


def test_width_below_minimum_unknown_device_and_nokit_fail_in_layout():
    p = cells.sizes("ra_mirror")
    with pytest.raises(KitError, match="below its minimum"):
        cells.layout("ra_mirror", dict(p, finger_w=0.4))
    with pytest.raises(KitError, match="unknown device 'nfet_nosuch'"):
        cells.layout("ra_mirror", dict(p, device="nfet_nosuch"))
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        cells.layout("ra_mirror", p, kit="nokit")


def test_device_not_drawn_yet_is_refused():
    k = kit.get()
    hidden = dataclasses.replace(k.device("nfet_03v3_nvt"), drawn=False)
    c = Canvas("t", dataclasses.replace(k, devices=dict(k.devices, nfet_03v3_nvt=hidden)))
    with pytest.raises(ValueError, match="do not draw this device yet"):
        mos_row(c, "nfet_03v3_nvt", 1.0, 0.5, [Finger("G")], ["S", "D"])


# -----------------------------------------------------------------------------
# Cells
# -----------------------------------------------------------------------------
def test_interdigitation_is_symmetric_or_refused():
    assert mirror.interdigitate(1, 4) == "OOROO"
    assert mirror.interdigitate(2, 4) == "OROORO"
    with pytest.raises(ValueError, match="no symmetric interdigitation"):
        mirror.interdigitate(1, 3)


@pytest.mark.parametrize("cell", ["ra_pair", "ra_mirror"])
def test_every_subcircuit_port_is_labelled_on_metal(cell):
    p = cells.sizes(cell)
    ports = re.search(rf"^\.subckt {cell} (.*)$", cells.render(cell, p), re.M).group(1).split()
    lib = cells.layout(cell, p)
    k = kit.get()
    metal_labels = {k.layer(f"{m}_label") for m in ("met1", "met2", "met3", "met4")}
    texts = {l.text for l in lib.cells[0].labels if (l.layer, l.texttype) in metal_labels}
    assert texts == set(ports)


@pytest.mark.parametrize("cell", ["ra_pair", "ra_mirror"])
def test_template_writes_m_with_an_equal_mult(cell):
    text = cells.render(cell, cells.sizes(cell))
    devices = [l for l in text.splitlines() if l.startswith("X")]
    assert devices
    for line in devices:
        m = re.search(r"\sm=(\d+)", line)
        mult = re.search(r"\smult=(\d+)", line)
        assert m and mult and m.group(1) == mult.group(1), line


def test_cells_refuse_the_other_polarity():
    with pytest.raises(ValueError, match="not a pfet"):
        cells.layout("ra_pair", dict(cells.sizes("ra_pair"), device="nfet_01v8_lvt"))
    with pytest.raises(ValueError, match="not an nfet"):
        cells.layout("ra_mirror", dict(cells.sizes("ra_mirror"), device="pfet_01v8_lvt"))


# -----------------------------------------------------------------------------
# Input pair
# -----------------------------------------------------------------------------
def _halves(orders):
    """Units and x, y moments of each half about the array's centre, in
    half-slots and half-rows, so every figure is an integer."""
    count, slots = len(orders), len(orders[0])
    out = {u: [0, 0, 0] for u in "AB"}
    for r, order in enumerate(orders):
        assert len(order) == slots
        for j, u in enumerate(order):
            if u != pair.DUMMY:
                out[u][0] += 1
                out[u][1] += 2 * j - (slots - 1)
                out[u][2] += 2 * r - (count - 1)
    return out


def _drawn_pair(fingers):
    c = Canvas("ra_pair", kit.get())
    return c, pair.draw(c, **dict(cells.sizes("ra_pair"), fingers_per_side=fingers))


@pytest.mark.parametrize("fingers", [0, 2, 3, 7, 25, -4])
def test_pair_refuses_odd_zero_or_too_few_fingers(fingers):
    with pytest.raises(ValueError, match="fingers per side must be an even number of at least 4"):
        pair.row_orders(fingers, 4)
    with pytest.raises(ValueError, match="fingers per side must be an even number of at least 4"):
        cells.layout("ra_pair", dict(cells.sizes("ra_pair"), fingers_per_side=fingers))


@pytest.mark.parametrize("count", [0, 2, 6, 10])
def test_pair_row_count_off_a_multiple_of_four_is_refused(count):
    with pytest.raises(ValueError, match="must be a multiple of 4"):
        pair.row_orders(24, count)


def test_pair_halves_balance_in_x_and_y_at_every_even_size():
    k = kit.get()
    for fingers in range(4, 302, 2):
        counts = {pair.row_count(k, 2.0, 0.35, fingers)} | {4, 8, 12}
        for count in counts:
            try:
                orders = pair.row_orders(fingers, count)
            except ValueError as e:
                assert "do not fill" in str(e) and count > fingers // 2
                continue
            a, b = _halves(orders).values()
            assert a == b and a[0] == fingers // 2, (fingers, count, orders)
            assert all(o == o[::-1] for o in orders)


def test_pair_rows_feed_the_junctions_finger_by_finger():
    for owners, nets in pair.rows(24, 4):
        assert len(nets) == len(owners) + 1
        assert owners[0] is None and owners[-1] is None
    owners = [o for row, _ in pair.rows(24, 4) for o in row]
    assert owners.count("M1P") == owners.count("M1N") == 24


def test_pair_of_24_fingers_in_the_generator():
    c, res = _drawn_pair(24)
    assert res["orders"] == ["DABABAD", "ABBABBA", "ABBABBA", "DABABAD"]
    assert res["tap_rows"] == []

    # gate centroids from the drawn rows, every gate W x L
    k = kit.get()
    sd_w, pitch = strip_geometry(k, 0.35)
    sums = {u: [0, 0.0, 0.0] for u in "AB"}
    for order, y in zip(res["orders"], res["row_y"]):
        for j, u in enumerate(order):
            if u != pair.DUMMY:
                for position in (2 * j + 1, 2 * j + 2):
                    sums[u][0] += 1
                    sums[u][1] += sd_w + 0.35 / 2 + position * pitch
                    sums[u][2] += y + 1.0
    (na, xa, ya), (nb, xb, yb) = sums.values()
    assert na == nb == 24
    assert xa / na == pytest.approx(xb / nb, abs=1e-9)
    assert ya / na == pytest.approx(yb / nb, abs=1e-9)


def test_pair_of_294_fingers():
    c, res = _drawn_pair(294)
    orders = res["orders"]
    # 147 units per side in 12 rows of 25 slots; the 300 slots leave 6 for dummies
    assert len(orders) == 12 and {len(o) for o in orders} == {25}
    # dummy units at both ends of the rows taken from the outside in
    assert [r for r, o in enumerate(orders) if pair.DUMMY in o] == [0, 1, 11]
    assert all(o.count(pair.DUMMY) == 2 and o[0] == o[-1] == pair.DUMMY for o in orders if pair.DUMMY in o)
    a, b = _halves(orders).values()
    assert a == b and a[0] == 147

    # aspect ratio of the whole block, ring and n-well included
    x0, y0, x1, y1 = res["box"]
    assert 2 / 3 <= (x1 - x0) / (y1 - y0) <= 3 / 2

    # lu.3: one tap strip, between the two groups of six rows
    assert len(res["tap_rows"]) == 1
    assert res["row_y"][5] < res["tap_rows"][0] < res["row_y"][6]
    assert res["tap_distance"] <= kit.get().rule("lu.3")


@pytest.mark.parametrize("fingers", [24, 294])
def test_pair_keeps_the_block_contract(fingers):
    c, res = _drawn_pair(fingers)
    k = kit.get()
    x0, y0, x1, y1 = res["box"]
    boxes = [p.bounding_box() for p in c.cell.polygons]
    assert min(b[0][0] for b in boxes) == pytest.approx(x0)
    assert min(b[0][1] for b in boxes) == pytest.approx(y0)
    assert max(b[1][0] for b in boxes) == pytest.approx(x1)
    assert max(b[1][1] for b in boxes) == pytest.approx(y1)
    nwell = [p.bounding_box() for p in c.cell.polygons if (p.layer, p.datatype) == k.layer("nwell")]
    assert nwell == [((x0, y0), (x1, y1))]

    # every port a met2 wire from the left edge; nothing else on met2 near it
    met2 = [p.bounding_box() for p in c.cell.polygons if (p.layer, p.datatype) == k.layer("met2")]
    near = [b for b in met2 if b[0][0] < x0 + k.rule("m2.2") - 1e-9]
    assert len(near) == len(res["ports"])
    for port in res["ports"]:
        wire = [b for b in near if b[0][1] == pytest.approx(port.y - port.width / 2)
                and b[1][1] == pytest.approx(port.y + port.width / 2)]
        assert len(wire) == 1 and wire[0][0][0] == pytest.approx(x0), port
        assert wire[0][1][0] > x0 + 5
    assert {p.net for p in res["ports"]} == set(pair.PORTS)
    rows = len(res["orders"])
    assert sorted(p.net for p in res["ports"]).count("TAIL") == rows

    # nothing on met3 or above
    high = {k.layer(name) for name in ("via2", "met3", "via3", "met4", "capm")}
    assert not [p for p in c.cell.polygons if (p.layer, p.datatype) in high]
    assert res["well"] == "TAIL"


# -----------------------------------------------------------------------------
# Wires and taps
# -----------------------------------------------------------------------------
def test_wire_just_below_the_minimum_width_fails_and_at_it_passes():
    c = Canvas("t", kit.get())
    with pytest.raises(ValueError, match="below the minimum width"):
        hwire(c, "met2", 0, 1, 0, 0.135)
    with pytest.raises(ValueError, match="below the minimum width"):
        vwire(c, "met3", 0, 0, 1, 0.295)
    assert hwire(c, "met2", 0, 1, 0, 0.14) == (0.0, -0.07, 1.0, 0.07)


def test_tap_kind_must_be_n_or_p():
    with pytest.raises(ValueError, match="tap kind must be 'n' or 'p'"):
        tap_strip(Canvas("t", kit.get()), "x", (0, 0, 1, 0.41))


def test_guard_ring_is_closed_in_the_generator():
    c = Canvas("t", kit.get())
    outer = guard_ring(c, "p", (0, 0, 3, 2))
    k = kit.get()
    taps = [p for p in c.cell.polygons if (p.layer, p.datatype) == k.layer("tap")]
    merged = gdstk.boolean(taps, [], "or")
    hole = gdstk.rectangle((0, 0), (3, 2))

    # A gap anywhere in the ring would leave the merged tap short of the
    # outer box less the 3 x 2 inner one.
    area = (outer[2] - outer[0]) * (outer[3] - outer[1]) - 6
    assert sum(p.area() for p in merged) == pytest.approx(area)
    assert not gdstk.boolean(merged, [hole], "and")
