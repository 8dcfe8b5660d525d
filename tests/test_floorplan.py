# =============================================================================
# test_floorplan.py  shared rows, device blocks and the ra_cl floorplan
# =============================================================================
import json
import re
from pathlib import Path

import pytest
import test_junctions

from liagm import kit, pex
from liagm.layout import floorplan
from liagm.layout.block import (Group, Member, _spread_tracks, device_block, junction_totals,
                                plan_rows, row_strips, spread)
from liagm.layout.draw import Canvas
from liagm.layout.mos import strip_geometry
from liagm.layout.route import track_width
from liagm.sizing import netlist
from liagm.sizing.circuit import PINS

ROOT      = Path(__file__).resolve().parent.parent
SIZING    = ROOT / "build/ra_cl/sizing.json"
RENDERED  = ROOT / "build/ra_cl/ra_cl.spice"
GDS       = ROOT / "build/ra_cl.gds"
EXTRACTED = ROOT / "build/extracted/ra_cl.spice"

# GDS layers of sky130A, written out here rather than read from the kit's map
DIFF      = (65, 20)
TAP       = (65, 44)
NWELL     = (64, 20)
MET2      = (69, 20)
# licon, li, mcon, met1, via, met2, via2, met3: each one touches the next
STACK     = [(66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)]
MET3      = (70, 20)
MET3_TEXT = (70, 5)
HIGH      = [(69, 44), (70, 20), (70, 44), (71, 20), (89, 44)]


def member(name, fingers, gate="G", source="S", outer=None, drain=None):
    return Member(name, fingers, drain or f"D{name}", gate, source, outer or source)


def names(rows):
    return ["".join(name if nf == 2 else name.lower() for name, nf in row) for row in rows]


# -----------------------------------------------------------------------------
# spread()
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("fingers,rows", [
    ((8, 8),          2),
    ((12, 4),         2),
    ((4, 12),         2),
    ((5, 3),          2),
    ((3, 5),          3),
    ((22, 21, 22, 7), 2),
    ((9,),            3),
    ((1,),            1),
])
def test_spread_deals_every_finger_and_evens_the_rows(fingers, rows):
    members = [member(chr(65 + k), n) for k, n in enumerate(fingers)]
    got = spread(members, rows)
    for m in members:
        assert sum(nf for row in got for name, nf in row if name == m.name) == m.fingers, m.name

        # two-finger units per row within one of each other
        units = [sum(1 for name, nf in row if name == m.name and nf == 2) for row in got]
        assert max(units) - min(units) <= 1, (m.name, units)

        # an odd finger alone, at the end of its row
        singles = [(r, k) for r, row in enumerate(got) for k, (name, nf) in enumerate(row)
                   if name == m.name and nf == 1]
        assert len(singles) == m.fingers % 2
        for r, k in singles:
            assert k == len(got[r]) - 1
    assert all(sum(1 for _, nf in row if nf == 1) <= 1 for row in got)


def test_more_odd_members_than_rows_is_an_error():
    odd = [member("A", 5), member("B", 3), member("C", 1)]
    with pytest.raises(ValueError, match="3 members with an odd finger count need as many rows, not 2"):
        spread(odd, 2)
    assert len(spread(odd, 3)) == 3


def test_matched_pair_is_abba_and_turns_every_other_row():
    got = spread([member("A", 16), member("B", 16)], 4)
    assert names(got) == ["ABBA", "BAAB", "ABBA", "BAAB"]


@pytest.mark.parametrize("fingers", [(12, 4), (4, 12)])
def test_unequal_pair_in_both_orders(fingers):
    members = [member("A", fingers[0]), member("B", fingers[1])]
    major, minor = sorted(members, key=lambda m: -m.fingers)
    got = names(spread(members, 2))
    assert len(got) == 2

    # three of the major and one of the minor in each row, the minor inside
    for row in got:
        assert row.count(major.name) == 3 and row.count(minor.name) == 1
        assert row[0] == row[-1] == major.name

    # the flipped row balances the minor about the rows' middle
    at = [row.index(minor.name) for row in got]
    assert sum(at) / len(at) == pytest.approx(1.5)


# -----------------------------------------------------------------------------
# row_strips()
# -----------------------------------------------------------------------------
def test_row_strips_put_dummies_on_the_outer_net_at_both_ends():
    group = Group("nfet_01v8_lvt", 2.0, 0.5, [member("A", 4), member("B", 4)])
    fingers, owners, nets = row_strips(group, [("A", 2), ("B", 2), ("B", 2), ("A", 2)])
    assert len(fingers) == len(owners) == 10
    assert len(nets) == len(fingers) + 1
    assert nets == ["S", "S", "DA", "S", "DB", "S", "DB", "S", "DA", "S", "S"]
    assert owners == [None, "A", "A", "B", "B", "B", "B", "A", "A", None]
    for end in (fingers[0], fingers[-1]):
        assert end.dummy and end.gate == "S"
    assert not any(f.dummy for f in fingers[1:-1])


@pytest.mark.xfail(strict=True, reason="listed miss: a row closed by a one-finger unit ends on that "
                                       "finger's drain strip with no dummy beside it, so the matched "
                                       "halves' end fingers (M2, M4, M6, MPA/MPB, MNA/MNB) see a poly "
                                       "edge that their other fingers do not")
def test_row_closed_by_an_odd_finger_still_ends_in_a_dummy():
    group = Group("nfet_01v8_lvt", 2.0, 0.5, [member("A", 2), member("B", 1)])
    fingers, owners, nets = row_strips(group, [("A", 2), ("B", 1)])
    assert len(nets) == len(fingers) + 1
    assert fingers[0].dummy and fingers[-1].dummy
    assert nets[0] == nets[-1] == "S"


def test_one_finger_unit_inside_a_row_is_an_error():
    group = Group("nfet_01v8_lvt", 2.0, 0.5, [member("A", 1), member("B", 2)])
    with pytest.raises(ValueError, match="A: a one-finger unit must close its row"):
        row_strips(group, [("A", 1), ("B", 2)])


def test_three_gate_nets_in_a_group_is_an_error():
    two = [member("A", 2, gate="G1"), member("B", 2, gate="G2")]
    _, owners, _ = row_strips(Group("nfet_01v8_lvt", 2.0, 0.5, two), [("A", 2), ("B", 2)])
    assert owners.count("A") == owners.count("B") == 2

    three = Group("nfet_01v8_lvt", 2.0, 0.5, two + [member("C", 2, gate="G3")])
    with pytest.raises(ValueError, match="A/B/C: 3 gate nets in one row"):
        row_strips(three, [("A", 2), ("B", 2), ("C", 2)])


def test_two_outer_nets_in_a_group_is_an_error():
    group = Group("nfet_01v8_lvt", 2.0, 0.5, [member("A", 2), member("B", 2, source="T")])
    with pytest.raises(ValueError, match=r"A/B: rows share one outer net, not \['S', 'T'\]"):
        row_strips(group, [("A", 2), ("B", 2)])


# -----------------------------------------------------------------------------
# junction_totals()
# -----------------------------------------------------------------------------
def test_junction_totals_by_hand():
    # One row S S DA S DB S DB S DA S S of strips 0.28 x 2 um, each 0.56 um2
    # and 4.56 um around. Each device has its two drain strips. The seven
    # source strips come to 3.5 each: A has four halves (two beside B, two
    # beside a dummy), B two halves and the whole strip between its units,
    # and the three strips' worth the dummies hold go half to each.
    k = kit.get()
    group = Group("nfet_01v8_lvt", 2.0, 0.5, [member("A", 4), member("B", 4)])
    rows = plan_rows(k, group, 150.0)
    assert names(rows) == ["ABBA"]
    got = junction_totals(k, group, rows)
    for name in ("A", "B"):
        ad, as_, pd, ps, n = got[name]
        assert n == 4
        assert (ad, pd) == pytest.approx((2 * 0.56, 2 * 4.56))
        assert (as_, ps) == pytest.approx((3.5 * 0.56, 3.5 * 4.56))


@pytest.mark.parametrize("members,per_row", [
    ([member("A", 5), member("B", 3)],                                 4),
    ([member("A", 3), member("B", 5)],                                 4),
    ([member("A", 7, gate="G1"), member("B", 2, gate="G2"), member("C", 1, gate="G1")], 6),
    # followers sharing their drain
    ([member("F", 6, drain="VDD", source="FP", outer="VDD"),
      member("R", 3, gate="H", drain="VDD", source="FR", outer="VDD")],  4),
])
def test_junction_totals_per_net_equal_the_drawn_strips(members, per_row):
    k = kit.get()
    group = Group("nfet_01v8_lvt", 2.0, 0.5, members, per_row=per_row)
    rows = plan_rows(k, group, 150.0)
    assert len(rows) > 1
    sd_w, _ = strip_geometry(k, group.l)
    area, perimeter = sd_w * group.finger_w, 2 * (sd_w + group.finger_w)

    drawn = {}
    for units in rows:
        _, _, nets = row_strips(group, units)
        for net in nets:
            drawn[net] = drawn.get(net, 0) + 1

    listed = {}
    for m in members:
        ad, as_, pd, ps, n = junction_totals(k, group, rows)[m.name]
        assert n == m.fingers
        for net, a, p in ((m.drain, ad, pd), (m.source, as_, ps)):
            sums = listed.setdefault(net, [0.0, 0.0])
            sums[0] += a
            sums[1] += p
    assert set(listed) == set(drawn)
    for net, count in drawn.items():
        assert listed[net] == pytest.approx([count * area, count * perimeter], abs=1e-5), net


# -----------------------------------------------------------------------------
# device_block()
# -----------------------------------------------------------------------------
def nfet_groups():
    return [Group("nfet_01v8_lvt", 2.0, 0.5, [member("A", 8), member("B", 8)], per_row=8),
            Group("nfet_01v8_lvt", 1.0, 0.35, [member("C", 5, gate="GC", source="VSS")], per_row=2)]


def pfet_groups():
    return [Group("pfet_01v8_lvt", 2.0, 0.35, [member("P", 6, source="VDD"), member("Q", 6, source="VDD")],
                  per_row=4)]


def shapes(block, layer):
    return [p.bounding_box() for p in block.cell.polygons if (p.layer, p.datatype) == layer]


@pytest.mark.parametrize("case", ["nfet", "pfet"])
def test_device_block_keeps_the_block_contract(case):
    k = kit.get()
    groups, well, ring = (nfet_groups(), None, "VSS") if case == "nfet" else (pfet_groups(), "VDD", "VDD")
    block = device_block(k, f"t_{case}", groups, 150.0, well, ring)
    x0, y0, x1, y1 = block.box
    (bx0, by0), (bx1, by1) = block.cell.bounding_box()
    assert (bx0, by0) == pytest.approx((x0, y0)) and (bx1, by1) == pytest.approx((x1, y1))

    # every port a met2 wire from the left edge, nothing else on met2 near it
    space = k.rule("m2.2")
    near = [b for b in shapes(block, MET2) if b[0][0] < x0 + space - 1e-9]
    assert len(near) == len(block.ports)
    for port in block.ports:
        wire = [b for b in near if b[0][1] == pytest.approx(port.y - port.width / 2)
                and b[1][1] == pytest.approx(port.y + port.width / 2)]
        assert len(wire) == 1 and wire[0][0][0] == pytest.approx(x0), port
    edges = sorted((p.y - p.width / 2, p.y + p.width / 2) for p in block.ports)
    for (_, top), (bottom, _) in zip(edges, edges[1:]):
        assert bottom - top >= space - 1e-9

    # ports of every strip and gate net, and of the ring
    nets = {m.drain for g in groups for m in g.members} | {m.source for g in groups for m in g.members}
    nets |= {m.gate for g in groups for m in g.members} | {ring}
    assert {p.net for p in block.ports} == nets

    # nothing on via2 or above
    assert not [p for p in block.cell.polygons if (p.layer, p.datatype) in HIGH]

    # a tap strip between every two rows, the ring's four strips besides
    rows = sum(len(plan_rows(k, g, 150.0)) for g in groups)
    diffs = sorted((b[0][1], b[1][1]) for b in shapes(block, DIFF))
    taps = shapes(block, TAP)
    assert len(diffs) == rows
    assert len(taps) == 4 + rows - 1
    between = sorted((b[0][1], b[1][1]) for b in taps if diffs[0][1] < b[0][1] and b[1][1] < diffs[-1][0])
    assert len(between) == rows - 1
    for (below, above), tap in zip(zip(diffs, diffs[1:]), between):
        assert below[1] < tap[0] and tap[1] < above[0]

    # the n-well of a pfet block fills its box
    nwell = shapes(block, NWELL)
    if case == "pfet":
        assert nwell == [((x0, y0), (x1, y1))] and block.well == "VDD"
    else:
        assert not nwell and block.well is None


@pytest.mark.parametrize("groups,well,says", [
    (pfet_groups(),                  None,  "t: a pfet block needs its n-well net, an nfet block none"),
    (nfet_groups(),                  "VDD", "t: a pfet block needs its n-well net, an nfet block none"),
    (nfet_groups() + pfet_groups(),  "VDD", "t: nfets and pfets in one block"),
    (pfet_groups() + nfet_groups(),  None,  "t: nfets and pfets in one block"),
])
def test_device_block_refuses_a_wrong_well_or_both_polarities(groups, well, says):
    with pytest.raises(ValueError, match=re.escape(says)):
        device_block(kit.get(), "t", groups, 150.0, well, "VSS")


# -----------------------------------------------------------------------------
# _spread_tracks()
# -----------------------------------------------------------------------------
def tracks(steps: int) -> tuple:
    """Tracks of three nets over a finger `steps` grid steps wider than the
    narrowest that leaves room to spread them."""
    c = Canvas("t", kit.get())
    tw = track_width(c)
    least = c.snap_up(tw + c.r("m2.2"))
    width = 2 * least + tw + steps * c.grid
    got = _spread_tracks(c, ["S", "D", "G"], width)
    return width, tw, least, c.grid, [got[net] for net in ("S", "D", "G")]


@pytest.mark.parametrize("steps", [0, 1, 400])
def test_tracks_spread_over_the_finger_when_there_is_room(steps):
    width, tw, least, grid, ys = tracks(steps)
    assert ys[0] - tw / 2 == pytest.approx(0)
    assert ys[-1] + tw / 2 == pytest.approx(width, abs=grid)
    pitches = [b - a for a, b in zip(ys, ys[1:])]
    assert min(pitches) >= least - 1e-9
    assert max(pitches) - min(pitches) <= grid + 1e-9


def test_tracks_close_up_at_the_minimum_pitch_when_there_is_not():
    width, tw, least, grid, ys = tracks(-1)
    assert [b - a for a, b in zip(ys, ys[1:])] == pytest.approx([least, least])
    assert ys[1] == pytest.approx(width / 2, abs=grid)


def test_one_track_sits_in_the_middle():
    c = Canvas("t", kit.get())
    assert _spread_tracks(c, ["S"], 2.0) == {"S": 1.0}


# -----------------------------------------------------------------------------
# floorplan.groups()
# -----------------------------------------------------------------------------
def sizing() -> dict:
    # make test builds the sizing first, so its absence is a failure
    if not SIZING.is_file():
        pytest.fail(f"{SIZING.relative_to(ROOT)} is missing: make ra_cl writes it")
    return json.loads(SIZING.read_text())


def scratch(folder: Path, record: dict | None = None) -> Path:
    (folder / "sizing.json").write_text(json.dumps(record or sizing()))
    return folder


def shared_group() -> tuple:
    for _, _, _, groups in floorplan.BLOCKS:
        for group in groups if isinstance(groups, tuple) else ():
            if len(group) > 1:
                return group
    pytest.fail("no group of two or more devices in floorplan.BLOCKS")


def test_device_without_a_block_is_an_error_naming_it():
    devices = {d["name"]: d for d in sizing()["devices"]}
    floorplan.groups(devices)
    extra = dict(devices, MXTRA=dict(devices["M0"], name="MXTRA"))
    with pytest.raises(floorplan.FloorplanError, match="devices with no block in the floorplan: MXTRA"):
        floorplan.groups(extra)


@pytest.mark.parametrize("key,value", [("l_um", 0.05), ("finger_w_um", 0.5), ("device", "nfet_03v3_nvt")])
def test_devices_of_different_shape_in_one_group_is_an_error(key, value):
    devices = {d["name"]: d for d in sizing()["devices"]}
    first, second = shared_group()[:2]
    if key == "device" and devices[second]["device"] == value:
        value = "nfet_01v8_lvt"
    changed = value if key == "device" else devices[second][key] + value
    devices[second] = dict(devices[second], **{key: changed})
    with pytest.raises(floorplan.FloorplanError, match=f"{first}/{second}.* share rows but not their device and shape"):
        floorplan.groups(devices)


# -----------------------------------------------------------------------------
# floorplan.layout()
# -----------------------------------------------------------------------------
def test_layout_labels_every_pin_on_met3(tmp_path):
    lib = floorplan.layout(scratch(tmp_path))
    top = lib.top_level()
    assert [c.name for c in top] == ["ra_cl"]
    met3 = [p.bounding_box() for p in top[0].polygons if (p.layer, p.datatype) == MET3]
    labels = {}
    for label in top[0].labels:
        assert (label.layer, label.texttype) == MET3_TEXT, label.text
        labels.setdefault(label.text, []).append(label.origin)
    assert set(labels) == set(PINS)
    for pin, (origin,) in labels.items():
        x, y = origin
        assert any(a[0] <= x <= b[0] and a[1] <= y <= b[1] for a, b in met3), pin


def test_layout_of_a_sizing_with_a_device_removed_fails(tmp_path):
    record = sizing()
    gone = record["devices"][0]["name"]
    record["devices"] = record["devices"][1:]
    with pytest.raises((KeyError, ValueError), match=gone):
        floorplan.layout(scratch(tmp_path, record))


def test_layout_of_a_missing_or_garbled_sizing_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        floorplan.layout(tmp_path)
    (tmp_path / "sizing.json").write_text('{"kit": "sky130A", "devices": [')
    with pytest.raises(ValueError):
        floorplan.layout(tmp_path)


# -----------------------------------------------------------------------------
# Diffusion per net of the whole ra_cl
# -----------------------------------------------------------------------------
def drawn_strips(gds: Path) -> dict:
    """Net -> (area um2, perimeter um) of the diff less poly on it, the net
    found through the contact stack up to the met3 columns and named by
    the pin labels; inner nets keep KLayout's numbers."""
    return test_junctions.drawn_strips(gds, STACK, {MET3_TEXT: STACK[-1]})


def diffusion_per_net(text: str, source: str) -> dict:
    """Net -> (area um2, perimeter um) of the MOS devices: m times AD and PD
    on the drain, m times AS and PS on the source. Nets are upper-cased, as
    Magic writes inner nets in lower case."""
    totals = {}
    for number, line in enumerate(re.sub(r"\n\+", " ", text).splitlines(), start=1):
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        nodes = [w for w in words[1:] if "=" not in w]
        if len(nodes) != 5 or nodes[-1].lower() not in pex.MOS:
            continue
        where = pex.Line(number, [line], line)
        p = {k.lower(): pex.number(v, k, where, source) for k, v in (w.split("=", 1) for w in words if "=" in w)}
        m = p.get("m", 1.0)
        drain, _, src, _ = (n.upper() for n in nodes[:4])
        for net, area, perimeter in ((drain, p["ad"], p["pd"]), (src, p["as"], p["ps"])):
            sums = totals.setdefault(net, [0.0, 0.0])
            sums[0] += m * area
            sums[1] += m * perimeter
    return {net: tuple(sums) for net, sums in totals.items()}


def test_drawn_diffusion_per_net_matches_the_rendered_netlist(tmp_path):
    # The netlist rounds each figure per finger to 1e-6, and m runs to a
    # few thousand.
    folder = scratch(tmp_path)
    gds = tmp_path / "ra_cl.gds"
    floorplan.layout(folder).write_gds(str(gds))
    drawn = drawn_strips(gds)
    listed = diffusion_per_net(netlist.render(folder), "ra_cl.spice")

    named = {net for net in drawn if not net.startswith("$")}
    assert named <= set(PINS)
    for net in named:
        assert listed[net] == pytest.approx(drawn[net], rel=1e-3), net

    # Inner nets have no label, so they are compared as a set of values.
    inner = sorted(v for net, v in drawn.items() if net not in named)
    others = sorted(v for net, v in listed.items() if net not in named)
    assert len(inner) == len(others)
    for got, want in zip(inner, others):
        assert want == pytest.approx(got, rel=1e-3)


def extraction() -> tuple:
    """Magic's and the rendered netlist's diffusion per net."""
    for path in (GDS, EXTRACTED, RENDERED):
        if not path.is_file():
            pytest.fail(f"{path.relative_to(ROOT)} is missing: make extract writes it")
    if EXTRACTED.stat().st_mtime <= GDS.stat().st_mtime:
        pytest.fail(f"{EXTRACTED.relative_to(ROOT)} is older than {GDS.relative_to(ROOT)}: run make extract")
    magic = diffusion_per_net(EXTRACTED.read_text(), str(EXTRACTED))
    listed = diffusion_per_net(RENDERED.read_text(), str(RENDERED))
    return magic, listed, tied(EXTRACTED.read_text())


def tied(text: str) -> set:
    """Nets on which Magic has a MOS device with its drain and source both on that net."""
    nets = set()
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        nodes = [w for w in words[1:] if "=" not in w]
        if (words and words[0][0] in "Xx" and len(nodes) == 5 and nodes[-1].lower() in pex.MOS
                and nodes[0].upper() == nodes[2].upper()):
            nets.add(nodes[0].upper())
    return nets


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="Magic writes the whole node's diffusion on the source of one device whose drain "
                          "and source are both that net (a row-end dummy, the CZ MOS capacitor) on top of "
                          "every other device's share, so such nets sum to about twice what is drawn "
                          "(TAIL 1915 against 965 um2 on the refined point), a limitation of Magic's "
                          "ext2spice whose double booking liagm pex drops in the merged netlist")
def test_magic_diffusion_per_net_matches_the_rendered_netlist():
    magic, listed, _ = extraction()
    assert set(magic) == set(listed)
    for net in listed:
        assert magic[net][0] == pytest.approx(listed[net][0], rel=0.02), net


def test_magic_diffusion_per_net_matches_where_no_device_is_tied():
    magic, listed, lumped = extraction()
    assert set(magic) == set(listed)
    checked = sorted(set(listed) - lumped)
    assert {"OUTP", "OUTN"} <= set(checked)
    for net in checked:
        assert magic[net][0] == pytest.approx(listed[net][0], rel=0.02), net


def merged() -> dict:
    path = ROOT / "build" / "ra_cl" / "ra_cl.pex.spice"
    if not path.is_file() or path.stat().st_mtime < EXTRACTED.stat().st_mtime:
        pytest.fail(f"{path.relative_to(ROOT)} is missing or older than the extraction: run make extract")
    return diffusion_per_net(path.read_text(), str(path))


def test_merged_diffusion_per_net_matches_where_no_device_is_tied():
    magic, listed, lumped = extraction()
    got = merged()
    checked = sorted(set(listed) - lumped)
    assert {"OUTP", "OUTN", "XP", "XN"} <= set(checked)
    for net in checked:
        assert got[net][0] == pytest.approx(listed[net][0], rel=0.02), f"{net} area"
        assert got[net][1] == pytest.approx(listed[net][1], rel=0.02), f"{net} perimeter"


@pytest.mark.xfail(strict=False,
                   reason="listed miss: liagm pex drops Magic's whole-net figure on a device whose drain and "
                          "source are one net and that device's own strips with it, so such nets come out "
                          "short on the refined point: TAIL 934 against 965 um2 (shorted to the pair's well), "
                          "N8P and N8N 321 against 327, FA and FB 23.8 against 24.6, S2D 0.56 against 2.24, "
                          "VSS 86 against 503 (shorted to the substrate); Magic's figure is the net's whole on "
                          "most nets but 23.5 against 24.6 um2 on FA and FB, so the remainder can't be taken "
                          "from it")
def test_merged_diffusion_per_net_matches_the_rendered_netlist():
    _, listed, _ = extraction()
    got = merged()
    for net in listed:
        assert got[net][0] == pytest.approx(listed[net][0], rel=0.02), f"{net} area"
        assert got[net][1] == pytest.approx(listed[net][1], rel=0.02), f"{net} perimeter"
