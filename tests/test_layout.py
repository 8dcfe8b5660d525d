# =============================================================================
# test_layout.py  layout primitives and the two cells
# =============================================================================
import re

import gdstk
import pytest

from liagm import cells, kit
from liagm.kit import KitError
from liagm.layout import mirror, pair
from liagm.layout.draw import Canvas
from liagm.layout.mos import Finger, mos_row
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
    c = Canvas("t", kit.get())
    with pytest.raises(ValueError, match="do not draw this device yet"):
        mos_row(c, "nfet_03v3_nvt", 1.0, 0.5, [Finger("G")], ["S", "D"])


# -----------------------------------------------------------------------------
# Cells
# -----------------------------------------------------------------------------
def test_centroid_order_needs_an_even_unit_count():
    assert pair.centroid_order(4) == "ABBAABBA"
    for bad in (1, 3):
        with pytest.raises(ValueError, match="even number of units"):
            pair.centroid_order(bad)


def test_pair_halves_share_a_centroid_in_the_generator():
    c = Canvas("ra_pair", kit.get())
    row = pair.draw(c, **cells.sizes("ra_pair"))["row"]
    xs = {"INP": [], "INN": []}
    for f, x in zip(row.fingers, row.gate_x):
        if not f.dummy:
            xs[f.gate].append(x)
    assert len(xs["INP"]) == len(xs["INN"]) == 8
    assert sum(xs["INP"]) / 8 == pytest.approx(sum(xs["INN"]) / 8, abs=1e-9)
    assert row.fingers[0].dummy and row.fingers[-1].dummy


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
