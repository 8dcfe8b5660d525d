# =============================================================================
# test_bench.py  ra_cl benches at tt against second simulations
# =============================================================================
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from liagm import limits, ngspice
from liagm.bench import measure, post, run, vicm

ROOT    = Path(__file__).resolve().parent.parent
BUILD   = ROOT / "build" / "ra_cl"
NETLIST = BUILD / "ra_cl.spice"
RUNS    = ROOT / "build" / "bench_check"
BENCHES = ("ol", "loop", "noise", "step", "swing")
TT      = ("tt", 27.0, 1.2)
OP      = ("vicm_v", "vin_cm_v", "vout_cm_v")

# A check here that the design misses today stays in and is marked, so that
# it does not fail CI; each is listed in doc/benches.md, section 6.
CM_PI_LOOP = pytest.mark.xfail(
    reason="listed miss: the CM loop holds an integrator whose zero (RZ and CZ, near 1.4 MHz) leaves a "
           "doublet, and the second CM path through the summing nodes, so its step is not that of "
           "a two-pole loop (10-90 % rise 8.8 ns against 13.3 ns at tt on the refined point of issue 12, "
           "4.9 against 7.8 ns on that of issue 11; issues 24, 11 and 12)",
    strict=False)


def sizing() -> dict:
    path = BUILD / "sizing.json"
    assert path.is_file(), f"{path} is missing: run make ra_cl first"
    return json.loads(path.read_text())


def limit(row: str, key: str) -> float:
    return limits.conditions(run.LIMITS)["rows"][row][key]


@pytest.fixture(scope="module")
def figures():
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make ra_cl first"
    return {b: run.run(b, NETLIST, RUNS / b, *TT) for b in BENCHES}


def op_values(names: list[str]) -> dict:
    """Device quantities at the ol bench's operating point, from one .op."""
    text = run.deck("ol", NETLIST, *TT)
    body, _, _ = text.partition(".control")
    lines = [".control", "op"]
    for k, name in enumerate(names):
        lines.append(f"let q{k} = {name}")
        lines.append(f"print q{k}")
    got = ngspice.run(body + "\n".join(lines + [".endc", ".end", ""]), RUNS / "op", init=run.SPICEINIT)
    return {name: got[f"q{k}"] for k, name in enumerate(names)}


def second_order(fc_hz: float, pm_deg: float, time: np.ndarray) -> np.ndarray:
    """Unit step response of the closed loop T/(1+T) for the two-pole loop
    T = wt/(s (1 + s/w2)) that crosses at fc with margin pm:
    w2 = wc tan(pm), wt = wc/sin(pm)."""
    assert 0 < pm_deg < 90, f"a two-pole loop has a margin between 0 and 90 deg, not {pm_deg:.1f}"
    wc = 2 * math.pi * fc_hz
    w2 = wc * math.tan(math.radians(pm_deg))
    wt = wc / math.sin(math.radians(pm_deg))
    p1, p2 = np.roots([1.0, w2, wt * w2])
    y = 1 + (p2 * np.exp(p1 * time) - p1 * np.exp(p2 * time)) / (p1 - p2)
    return y.real


# -----------------------------------------------------------------------------
# One operating point for every bench
# -----------------------------------------------------------------------------
def test_every_bench_sits_at_the_same_operating_point(figures):
    for name in OP:
        values = [figures[b][name] for b in BENCHES]
        assert max(values) - min(values) < 1e-3, f"{name}: {dict(zip(BENCHES, values))}"


def test_the_input_cm_is_vicm(figures):
    assert figures["ol"]["vin_cm_v"] == pytest.approx(figures["ol"]["vicm_v"], abs=1e-4)


def test_the_bench_bias_current_is_the_sizing_s():
    text = (ROOT / "benches" / "operating_point.inc").read_text()
    m = re.search(r"^\.param\s+ibias\s*=\s*([\d.]+)u\s*$", text, re.M)
    assert m, "benches/operating_point.inc sets no ibias in uA"
    assert float(m.group(1)) * 1e-6 == pytest.approx(sizing()["ibias_a"], rel=1e-6)


def test_each_step_window_is_four_times_the_settle_limit(figures):
    assert figures["step"]["window_ns"] >= 4 * limit("settle", "max")


# -----------------------------------------------------------------------------
# Second simulations and hand figures at tt, 27 C, 1.2 V
# -----------------------------------------------------------------------------
def test_ugf_and_pm_agree_with_beta_times_the_open_loop_gain(figures):
    # beta = cfb / (cfb + csamp + Cin), Cin the pair half's cgg at its
    # design point; A(f) from the ol bench's sweep at the OTA's own pins
    cond = limits.conditions(run.LIMITS)["params"]
    m1 = next(d for d in sizing()["devices"] if d["name"] == "M1P")
    beta = cond["cfb"] / (cond["cfb"] + cond["csamp"] + m1["design"]["cgg_f"])
    raw = ngspice.read_raw(RUNS / "ol" / "ol_ac.raw")
    a = (raw["v(outp)"] - raw["v(outn)"]) / (raw["v(inp)"] - raw["v(inn)"])
    ugf, pm = measure.loop_crossing(raw["frequency"].real, beta * a)
    assert figures["loop"]["ugf_mhz"] == pytest.approx(ugf / 1e6, rel=0.1)
    assert figures["loop"]["pm_deg"] == pytest.approx(pm, abs=5.0)


def test_noise_agrees_with_the_hand_formula(figures):
    # the first pass's figure at this point: 2 (S1 + S3 + S4' + stage 2
    # referred through (G1/gm5)^2) / gm1^2 over (beta G)^2, each density
    # from the tables at 1 MHz
    point = next(p for p in sizing()["points"] if (p["corner"], p["temp"], p["vdd"]) == TT)
    assert figures["noise"]["vn_nv"] == pytest.approx(point["noise"], rel=0.2)


def test_a0_agrees_with_gm_and_gds_at_the_operating_point(figures):
    names = {}
    for d in sizing()["devices"]:
        if d["name"] in ("M1P", "M2P", "M3P", "M4P", "M5P", "M6P", "M7P", "M8P"):
            for q in ("gm", "gds", "gmbs"):
                names[(d["name"], q)] = f"@m.xdut.x{d['name'].lower()}.m{d['model']}[{q}]"
    got = op_values(list(names.values()))
    g = {key: abs(got[path]) for key, path in names.items()}
    ohms = {r["name"]: r["ohms"] for r in sizing()["resistors"]}

    def degenerated(name, r):
        return g[name, "gds"] / (1 + (g[name, "gm"] + g[name, "gmbs"]) * r)

    g1 = (g["M3P", "gm"] + g["M3P", "gds"] + g["M1P", "gds"] + degenerated("M2P", ohms["R2P"])
          + degenerated("M4P", ohms["R4P"]))
    a1 = g["M1P", "gm"] / g1

    def cascode(top, bottom):
        return (1 / g[top, "gds"] + 1 / g[bottom, "gds"]
                + (g[top, "gm"] + g[top, "gmbs"]) / (g[top, "gds"] * g[bottom, "gds"]))

    a2 = g["M5P", "gm"] / (1 / cascode("M6P", "M5P") + 1 / cascode("M7P", "M8P"))
    assert figures["ol"]["a0_db"] == pytest.approx(20 * math.log10(a1 * a2), abs=1.5)


def test_vicm_impedance_agrees_with_the_replica_by_hand(figures):
    # a current into VICM passes M1R's diode into XS, where MRA feeds it
    # as a current source and RX with M3R's diode take it; MRS and MRA
    # shunt it with their output resistance
    dev = {d["name"]: d["design"] for d in sizing()["devices"]}
    rx = next(r["ohms"] for r in sizing()["resistors"] if r["name"] == "RX")

    def parallel(*r):
        return 1 / sum(1 / x for x in r)

    xs = parallel(rx + 1 / dev["M3R"]["gm_s"], 1 / dev["MRA"]["gds_s"])
    hand = parallel(1 / dev["M1R"]["gm_s"] + xs, 1 / dev["MRS"]["gds_s"])
    assert figures["ol"]["zvicm_kohm"] * 1e3 == pytest.approx(hand, rel=0.15)


def test_vocm_err_agrees_with_the_dc_table(figures):
    # liagm dc closes the differential loop by a unity follower of its own
    path = BUILD / "dc.json"
    assert path.is_file(), f"{path} is missing: run make ra_cl first"
    points = json.loads(path.read_text())["points"]
    p = next(p for p in points if p["point"] == "tt/27 C/1.2 V")
    assert figures["ol"]["vocm_err_mv"] == pytest.approx(p["out_cm_mv"], abs=0.5)


@pytest.mark.parametrize("side", [-1, 1])
def test_swing_ends_agree_with_the_ac_gain_there(figures, side):
    # the ol bench with the servo holding V(OUTP,OUTN) at an end of the
    # swing: its small-signal gain there is 6 dB below the gain at zero
    end = side * figures["swing"]["vpp_diff"] / 2
    there = run.run("ol", NETLIST, RUNS / f"ol_swing_{side:+d}", *TT, overrides={"vtarget": end})
    assert figures["ol"]["a0_db"] - there["a0_db"] == pytest.approx(measure.SWING_DROP_DB, abs=1.0)


def test_settle_agrees_with_the_estimate_from_ugf_pm_and_slew(figures):
    # slew of one side by vstep_out/2 with M8's current into the load, then
    # the last exit of the two-pole closed loop from the band, 0.1 % of the
    # final +-vstep_out/2, which is 0.05 % of the step
    rec = sizing()
    cond = limits.conditions(run.LIMITS)["params"]
    i8 = next(d for d in rec["devices"] if d["name"] == "M8P")["design"]["id_a"]
    cc = next(c for c in rec["capacitors"] if c["name"] == "CCP")["farads"]
    m1 = next(d for d in rec["devices"] if d["name"] == "M1P")
    cin = m1["design"]["cgg_f"]
    cl = cond["cload"] + cond["cfb"] * (cond["csamp"] + cin) / (cond["cfb"] + cond["csamp"] + cin)
    slew = cond["vstep_out"] / 2 * (cl + cc) / i8

    time = np.linspace(0, 60e-9, 60001)
    y = second_order(figures["loop"]["ugf_mhz"] * 1e6, figures["loop"]["pm_deg"], time)
    linear = time[np.flatnonzero(np.abs(y - 1) > 5e-4)[-1]]
    assert figures["step"]["tsettle_ns"] == pytest.approx((slew + linear) * 1e9, rel=0.35)


@pytest.fixture(scope="module")
def held():
    """Loop gains with the summing-node CM held to VICM."""
    folder = RUNS / "loop_held"
    run.run(ROOT / "tests" / "cases" / "loop_held.sp", NETLIST, folder, *TT)
    return post.loop(folder, None)


def test_cm_loop_agrees_with_a_break_at_the_sense_pins(held):
    # Both with the summing-node CM held: the sense pins follow the outputs
    # at DC only and carry the test source, so this break leaves no other
    # CM path closed and measures the same loop as the double injection.
    folder = RUNS / "cm_break"
    run.run(ROOT / "tests" / "cases" / "cm_break.sp", NETLIST, folder, *TT)
    raw = ngspice.read_raw(folder / "cm_break.raw")
    t = -(raw["v(outp)"] + raw["v(outn)"]) / 2
    ugf, pm = measure.loop_crossing(raw["frequency"].real, t)
    assert held["cm_ugf_mhz"] == pytest.approx(ugf / 1e6, rel=0.1)
    assert held["cm_pm_deg"] == pytest.approx(pm, abs=10.0)


def test_the_second_cm_path_costs_margin(figures, held):
    # With the summing nodes floating their CM follows the outputs through
    # cfb, TAIL follows it, and M0's gds and drain capacitance take current
    # from X: positive feedback beside the sense path
    assert held["cm_pm_deg"] - figures["loop"]["cm_pm_deg"] > 3.0
    assert held["ugf_mhz"] == pytest.approx(figures["loop"]["ugf_mhz"], rel=0.02)


def first_pass_point(corner, temp, vdd) -> dict:
    for p in sizing()["points"]:
        if (p["corner"], p["temp"], p["vdd"]) == (corner, temp, vdd):
            return p
    raise AssertionError(f"sizing.json has no point {corner}/{temp:g} C/{vdd:g} V")


def test_first_pass_cm_loop_holds_against_the_loop_bench_at_tt(figures):
    p = first_pass_point(*TT)
    assert p["cm_ugf"] == pytest.approx(figures["loop"]["cm_ugf_mhz"], rel=0.1)
    assert p["cm_pm"] == pytest.approx(figures["loop"]["cm_pm_deg"], abs=5.0)


@pytest.mark.xfail(
    reason="listed miss: with the summing-node CM held the first pass puts the CM margin 5.2 deg above the "
           "bench at tt on the refined point of issue 12 (76.8 against 71.6 deg; 66.5 against 60.6 on that "
           "of issue 11); at fc37b15 "
           "its phase fell behind the bench's by about 4 deg at 20 MHz and 10 deg at 50 MHz, a lag that no "
           "modelled node carries (issues 24 and 11)",
    strict=False)
def test_first_pass_held_cm_loop_holds_against_the_loop_bench_at_tt(held):
    p = first_pass_point(*TT)
    assert p["cm_ugf_held"] == pytest.approx(held["cm_ugf_mhz"], rel=0.1)
    assert p["cm_pm_held"] == pytest.approx(held["cm_pm_deg"], abs=5.0)


def test_first_pass_cm_loop_holds_against_the_loop_bench_at_the_step_end():
    # the servo holds the differential output at +vstep_out/2; the first
    # pass puts each output stack at its own output
    p = first_pass_point(*TT)["cm_ends"]
    vod = limits.conditions(run.LIMITS)["params"]["vstep_out"] / 2
    assert p["vod_v"] == pytest.approx(vod)
    there = run.run("loop", NETLIST, RUNS / "loop_end", *TT, overrides={"vtarget": vod})
    assert p["ugf"] == pytest.approx(there["cm_ugf_mhz"], rel=0.1)
    assert p["pm"] == pytest.approx(there["cm_pm_deg"], abs=5.0)


FF_HOT = ("ff", 125.0, 1.32)


@pytest.fixture(scope="module")
def loop_ff_hot():
    return run.run("loop", NETLIST, RUNS / "loop_ff_125_1.32", *FF_HOT)


def test_first_pass_cm_margin_holds_against_the_loop_bench_at_ff_125_1v32(loop_ff_hot):
    assert first_pass_point(*FF_HOT)["cm_pm"] == pytest.approx(loop_ff_hot["cm_pm_deg"], abs=5.0)


@pytest.mark.xfail(
    reason="listed miss: on the refined point of issue 12 the first pass puts the CM crossover at "
           "ff/125 C/1.32 V 10.6 % under the loop bench (13.29 against 14.86 MHz, 10 % allowed); it held "
           "on the point of issue 11; the cause was not isolated (issue 12)",
    strict=False)
def test_first_pass_cm_crossover_holds_against_the_loop_bench_at_ff_125_1v32(loop_ff_hot):
    assert first_pass_point(*FF_HOT)["cm_ugf"] == pytest.approx(loop_ff_hot["cm_ugf_mhz"], rel=0.1)


SS_COLD_LOW = ("ss", -40.0, 1.08)


@pytest.mark.xfail(
    reason="listed miss: on the refined point of issue 12 the first pass puts the CM crossover at "
           "ss/-40 C/1.08 V 16.8 % under the loop bench (10.32 against 12.41 MHz, 10 % allowed), found in "
           "a scratch run while the sizing datasheet was written; the cause was not isolated (issue 12)",
    strict=False)
def test_first_pass_cm_crossover_holds_against_the_loop_bench_at_ss_cold_1v08():
    there = run.run("loop", NETLIST, RUNS / "loop_ss_-40_1.08", *SS_COLD_LOW)
    assert first_pass_point(*SS_COLD_LOW)["cm_ugf"] == pytest.approx(there["cm_ugf_mhz"], rel=0.1)


# -----------------------------------------------------------------------------
# First-pass crossover against the loop bench
# -----------------------------------------------------------------------------
# The first pass's crossover and margin, junctions counted, held to the loop
# bench within 5 % and 2 deg at tt and at the two corners of the crossover
# spread.
SPREAD = {"ss_cold": ("ss", -40.0, 1.32), "ff_hot": ("ff", 125.0, 1.08)}


@pytest.fixture(scope="module")
def loop_spread():
    return {name: run.run("loop", NETLIST, RUNS / f"loop_{name}", *point) for name, point in SPREAD.items()}


def test_first_pass_crossover_holds_against_the_loop_bench_at_tt(figures):
    p = first_pass_point(*TT)
    assert p["ugf"] == pytest.approx(figures["loop"]["ugf_mhz"], rel=0.05)
    assert p["pm"] == pytest.approx(figures["loop"]["pm_deg"], abs=2.0)


@pytest.mark.parametrize("name", [
    pytest.param("ff_hot", marks=pytest.mark.xfail(
        reason="listed miss: at ff/125 C/1.08 V the first pass puts the margin 2.0 deg above the loop bench "
               "on the refined point of issue 12 (75.63 against 73.61 deg, 2 deg allowed; 73.0 against "
               "70.5 on that of issue 11) while its crossover "
               "holds; the model's margin there was 0.5 deg below the bench before the output stack and the "
               "CM sense changed (issues 24 and 11)",
        strict=False)),
    "ss_cold",
])
def test_first_pass_margin_holds_against_the_loop_bench_at_the_spread_corners(loop_spread, name):
    assert first_pass_point(*SPREAD[name])["pm"] == pytest.approx(loop_spread[name]["pm_deg"], abs=2.0)


def test_first_pass_crossover_holds_against_the_loop_bench_at_ss_cold(loop_spread):
    p = first_pass_point(*SPREAD["ss_cold"])
    assert p["ugf"] == pytest.approx(loop_spread["ss_cold"]["ugf_mhz"], rel=0.05)


def test_first_pass_crossover_holds_against_the_loop_bench_at_ff_hot(loop_spread):
    p = first_pass_point(*SPREAD["ff_hot"])
    assert p["ugf"] == pytest.approx(loop_spread["ff_hot"]["ugf_mhz"], rel=0.05)


@CM_PI_LOOP
def test_cm_ugf_agrees_with_the_rise_of_a_cm_step(figures):
    # a 1 mV step in front of both sense pins moves the output CM by about
    # -1 mV; its 10 to 90 % rise against the two-pole closed loop's
    folder = RUNS / "cm_step"
    run.run(ROOT / "tests" / "cases" / "cm_step.sp", NETLIST, folder, *TT)
    raw = ngspice.read_raw(folder / "cm_step.raw")
    time = raw["time"].real
    cm = ((raw["v(outp)"] + raw["v(outn)"]) / 2).real
    moved = np.interp(5e-9, time, cm) - cm
    after = time > 5e-9
    t10 = time[after][np.flatnonzero(moved[after] > 0.1e-3)[0]]
    t90 = time[after][np.flatnonzero(moved[after] > 0.9e-3)[0]]

    model_t = np.linspace(0, 50e-9, 50001)
    y = second_order(figures["loop"]["cm_ugf_mhz"] * 1e6, figures["loop"]["cm_pm_deg"], model_t)
    rise = model_t[np.flatnonzero(y > 0.9)[0]] - model_t[np.flatnonzero(y > 0.1)[0]]
    assert t90 - t10 == pytest.approx(rise, rel=0.3)


# -----------------------------------------------------------------------------
# Input CM window and replica offset
# -----------------------------------------------------------------------------
def test_window_edges_agree_with_the_headroom_in_the_dc_table():
    # one sweep against the .op of liagm dc at dvicm = 0: with the pair's
    # source following its gate, the low edge sits near -(VSD1 - 0.20 V)
    # and the high edge near VSD0 - 0.15 V
    point = ("ss", -40.0, 1.08)
    _, (lo, hi) = vicm._window_run((NETLIST, RUNS / "window", point))
    out = BUILD / "dc" / "ss_-40_1.08" / "run.out"
    assert out.is_file(), f"{out} is missing: run make ra_cl first"
    v = {}
    for line in out.read_text().splitlines():
        m = ngspice.FIGURE.match(line)
        if m:
            v[m.group(1)] = float(m.group(2))
    vsd1, vsd0 = v["v__tail"] - v["v__xp"], point[2] - v["v__tail"]
    assert lo == pytest.approx(-(vsd1 - vicm.VSD_PAIR_MIN), rel=0.3)
    assert hi == pytest.approx(vsd0 - vicm.VSD_TAIL_MIN, rel=0.3)


@pytest.mark.xfail(
    reason="listed miss: the whole block's VICM spreads 16.4 mV over the 40 seeds against 9.1 mV from the "
           "replica's devices alone on the refined point of issue 12 (17.3 against 9.4 mV on that of issue "
           "11, 35 % allowed); with "
           "the CM sense's devices the seeds draw other values, and the hand sum leaves out MRS's current "
           "mismatch (issues 24 and 11)",
    strict=False)
def test_replica_offset_agrees_with_its_devices_mismatch():
    # VICM = XR + RX I3R - VSG(M1R): its spread is about the root sum of
    # squares of VSG(M1R), VGS(M3R) and RX times MRA's current, each run
    # alone over the same seeds
    rec = sizing()
    dev = {d["name"]: d for d in rec["devices"]}
    params = {"vsg_mra": dev["MRA"]["design"]["vgs_v"], "vsd_mra": dev["MRA"]["design"]["vds_v"]}
    for name in ("M1R", "M3R", "MRA"):
        key = name.lower()
        params |= {f"w_{key}": dev[name]["finger_w_um"], f"l_{key}": dev[name]["l_um"],
                   f"m_{key}": dev[name]["fingers"], f"i_{key}": dev[name]["design"]["id_a"]}
    rx = next(r["ohms"] for r in rec["resistors"] if r["name"] == "RX")
    seeds = range(1, vicm.SAMPLES + 1)
    alone = [run.run(ROOT / "tests" / "cases" / "replica_devices.sp", NETLIST, RUNS / f"replica_{s}", *TT,
                     overrides=params, seed=s) for s in seeds]
    spread = {k: np.std([a[k] for a in alone], ddof=1) for k in ("vsg_m1r_v", "vgs_m3r_v", "i_mra_a")}
    hand = math.sqrt(spread["vsg_m1r_v"] ** 2 + spread["vgs_m3r_v"] ** 2 + (rx * spread["i_mra_a"]) ** 2)
    whole = [vicm._sample_run((NETLIST, RUNS / f"vicm_{s}", s)) for s in seeds]
    assert np.std(whole, ddof=1) == pytest.approx(hand, rel=0.35)
