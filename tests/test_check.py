# =============================================================================
# test_check.py  layout check of the input pair
# =============================================================================
from fractions import Fraction

import gdstk
import klayout.db as db
import pytest

from liagm import cells, cli, kit
from liagm.layout import check, pair
from liagm.layout.check import CheckError, check_pair
from liagm.layout.tap import tap_width

K = kit.get()
L_GATE = 0.35
W_ROW = 2.0
PITCH = 1.0
ROW_PITCH = 8.0


# -----------------------------------------------------------------------------
# Toy pair
# -----------------------------------------------------------------------------
def _rect(cell, layer, x0, y0, x1, y1):
    lay, dt = K.layer(layer)
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=lay, datatype=dt))


def _contact(cell, net, x, y, label=True):
    # poly pad to met1, labelled on met1
    _rect(cell, "licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    _rect(cell, "li", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    _rect(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    _rect(cell, "met1", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    if label:
        lay, dt = K.layer("met1_label")
        cell.add(gdstk.Label(net, (x, y), layer=lay, texttype=dt))


def _toy_row(cell, order, y_row, shift, lift, labels, implant, w_row=W_ROW):
    n = len(order)
    xs = [0.5 + i * PITCH + shift.get(i, 0.0) for i in range(n)]
    length = xs[-1] + 0.5 + L_GATE

    # diffusion: gaps between gates at y 0..W, each gate's column lifted
    edges = [0.0]
    for x in xs:
        edges += [x, x + L_GATE]
    edges.append(length)
    for k in range(0, len(edges) - 1, 2):
        _rect(cell, "diff", edges[k], y_row, edges[k + 1], y_row + w_row)
    for i, x in enumerate(xs):
        dy = y_row + lift.get(i, 0.0)
        _rect(cell, "diff", x, dy, x + L_GATE, w_row + dy)
    _rect(cell, implant, -0.2, y_row - 0.2, length + 0.2, y_row + w_row + 0.2)

    # gates and their bars
    bars = {"A": [], "B": []}
    for i, (u, x) in enumerate(zip(order, xs)):
        dy = y_row + lift.get(i, 0.0)
        if u == "A":
            _rect(cell, "poly", x, -0.15 + dy, x + L_GATE, y_row + w_row + 1.2)
        elif u == "B":
            _rect(cell, "poly", x, y_row - 1.2, x + L_GATE, w_row + 0.15 + dy)
        else:
            _rect(cell, "poly", x, -0.15 + dy, x + L_GATE, w_row + 0.15 + dy)
        if u in bars:
            bars[u].append(x)
    for u, y, net in (("A", y_row + w_row + 1.0, labels[0]), ("B", y_row - 1.0, labels[1])):
        if bars[u]:
            _rect(cell, "poly", min(bars[u]), y - 0.2, max(bars[u]) + L_GATE, y + 0.2)
            _contact(cell, net, min(bars[u]) + L_GATE / 2, y, label=net is not None)
    return length


def toy_pair(path, order="DABBAABBAD", shift=None, lift=None, ring="n", gap=0.0,
             corner=False, contacts=True, labels=("INP", "INN"), implant="psdm", rows=None,
             w_row=W_ROW):
    """Rows of fingers at PITCH, ROW_PITCH apart: A on INP (bar above), B on
    INN (bar below), D a floating dummy. shift and lift move finger i of the
    first row by (dx, dy) um."""
    shift, lift = shift or {}, lift or {}
    cell = gdstk.Cell("toy")
    length = 0.0
    for r, row_order in enumerate(rows or [order]):
        y_row = r * ROW_PITCH
        moved = (shift, lift) if r == 0 else ({}, {})
        length = max(length, _toy_row(cell, row_order, y_row, *moved, labels, implant, w_row))
    top_y = (len(rows or [order]) - 1) * ROW_PITCH + w_row - W_ROW

    # guard ring with an optional gap in its top strip
    if ring:
        x0, y0, x1, y1 = -1.0, -2.5, length + 1.0, top_y + 4.5
        w = 0.41
        strips = [(x0 - w, y0 - w, x1 + w, y0), (x0 - w, y0, x0, y1), (x1, y0, x1 + w, y1)]
        if gap:
            mid = (x0 + x1) / 2
            strips += [(x0 - w, y1, mid, y1 + w), (mid + gap, y1, x1 + w, y1 + w)]
        elif corner:
            # the top strip stops where the right strip begins: they meet at one point
            strips[2] = (x1, y0 - w, x1 + w, y1)
            strips.append((x0 - w, y1, x1, y1 + w))
        else:
            strips.append((x0 - w, y1, x1 + w, y1 + w))
        for s in strips:
            _rect(cell, "tap", *s)
        if contacts:
            x = (x0 + x1) / 2
            _rect(cell, "licon", x - 0.085, y0 - w / 2 - 0.085, x + 0.085, y0 - w / 2 + 0.085)
        imp = {"n": "nsdm", "p": "psdm"}[ring]
        _rect(cell, imp, x0 - w - 0.13, y1 - 0.13, x1 + w + 0.13, y1 + w + 0.13)
        _rect(cell, imp, x0 - w - 0.13, y0 - w - 0.13, x1 + w + 0.13, y0 + 0.13)
        _rect(cell, imp, x0 - w - 0.13, y0, x0 + 0.13, y1)
        _rect(cell, imp, x1 - 0.13, y0, x1 + w + 0.13, y1)
        _rect(cell, "nwell", x0 - w - 0.2, y0 - w - 0.2, x1 + w + 0.2, y1 + w + 0.2)

    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell)
    lib.write_gds(path)
    return path


# -----------------------------------------------------------------------------
# Clean pairs
# -----------------------------------------------------------------------------
def test_clean_ra_pair_passes_with_the_hand_figures(tmp_path):
    gds = tmp_path / "ra_pair.gds"
    cells.layout("ra_pair", cells.sizes("ra_pair")).write_gds(gds)
    res = check_pair(gds, "ra_pair")
    assert res.passed, check.report(res)
    p = cells.sizes("ra_pair")
    assert len(res.rows) == 4
    first, last = res.rows[0].box, res.rows[-1].box
    for half in res.halves.values():
        assert half.fingers == p["fingers_per_side"]
        # hand figure: fingers x W x L
        assert half.area2 * res.dbu ** 2 / 2 == pytest.approx(p["fingers_per_side"] * p["finger_w"] * p["l"])
        # hand figure: the centre of the array of equal rows, in x and in y
        assert float(half.centroid()[0]) == pytest.approx((first.left + first.right) / 2)
        assert float(half.centroid()[1]) == pytest.approx((first.bottom + last.top) / 2)
    for row in res.rows:
        assert row.nets[0] == row.nets[-1] == "TAIL"
    # dummy units at both ends of the outer rows
    assert [sum(n == "TAIL" for n in row.nets) for row in res.rows] == [6, 2, 2, 6]
    assert res.ring.startswith("n+ tap, closed")
    assert res.ring.endswith("net TAIL")


def test_pair_of_294_fingers_passes(tmp_path):
    gds = tmp_path / "ra_pair.gds"
    cells.layout("ra_pair", dict(cells.sizes("ra_pair"), fingers_per_side=294)).write_gds(gds)
    res = check_pair(gds, "ra_pair")
    assert res.passed, check.report(res)
    assert [h.fingers for h in res.halves.values()] == [294, 294]
    assert len(res.rows) == 12
    assert all(row.nets[0] == row.nets[-1] == "TAIL" for row in res.rows)
    assert [sum(n == "TAIL" for n in row.nets) for row in res.rows] == [6, 6] + [2] * 9 + [6]
    assert res.ring.endswith("net TAIL")


def test_clean_toy_pair_passes(tmp_path):
    res = check_pair(toy_pair(tmp_path / "t.gds"), "toy")
    assert res.passed, check.report(res)


# -----------------------------------------------------------------------------
# Centroid
# -----------------------------------------------------------------------------
# One A finger of four moved by 4 d moves the A centroid by d.
@pytest.mark.parametrize("offset,passes", [(0.005, True), (-0.005, True), (0.006, False),
                                           (-0.006, False), (0.010, False), (-0.010, False)])
def test_centroid_offset_at_the_tolerance_passes_and_past_it_fails(tmp_path, offset, passes):
    res = check_pair(toy_pair(tmp_path / "t.gds", shift={1: 4 * offset}), "toy")
    dx = res.halves["INP"].centroid()[0] - res.halves["INN"].centroid()[0]
    assert dx * Fraction(res.dbu) == pytest.approx(offset, abs=1e-9)
    assert res.passed is passes, check.report(res)
    if not passes:
        assert any("centroid offset dx" in m for m in res.misses)


@pytest.mark.parametrize("offset,passes", [(0.005, True), (-0.005, True), (0.006, False), (-0.006, False)])
def test_centroid_offset_in_y_at_the_tolerance_passes_and_past_it_fails(tmp_path, offset, passes):
    res = check_pair(toy_pair(tmp_path / "t.gds", lift={1: 4 * offset}), "toy")
    dy = res.halves["INP"].centroid()[1] - res.halves["INN"].centroid()[1]
    assert dy * Fraction(res.dbu) == pytest.approx(offset, abs=1e-9)
    assert res.passed is passes, check.report(res)
    if not passes:
        assert any("centroid offset dy" in m for m in res.misses)


@pytest.mark.parametrize("finger,offset", [(1, 0.010), (3, 0.010), (1, -0.010)])
def test_centroid_offset_in_y_fails_for_either_half(tmp_path, finger, offset):
    res = check_pair(toy_pair(tmp_path / "t.gds", lift={finger: 4 * offset}), "toy")
    assert any("centroid offset dy" in m for m in res.misses), check.report(res)


@pytest.mark.parametrize("rows", [["DABBAD", "DBAABD"], ["DAABBD", "DBBAAD"], ["DABBAD", "DABBAD"]])
def test_two_row_arrays_with_a_common_centroid_pass(tmp_path, rows):
    res = check_pair(toy_pair(tmp_path / "t.gds", rows=rows), "toy")
    assert res.passed, check.report(res)
    assert len(res.rows) == 2


@pytest.mark.parametrize("rows,miss", [(["DAABBD", "DAABBD"], "centroid offset dx"),
                                       (["DBBAAD", "DBBAAD"], "centroid offset dx"),
                                       (["DAAAAD", "DBBBBD"], "centroid offset dy"),
                                       (["DBBBBD", "DAAAAD"], "centroid offset dy"),
                                       (["DABBAD", "DBAAB"], "not a dummy")])
def test_two_row_arrays_without_one_fail(tmp_path, rows, miss):
    res = check_pair(toy_pair(tmp_path / "t.gds", rows=rows), "toy")
    assert any(miss in m for m in res.misses), check.report(res)


# Rows of unequal halves, balanced in y only by their order: + - - + passes,
# + - + - and its mirror do not.
@pytest.mark.parametrize("rows,passes", [(["DAABD", "DBBAD", "DBBAD", "DAABD"], True),
                                         (["DAABD", "DBBAD", "DAABD", "DBBAD"], False),
                                         (["DBBAD", "DAABD", "DBBAD", "DAABD"], False)])
def test_four_row_arrays_cross_coupled_in_y(tmp_path, rows, passes):
    res = check_pair(toy_pair(tmp_path / "t.gds", rows=rows), "toy")
    assert res.passed is passes, check.report(res)
    if not passes:
        assert [m for m in res.misses if "centroid" in m] == [m for m in res.misses if "offset dy" in m] != []


# A finger lifted by 0.15 um must not be taken for the row's last.
@pytest.mark.parametrize("rows,lift,end", [(["DABD", "DBAD"], 0.0, None), (["DABD", "DBAD"], 0.15, None),
                                           (["DABA", "DBAD"], 0.0, "last"), (["DABD", "BBAD"], 0.0, "first")])
def test_rows_taller_than_long_are_read_along_their_gates(tmp_path, rows, lift, end):
    res = check_pair(toy_pair(tmp_path / "t.gds", rows=rows, w_row=5.0, lift={1: lift}), "toy")
    assert res.rows[0].box.height() > res.rows[0].box.width()
    ends = [m for m in res.misses if "not a dummy" in m]
    if end is None:
        assert ends == [], check.report(res)
        assert res.passed is (lift == 0.0)
    else:
        assert len(ends) == 1 and f"the {end} finger" in ends[0], check.report(res)


@pytest.mark.parametrize("order", ["DABBAABBAAD", "DABBAABBABD"])
def test_heavier_half_fails_on_either_side(tmp_path, order):
    res = check_pair(toy_pair(tmp_path / "t.gds", order=order), "toy")
    assert any("gate areas differ" in m for m in res.misses), check.report(res)


@pytest.mark.parametrize("order", ["ABBAABBAD", "DABBAABBA"])
def test_row_without_a_dummy_at_either_end_fails(tmp_path, order):
    res = check_pair(toy_pair(tmp_path / "t.gds", order=order), "toy")
    assert any("not a dummy" in m for m in res.misses), check.report(res)


# -----------------------------------------------------------------------------
# Ring
# -----------------------------------------------------------------------------
def test_ring_with_a_one_grid_gap_fails_and_shows_the_gap(tmp_path):
    res = check_pair(toy_pair(tmp_path / "t.gds", gap=0.005), "toy")
    assert any("no closed n+ tap ring" in m for m in res.misses), check.report(res)
    assert res.gap is not None and res.gap.width() * res.dbu == pytest.approx(0.005)


def test_ring_closed_only_at_a_corner_point_fails(tmp_path):
    res = check_pair(toy_pair(tmp_path / "t.gds", corner=True), "toy")
    assert any("no closed n+ tap ring" in m for m in res.misses), check.report(res)


def test_ring_without_a_contact_fails(tmp_path):
    res = check_pair(toy_pair(tmp_path / "t.gds", contacts=False), "toy")
    assert res.misses == ["the n+ tap ring has no contact"], check.report(res)


def test_ring_of_the_wrong_tap_type_fails(tmp_path):
    res = check_pair(toy_pair(tmp_path / "t.gds", ring="p"), "toy")
    assert any("is not n+ tap" in m for m in res.misses), check.report(res)


def test_no_ring_fails(tmp_path):
    res = check_pair(toy_pair(tmp_path / "t.gds", ring=None), "toy")
    assert any("no ring found" in m for m in res.misses), check.report(res)


def test_nfet_pair_wants_a_p_ring(tmp_path):
    res = check_pair(toy_pair(tmp_path / "t.gds", implant="nsdm", ring="n"), "toy")
    assert res.polarity == "n"
    assert any("no closed p+ tap ring" in m for m in res.misses), check.report(res)


# -----------------------------------------------------------------------------
# The planted faults, drawn by the generator
# -----------------------------------------------------------------------------
def test_ra_pair_without_its_ring_fails(tmp_path, monkeypatch):
    def outline(c, kind, inner):
        w = tap_width(c)
        return (inner[0] - w, inner[1] - w, inner[2] + w, inner[3] + w)

    monkeypatch.setattr(pair, "guard_ring", outline)
    gds = tmp_path / "ra_pair.gds"
    cells.layout("ra_pair", cells.sizes("ra_pair")).write_gds(gds)
    res = check_pair(gds, "ra_pair")
    assert res.misses == ["no closed n+ tap ring encloses the pair: no ring found"], check.report(res)


def test_ra_pair_with_two_units_exchanged_fails_in_x(tmp_path, monkeypatch):
    clean = pair.row_orders

    def exchanged(fingers, count):
        orders = clean(fingers, count)
        bottom = list(orders[0])
        i, j = bottom.index("A"), bottom.index("B")
        bottom[i], bottom[j] = bottom[j], bottom[i]
        return ["".join(bottom)] + orders[1:]

    monkeypatch.setattr(pair, "row_orders", exchanged)
    gds = tmp_path / "ra_pair.gds"
    cells.layout("ra_pair", cells.sizes("ra_pair")).write_gds(gds)
    res = check_pair(gds, "ra_pair")
    # hand figure: an A unit moves one 1.26 um slot right and a B unit one
    # left, so each centroid moves 2 x 1.26 / 24 um and they part by 0.21 um
    assert res.misses == ["centroid offset dx = +0.2100 um exceeds 0.005 um"], check.report(res)


# -----------------------------------------------------------------------------
# What it can't read
# -----------------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    with pytest.raises(CheckError, match="no such GDS file"):
        check_pair(tmp_path / "none.gds", "toy")


@pytest.mark.parametrize("cut", [0, 7, 1500])
def test_garbled_or_truncated_file_fails(tmp_path, cut):
    whole = toy_pair(tmp_path / "t.gds").read_bytes()
    bad = tmp_path / "bad.gds"
    bad.write_bytes(whole[:cut] if cut else b"not a stream file\n")
    with pytest.raises(CheckError, match="not a readable GDS"):
        check_pair(bad, "toy")


def test_missing_cell_fails(tmp_path):
    with pytest.raises(CheckError, match="no cell 'ra_pair'"):
        check_pair(toy_pair(tmp_path / "t.gds"), "ra_pair")


@pytest.mark.parametrize("labels,net", [((None, "INN"), "INP"), (("INP", None), "INN")])
def test_missing_label_fails(tmp_path, labels, net):
    with pytest.raises(CheckError, match=f"no gate on net {net}"):
        check_pair(toy_pair(tmp_path / "t.gds", labels=labels), "toy")


def test_cli_exit_codes(tmp_path, capsys):
    good = toy_pair(tmp_path / "good.gds")
    bad = toy_pair(tmp_path / "bad.gds", ring=None)
    assert cli.main(["check-layout", str(good), "toy"]) == 0
    assert "layout check: PASS" in capsys.readouterr().out
    assert cli.main(["check-layout", str(bad), "toy"]) == 1
    assert "layout check: FAIL (1 miss)" in capsys.readouterr().out
    assert cli.main(["check-layout", str(tmp_path / "none.gds"), "toy"]) == 1
    assert "error" in capsys.readouterr().err


# -----------------------------------------------------------------------------
# Moments
# -----------------------------------------------------------------------------
def test_moments_of_an_l_shape_and_a_ring_match_the_hand_figures():
    # L of a 4x1 bar and a 1x3 leg: area 7, centroid ((4*2 + 3*0.5)/7, (4*0.5 + 3*2.5)/7)
    ell = db.Polygon([db.Point(0, 0), db.Point(4, 0), db.Point(4, 1), db.Point(1, 1),
                      db.Point(1, 4), db.Point(0, 4)])
    a2, mx, my = check._moments(ell)
    assert a2 == 14
    assert Fraction(mx, 3 * a2) == Fraction(19, 14)
    assert Fraction(my, 3 * a2) == Fraction(19, 14)
    # 6x6 square less a 2x2 hole at its lower left corner region (1..3): area 32
    sq = db.Polygon(db.Box(0, 0, 6, 6))
    sq.insert_hole(db.Box(1, 1, 3, 3))
    a2, mx, my = check._moments(sq)
    assert a2 == 64
    assert Fraction(mx, 3 * a2) == Fraction(36 * 3 - 4 * 2, 32)
