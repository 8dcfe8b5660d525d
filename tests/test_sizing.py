# =============================================================================
# test_sizing.py  first-pass equations, spec, netlist and .op check
# =============================================================================
import json
import math
import re
import shutil
from pathlib import Path

import pytest

from liagm import kit, ngspice
from liagm.sizing import circuit, equations, first_pass, netlist, opcheck, spec
from liagm.sizing.circuit import SizingError
from liagm.sizing.spec import SpecError

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "ra_cl.toml"
BUILD = ROOT / "build" / "ra_cl"
BOLTZMANN = 1.380649e-23


# -----------------------------------------------------------------------------
# Hand equations, each against a figure worked by hand
# -----------------------------------------------------------------------------
def test_gm1_from_noise_matches_the_hand_figure():
    # 11 nV/rtHz at the input, beta 0.25, gain 2: 5.5 nV/rtHz at the OTA.
    # S1/gm1 = 4kT x 1.1 at 300 K = 1.8224e-20; F = 2;
    # gm1 = 2 x 1.8224e-20 x 2 / (5.5e-9)^2 = 2.41 mS
    sid_per_gm = 4 * BOLTZMANN * 300 * 1.1
    gm1 = equations.gm1_from_noise(11e-9, 0.25, 2.0, sid_per_gm, 2.0)
    assert gm1 == pytest.approx(2.41e-3, rel=0.1)


def test_cc_from_crossover_matches_the_hand_figure():
    # Ceff = 0.25 x 4 mS / (2 pi 110 MHz) = 1.447 pF; G1/gm5 = 0.56;
    # Cc = (1.447 - 0.56 x 1.3) / 1.56 = 0.461 pF
    cc = equations.cc_from_crossover(110e6, 0.25, 4e-3, 2.8e-3, 5e-3, 1.3e-12)
    assert cc == pytest.approx(0.461e-12, rel=0.1)


def test_gm5_from_phase_margin_matches_the_hand_figure():
    # lag left for the second pole 90 - 70 - 5 = 15 deg:
    # w2 = 2 pi 110 MHz / tan 15 deg = 2.579e9 rad/s;
    # a2 = 0.8 x 1.3 + 0.3 x 2.1 = 1.67e-24 F2;
    # gm5 = (2.579e9 x 1.67e-24 - 1 mS x 1.6 pF - 5 uS x 1.1 pF) / 0.3 pF = 9.0 mS
    gm5 = equations.gm5_from_pm(70.0, 110e6, 1e-3, 5e-6, 0.8e-12, 1.3e-12, 0.3e-12, 5.0)
    assert gm5 == pytest.approx(9.0e-3, rel=0.1)


def test_phase_margin_already_met_asks_for_no_gm5():
    assert equations.gm5_from_pm(80.0, 110e6, 1e-3, 5e-6, 0.8e-12, 1.3e-12, 0.3e-12, 15.0) == math.inf


def test_two_node_loop_crosses_where_the_crossover_formula_says():
    # with Cc from the formula, the loop of the two-node model crosses near
    # the aimed frequency (the formula drops the second pole)
    beta, gm1, g1, gm5, cl, cx = 0.25, 4e-3, 2.8e-3, 5e-3, 1.3e-12, 0.3e-12
    cc = equations.cc_from_crossover(110e6, beta, gm1, g1, gm5, cl)
    freq = circuit.np.logspace(5, 11, 4000)
    t = circuit.loop_response(freq, beta, gm1, g1, cx, gm5, 2e-6, cl, cc, 1e12)
    ugf, pm = circuit.crossing(freq, t)
    assert ugf == pytest.approx(110e6, rel=0.25)
    assert 0 < pm < 90


def test_cascode_admittance_is_the_cascode_rout_at_dc_and_its_own_gds_far_above():
    gm, gds_c, gds_b, c = 2e-3, 50e-6, 20e-6, 6e-12
    rout = 1 / gds_c + 1 / gds_b + gm / (gds_c * gds_b)
    low = circuit.cascode_admittance(2j * math.pi * 1.0, gm, gds_c, gds_b, c)
    high = circuit.cascode_admittance(2j * math.pi * 1e12, gm, gds_c, gds_b, c)
    assert low.real == pytest.approx(1 / rout, rel=1e-6)
    assert abs(high) == pytest.approx(gds_c, rel=1e-3)
    # between the lower node's pole and gm/c the output sees about c over
    # the cascode's gain
    f = math.sqrt(gds_b * gm) / (2 * math.pi * c)
    mid = circuit.cascode_admittance(2j * math.pi * f, gm, gds_c, gds_b, c)
    assert mid.imag / (2 * math.pi * f) == pytest.approx(c * gds_c / (gds_c + gm), rel=0.1)


def test_settle_estimate_is_slew_plus_a_first_order_tail():
    # 0.4 V x 2 pF / 250 uA = 3.2 ns; ln(1000) / (2 pi 100 MHz) = 11.0 ns
    assert equations.settle_estimate(0.4, 2e-12, 250e-6, 100e6) == pytest.approx(14.2e-9, rel=0.01)


# -----------------------------------------------------------------------------
# Worst point per constraint
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("values", [{"a": 61.0, "b": 58.0}, {"b": 58.0, "a": 61.0}])
def test_worst_of_a_min_row_is_the_least_in_either_order(values):
    assert equations.worst(values, "min") == ("b", 58.0)


@pytest.mark.parametrize("values", [{"a": 11.2, "b": 12.4}, {"b": 12.4, "a": 11.2}])
def test_worst_of_a_max_row_is_the_greatest_in_either_order(values):
    assert equations.worst(values, "max") == ("b", 12.4)


@pytest.mark.parametrize("values", [{"a": -20.0, "b": 15.0}, {"b": 15.0, "a": -20.0}])
def test_worst_of_a_two_sided_row_is_the_largest_magnitude_in_either_order(values):
    assert equations.worst(values, "abs") == ("a", -20.0)


def test_a_point_without_a_figure_is_the_worst():
    key, value = equations.worst({"a": 70.0, "b": math.nan, "c": 50.0}, "min")
    assert key == "b" and math.isnan(value)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        equations.worst({}, "min")


# -----------------------------------------------------------------------------
# Phase crossing
# -----------------------------------------------------------------------------
def test_crossing_of_a_loop_that_never_reaches_one():
    freq = circuit.np.logspace(3, 9, 100)
    assert circuit.crossing(freq, 0.5 / (1 + 1j * freq / 1e6))[0] == 0.0


def test_crossing_of_a_loop_that_stays_above_one_reports_the_top():
    freq = circuit.np.logspace(3, 9, 100)
    ugf, pm = circuit.crossing(freq, 1e6 / (1 + 1j * freq / 1e3))
    assert ugf == pytest.approx(1e9)
    assert pm == pytest.approx(90.0, abs=0.1)


# -----------------------------------------------------------------------------
# Specification file
# -----------------------------------------------------------------------------
def test_the_spec_loads_and_cites_its_rows():
    s = spec.load(SPEC, root=ROOT)
    assert s.targets["noise"].row == "noise" and s.targets["noise"].limit_max == 12
    assert s.groups["pair"].device == "pfet_01v8_lvt" and s.groups["pair"].l_um >= 0.35


def _edited(tmp_path, old, new):
    text = SPEC.read_text()
    assert old in text
    path = tmp_path / "ra_cl.toml"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, says", [
    ('[group.pair]\ndevice      = "pfet_01v8_lvt"\nl_um        = 0.35\n',
     '[group.pair]\ndevice      = "pfet_01v8_lvt"\n', "group.pair.l_um is missing"),
    ("[choice]\n", "[choice\n", "not TOML"),
    ('row    = "noise"', 'row    = "hum"', "'hum' is not a row"),
    ("aim    = 11.0", "aim    = 12.5", "above row noise's max"),
    ('kit      = "sky130A"', 'kit      = "nokit"', "block.kit"),
    ('topology = "pmos_gm_loaded"', 'topology = "folded"', "block.topology"),
    ("replica_pair    = 160 ", "replica_pair    = 160.5 ", "not a whole number"),
    ("start = 425.0", "start = 600.0", "outside min"),
])
def test_a_garbled_or_incomplete_spec_names_the_key(tmp_path, old, new, says):
    with pytest.raises(SpecError, match=re.escape(says)):
        spec.load(_edited(tmp_path, old, new), root=ROOT)


def test_a_missing_spec_fails(tmp_path):
    with pytest.raises(SpecError, match="missing"):
        spec.load(tmp_path / "none.toml")


def test_a_missing_table_fails(tmp_path):
    s = spec.load(SPEC, root=ROOT)
    v = {k: x.start for k, x in s.variables.items()}
    with pytest.raises(SizingError, match="make tables"):
        first_pass.build_sizes(s, v, {}, tmp_path)


# -----------------------------------------------------------------------------
# .op agreement
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("simulated, missed", [(1.0499, False), (1.0501, True), (0.9501, False), (0.9499, True)])
def test_op_agreement_holds_at_five_percent(simulated, missed):
    result = opcheck.compare({"M1P": {"id": 1.0, "gm": 1.0}}, {"M1P": {"id": simulated, "gm": 1.0}}, {})
    assert bool(result["unlisted"]) == missed


def test_a_listed_miss_is_printed_but_passes():
    result = opcheck.compare({"M1R": {"id": 1.0, "gm": 1.0}}, {"M1R": {"id": 1.0, "gm": 1.2}},
                             {("M1R", "gm"): "reason"})
    assert result["misses"] and not result["unlisted"]


@pytest.mark.parametrize("simulated", [{}, {"M1P": {"id": math.nan, "gm": 1.0}}])
def test_op_agreement_without_a_figure_fails(simulated):
    with pytest.raises(SizingError):
        opcheck.compare({"M1P": {"id": 1.0, "gm": 1.0}}, simulated, {})


@pytest.mark.parametrize("text, says", [
    ("[[miss]\n", "not TOML"),
    ('[[miss]]\ndevice = "M1R"\nquantity = "gm"\n', "has no reason"),
    ('[[miss]]\ndevice = "M1R"\nquantity = "vth"\nreason = "x"\n', "is not id or gm"),
])
def test_a_garbled_known_miss_list_fails(tmp_path, text, says):
    path = tmp_path / "known.toml"
    path.write_text(text)
    with pytest.raises(SizingError, match=says):
        opcheck.known_misses(path)


def test_a_missing_known_miss_list_fails(tmp_path):
    with pytest.raises(SizingError, match="missing"):
        opcheck.known_misses(tmp_path / "none.toml")


def test_the_committed_known_miss_list_reads():
    assert isinstance(opcheck.known_misses(ROOT / "tests" / "cases" / "op_known_misses.toml"), dict)


def test_the_cm_amplifier_halves_match():
    # unequal halves would give the CM amplifier an offset of its own
    fingers = {d["name"]: d["fingers"] for d in json.loads((BUILD / "sizing.json").read_text())["devices"]}
    for a, b in first_pass.PAIRS:
        assert fingers[a] == fingers[b], f"{a} has {fingers[a]} fingers, {b} {fingers[b]}"


def test_a_device_the_tables_cannot_place_is_recorded_not_raised():
    # L 0.1 um lies below every table: with a dict for the failures the
    # device is left out and named, without one the look-up is an error
    record = json.loads((BUILD / "sizing.json").read_text())
    device = next(d for d in record["devices"] if d["name"] == "M4P")
    device["l_um"] = 0.1
    failed = {}
    predicted = opcheck.predict(record, ROOT / "build" / "tables", failed)
    assert "M4P" in failed and "M4P" not in predicted and "M4N" in predicted
    with pytest.raises(SizingError, match="M4P"):
        opcheck.predict(record, ROOT / "build" / "tables")


# -----------------------------------------------------------------------------
# The sized block (built by make ra_cl)
# -----------------------------------------------------------------------------
def _built(name):
    path = BUILD / name
    assert path.is_file(), f"{path} is missing: make ra_cl builds it"
    return path


def test_the_netlist_has_the_pins_and_equal_m_and_mult():
    text = _built("ra_cl.spice").read_text()
    head = re.search(r"^\.subckt ra_cl (.+)$", text, re.M)
    assert head and head.group(1).split() == list(circuit.PINS)
    devices = re.findall(r"^X\S+ .* m=(\d+) mult=(\d+)$", text, re.M)
    assert len(devices) == len(circuit.ROSTER)
    assert all(m == mult for m, mult in devices)
    models = {kit.get().device(g.device).model for g in spec.load(SPEC, root=ROOT).groups.values()}
    used = set(re.findall(r"(sky130_fd_pr__\w+_\d+v\d_\w+) W=", text))
    assert used <= models


def test_render_of_a_folder_without_a_sizing_fails(tmp_path):
    with pytest.raises(SizingError, match="sizing.json is missing"):
        netlist.render(tmp_path)


def test_i5_over_i3_holds_its_design_ratio_at_every_point():
    # the translinear loop: M5 and M3 share polarity and rail
    dc = json.loads(_built("dc.json").read_text())
    assert len(dc["points"]) == 27
    off = [(p["point"], round(p["i5_i3_over_design"], 3)) for p in dc["points"]
           if not 0.8 <= p["i5_i3_over_design"] <= 1.2]
    assert not off, f"I5/I3 outside its design ratio +-20 %: {off}"


# -----------------------------------------------------------------------------
# Passives against ngspice
# -----------------------------------------------------------------------------
def test_resistor_and_mim_formulas_agree_with_the_models(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    k = kit.get()
    l35 = k.resistor.length_um(20000, 0.35)
    l573 = k.resistor.length_um(500, 5.73)
    deck = "\n".join([
        "passives against their formulas", *k.model_lines("tt"),
        "V1 a 0 dc 1 ac 1", "V2 b 0 1", f"X1 a 0 0 {k.resistor.model} w=0.35 l={l35}",
        f"X2 b 0 0 {k.resistor.model} w=5.73 l={l573}", f"X3 c 0 {k.mim.model} w=11 l=11", "V3 c 0 dc 0 ac 1",
        ".control", "op", "let r1_ohm = 1/abs(i(v1))", "let r2_ohm = 1/abs(i(v2))", "print r1_ohm r2_ohm",
        "ac lin 1 1e6 1e6", "let c_f = abs(imag(i(v3)))/(2*pi*1e6)", "print c_f", ".endc", ".end"])
    out = ngspice.run(deck, tmp_path, want=("r1_ohm", "r2_ohm", "c_f"))
    assert out["r1_ohm"] == pytest.approx(20000, rel=0.01)
    assert out["r2_ohm"] == pytest.approx(500, rel=0.01)
    assert out["c_f"] == pytest.approx(k.mim.farads(11, 11), rel=0.01)


@pytest.mark.parametrize("corner, res", [("ss", "high"), ("ff", "low")])
def test_passives_at_a_corner_agree_with_the_corner_files(tmp_path, corner, res):
    # a 200 kOhm and a 600 ohm res_high_po and an 11 um MIM with the corner's
    # files, against the kit's formulas with that corner's data
    k = kit.get()
    r = k.resistor
    (w1, l1), (w2, l2) = r.geometry(200e3), r.geometry(600.0)
    deck = "\n".join([
        "passives at a corner", *k.model_lines(corner, res, res),
        "V1 a 0 1", f"X1 a 0 0 {r.model} w={w1} l={l1}", "V2 b 0 1", f"X2 b 0 0 {r.model} w={w2} l={l2}",
        f"X3 c 0 {k.mim.model} w=11 l=11", "V3 c 0 dc 0 ac 1", ".control", "op",
        "let r1_ohm = 1/abs(i(v1))", "let r2_ohm = 1/abs(i(v2))", "print r1_ohm r2_ohm",
        "ac lin 1 1e6 1e6", "let c_f = abs(imag(i(v3)))/(2*pi*1e6)", "print c_f", ".endc", ".end"])
    out = ngspice.run(deck, tmp_path, want=("r1_ohm", "r2_ohm", "c_f"))
    sheet, head = k.res_corners[res]
    dw = k.poly_dw_um[corner]
    assert out["r1_ohm"] == pytest.approx(r.ohms(w1, l1, sheet, head, dw), rel=0.01)
    assert out["r2_ohm"] == pytest.approx(r.ohms(w2, l2, sheet, head, dw), rel=0.01)
    assert out["c_f"] == pytest.approx(k.mim.farads(11, 11, *k.cap_corners[res]), rel=0.01)


def test_at_rescap_moves_the_resistors_and_the_miller_capacitor_as_the_corner_does():
    sizes = circuit.Sizes({}, {"RZ": 8000.0, "RAP": 50e3}, 50e-15, 10e-6, {})
    k = kit.get()
    hot = first_pass.at_rescap(sizes, "ss", "high", "low")
    w, l = k.resistor.geometry(50e3)
    assert hot.ohms["RAP"] == pytest.approx(50e3 * k.resistor.ohms(w, l, 370.0, 1.125, 0.011) / k.resistor.ohms(w, l))
    assert 1.05 < hot.ohms["RAP"] / 50e3 < 1.14
    side = k.mim.side_um(50e-15)
    assert hot.cc_f == pytest.approx(50e-15 * k.mim.farads(side, side, 1.77e-15, 0.055) / k.mim.farads(side, side))
    assert first_pass.at_rescap(sizes, "tt", "nom", "nom").ohms == pytest.approx(sizes.ohms)
    with pytest.raises(SizingError, match="has no corner"):
        first_pass.at_rescap(sizes, "tt", "hot", "nom")
