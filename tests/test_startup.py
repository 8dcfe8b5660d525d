# =============================================================================
# test_startup.py  power-up and kick measures, ideal decks and the study
# =============================================================================
import argparse
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from liagm import cli, ngspice
from liagm.bench import post, run, startup
from liagm.bench.measure import MeasureError

ROOT       = Path(__file__).resolve().parent.parent
CASES      = ROOT / "tests" / "cases"
IDEAL      = CASES / "ideal_ra_cl.spice"
NETLIST    = ROOT / "build" / "ra_cl" / "ra_cl.spice"
TT         = ("tt", 27.0, 1.2)
SS_COLD    = ("ss", -40.0, 1.08)
WITHOUT_SU = tuple(n for n in startup.WATCHED if n != "SU")       # the ideal block's nodes


def run_case(name: str, folder: Path, **params) -> Path:
    title, _, body = (CASES / name).read_text().partition("\n")
    head = "".join(f".param {k} = {v:.12g}\n" for k, v in params.items())
    ngspice.run(f"{title}\n{head}{body}", folder)
    return folder


def kick_figures(folder: Path, tend=None) -> dict:
    return post.kick(folder, argparse.Namespace(tend=tend))


# -----------------------------------------------------------------------------
# Power-up on synthetic waveforms
# -----------------------------------------------------------------------------
# Every wave ramps with the supply in 10 ns and then stays at its end value,
# so its mean over the last 100 ns is exactly that value. A 1 ns grid.
VDD        = 1.2
REFERENCE  = {"vout_cm_v": 0.6, "vicm_v": 0.42, "VBP": 0.65, "TAIL": 0.85, "OUTP": 0.6}
LATE_START = startup.TEND - startup.CM_LATE_SPAN


def powerup_case(cm_err_mv=0.0, vicm_err_mv=0.0, ends=None, reference=None, t_end=startup.TEND,
                 t_release=startup.TRELEASE, cm_extra=None):
    time = np.linspace(0.0, startup.TEND, 20001)
    ramp = np.minimum(time / 10e-9, 1.0)
    ends = {"VBP": 0.65, "TAIL": 0.85, "OUTP": 0.6} | (ends or {})
    nodes = {name: value * ramp for name, value in ends.items()}
    cm = (0.6 + cm_err_mv * 1e-3) * ramp + (0.0 if cm_extra is None else cm_extra(time))
    return startup.powerup(time, cm, (0.42 + vicm_err_mv * 1e-3) * ramp, nodes, VDD,
                           reference or REFERENCE, t_end, t_release)


def late_drift(pp_mv: float):
    return lambda time: pp_mv * 1e-3 * np.clip((time - LATE_START) / startup.CM_LATE_SPAN, 0.0, None)


def test_a_clean_power_up_holds_with_zero_errors():
    f = powerup_case()
    assert f["cm_err_end_mv"] == pytest.approx(0.0, abs=1e-9)
    assert f["vicm_err_end_mv"] == pytest.approx(0.0, abs=1e-9)
    assert f["cm_late_pp_mv"] == pytest.approx(0.0, abs=1e-9)
    assert f["stuck"] == 0 and f["holds"]


@pytest.mark.parametrize("error_mv, holds", [(24.9, True), (25.1, False), (-24.9, True), (-25.1, False)])
def test_output_cm_error_limit(error_mv, holds):
    f = powerup_case(cm_err_mv=error_mv)
    assert f["cm_err_end_mv"] == pytest.approx(error_mv, abs=1e-6)
    assert f["holds"] is holds


@pytest.mark.parametrize("error_mv, holds", [(24.9, True), (25.1, False), (-24.9, True), (-25.1, False)])
def test_vicm_error_limit(error_mv, holds):
    f = powerup_case(vicm_err_mv=error_mv)
    assert f["vicm_err_end_mv"] == pytest.approx(error_mv, abs=1e-6)
    assert f["holds"] is holds


@pytest.mark.parametrize("pp_mv, holds", [(0.99, True), (1.01, False)])
def test_late_output_cm_peak_to_peak_limit(pp_mv, holds):
    # a drift through the whole late window, worth only 1 mV at the end
    f = powerup_case(cm_extra=late_drift(pp_mv))
    assert f["cm_late_pp_mv"] == pytest.approx(pp_mv, rel=1e-3)
    assert abs(f["cm_err_end_mv"]) < 1.1
    assert f["holds"] is holds


def test_a_sustained_cm_swing_fails_even_with_the_right_mean_at_the_end():
    # 10 MHz from the release on: the last 100 ns hold exactly one period
    def swing(time):
        after = time - startup.TRELEASE
        return np.where(after > 0, 0.3 * np.sin(2 * math.pi * 10e6 * after), 0.0)

    f = powerup_case(cm_extra=swing)
    assert abs(f["cm_err_end_mv"]) < 0.1
    assert f["cm_late_pp_mv"] == pytest.approx(600.0, rel=1e-3)
    assert f["stuck"] == 0 and not f["holds"]


def test_a_swing_that_dies_out_before_the_late_window_holds():
    def ringing(time):
        return np.where((time > startup.TRELEASE) & (time < LATE_START - 100e-9),
                        0.3 * np.sin(2 * math.pi * 10e6 * (time - startup.TRELEASE)), 0.0)

    f = powerup_case(cm_extra=ringing)
    assert f["cm_late_pp_mv"] == pytest.approx(0.0, abs=1e-9)
    assert f["holds"]


@pytest.mark.parametrize("t_release", [LATE_START - 19e-9, LATE_START, 19e-6, startup.TEND,
                                       startup.TEND + 19e-9])
def test_a_release_inside_the_late_window_raises(t_release):
    with pytest.raises(MeasureError, match="released at .* inside the late window"):
        powerup_case(t_release=t_release)


@pytest.mark.parametrize("t_release", [LATE_START - 21e-9, 0.0, startup.TEND + 21e-9, 2 * startup.TEND])
def test_a_release_clear_of_the_late_window_is_measured(t_release):
    # a release past the end leaves the reset closed for the whole run
    assert powerup_case(t_release=t_release)["holds"]


def test_a_run_shorter_than_the_late_window_raises():
    time = np.linspace(0.0, 1.5e-6, 1501)
    flat = np.ones_like(time)
    with pytest.raises(MeasureError, match="too short for a late window of 2 us"):
        startup.powerup(time, 0.6 * flat, 0.42 * flat, {"VBP": 0.65 * flat}, VDD, REFERENCE, 1.5e-6, 1.0)


@pytest.mark.parametrize("end", [0.0, 0.049, VDD, VDD - 0.049])
def test_a_node_ending_at_a_rail_is_stuck(end):
    f = powerup_case(ends={"VBP": end})
    assert f["stuck"] == 1 and f["stuck_nodes"] == ["VBP"]
    assert not f["holds"]


@pytest.mark.parametrize("end", [0.051, VDD - 0.051])
def test_a_node_just_clear_of_a_rail_is_not_stuck(end):
    assert powerup_case(ends={"VBP": end})["holds"]


@pytest.mark.parametrize("rail", [0.0, VDD])
def test_a_node_at_the_rail_of_its_own_operating_point_is_not_stuck(rail):
    f = powerup_case(ends={"TAIL": rail}, reference=REFERENCE | {"TAIL": rail})
    assert f["stuck"] == 0 and f["holds"]


def test_a_node_at_the_other_rail_from_its_operating_point_is_stuck():
    f = powerup_case(ends={"TAIL": 0.0}, reference=REFERENCE | {"TAIL": VDD})
    assert f["stuck_nodes"] == ["TAIL"]


@pytest.mark.parametrize("ends", [{"VBP": 0.0, "OUTP": VDD}, {"VBP": VDD, "OUTP": 0.0}])
def test_every_stuck_node_counts(ends):
    f = powerup_case(ends=ends)
    assert f["stuck"] == 2 and sorted(f["stuck_nodes"]) == ["OUTP", "VBP"]


@pytest.mark.parametrize("change, match", [
    ({"reference": {"vout_cm_v": 0.6, "vicm_v": 0.42, "VBP": 0.65, "TAIL": 0.85}}, "no operating point for OUTP"),
    ({"reference": REFERENCE | {"vicm_v": math.nan}}, "not a number"),
    ({"t_end": 2 * startup.TEND}, "before its end"),
    ({"ends": {"VBP": math.nan}}, "not a finite number"),
    ({"cm_extra": lambda time: np.where(time > 19e-6, math.nan, 0.0)}, "not a finite number"),
    ({"t_release": math.nan}, "release time nan is not a number"),
])
def test_power_up_faults_raise(change, match):
    with pytest.raises(MeasureError, match=match):
        powerup_case(**change)


def test_a_power_up_without_watched_nodes_raises():
    time = np.linspace(0.0, 1e-6, 101)
    with pytest.raises(MeasureError, match="no watched node"):
        startup.powerup(time, time, time, {}, VDD, REFERENCE, 1e-6, startup.TRELEASE)


def test_an_empty_power_up_raises():
    with pytest.raises(MeasureError, match="0 time points"):
        startup.powerup([], [], [], {"VBP": []}, VDD, REFERENCE, 1e-6, startup.TRELEASE)


# -----------------------------------------------------------------------------
# Kick on synthetic waveforms
# -----------------------------------------------------------------------------
# A 0.1 ns grid to 1 us with the pulse ending at 7.2 ns, as in the bench.
KICK_TIME = np.linspace(0.0, 1e-6, 10001)
PULSE_END = KICK_TIME[72]


def decaying(decay_ns: float, peak: float = 0.06) -> np.ndarray:
    tau = decay_ns * 1e-9 / math.log(10)
    after = np.clip(KICK_TIME - PULSE_END, 0.0, None)
    return 0.6 + np.where(KICK_TIME >= PULSE_END, peak * np.exp(-after / tau), peak * KICK_TIME / PULSE_END)


def bump(center: float, height: float) -> np.ndarray:
    return height * np.exp(-(((KICK_TIME - center) / 2e-9) ** 2))


@pytest.mark.parametrize("decay_ns, holds", [(99.0, True), (101.0, False)])
def test_decay_limit(decay_ns, holds):
    f = startup.kick(KICK_TIME, decaying(decay_ns), PULSE_END, 1e-6)
    assert f["cm_decay_ns"] == pytest.approx(decay_ns, abs=0.05)
    assert f["cm_peak_mv"] == pytest.approx(60.0, rel=1e-6)
    assert f["holds"] is holds


@pytest.mark.parametrize("pp_mv, holds", [(0.99, True), (1.01, False)])
def test_late_peak_to_peak_limit(pp_mv, holds):
    # 20 MHz ripple: the final span of 49.6 ns holds almost one period
    ripple = pp_mv / 2 * 1e-3 * np.sin(2 * math.pi * 20e6 * KICK_TIME)
    f = startup.kick(KICK_TIME, decaying(30.0) + ripple, PULSE_END, 1e-6)
    assert f["cm_late_pp_mv"] == pytest.approx(pp_mv, rel=1e-3)
    assert f["cm_decay_ns"] < startup.DECAY_MAX_NS
    assert f["holds"] is holds


@pytest.mark.parametrize("first, second", [(10e-3, -20e-3), (-20e-3, 10e-3), (20e-3, -10e-3), (-10e-3, 20e-3)])
def test_the_larger_excursion_is_the_peak_in_either_order(first, second):
    cm = 0.6 + bump(20e-9, first) + bump(40e-9, second)
    f = startup.kick(KICK_TIME, cm, PULSE_END, 1e-6)
    assert f["cm_peak_mv"] == pytest.approx(20.0, rel=1e-3)
    # the later bump leaves the 2 mV band last, about 3 ns after its centre
    assert 40e-9 - PULSE_END < f["cm_decay_ns"] * 1e-9 < 45e-9 - PULSE_END


def test_a_sustained_oscillation_fails_with_the_whole_window():
    cm = 0.6 + 0.05 * np.sin(2 * math.pi * 30e6 * KICK_TIME)
    f = startup.kick(KICK_TIME, cm, PULSE_END, 1e-6)
    assert f["cm_decay_ns"] == pytest.approx((1e-6 - PULSE_END) * 1e9)
    assert f["cm_late_pp_mv"] > 90
    assert not f["holds"]


def test_a_slow_drift_at_the_end_fails_on_the_late_peak_to_peak():
    # 2 mV over the last 250 ns stays inside the 6 mV band, so the decay
    # still holds
    cm = decaying(20.0) + np.where(KICK_TIME > 0.75e-6, (KICK_TIME - 0.75e-6) * 8e3, 0.0)
    f = startup.kick(KICK_TIME, cm, PULSE_END, 1e-6)
    assert f["cm_decay_ns"] < startup.DECAY_MAX_NS
    assert f["cm_late_pp_mv"] == pytest.approx(2.0, rel=0.01)
    assert not f["holds"]


@pytest.mark.parametrize("time, cm, pulse_end, t_end, match", [
    (KICK_TIME, decaying(50.0), 1.2e-6, 1e-6, "not before the run's end"),
    (KICK_TIME[:5001], decaying(50.0)[:5001], PULSE_END, 1e-6, "before its end"),
    (np.array([0.0, 2e-9, 4e-9, 6e-9, 1e-6]), np.array([0.6, 0.61, 0.62, 0.63, 0.6]), PULSE_END, 1e-6,
     "fewer than two points"),
    (KICK_TIME, np.full_like(KICK_TIME, 0.6), PULSE_END, 1e-6, "moved by"),
    (KICK_TIME, np.where(KICK_TIME > 5e-7, np.nan, 0.6), PULSE_END, 1e-6, "not a finite number"),
    (KICK_TIME, decaying(50.0)[:-1], PULSE_END, 1e-6, "values against"),
    (np.array([]), np.array([]), PULSE_END, 1e-6, "0 time points"),
])
def test_kick_faults_raise(time, cm, pulse_end, t_end, match):
    with pytest.raises(MeasureError, match=match):
        startup.kick(time, cm, pulse_end, t_end)


def test_the_pulse_ends_at_the_first_zero_after_it():
    time = np.array([0.0, 5e-9, 5.1e-9, 7.1e-9, 7.2e-9, 8e-9])
    assert startup.pulse_end(time, [0, 0, 5e-5, 5e-5, 0, 0]) == pytest.approx(7.2e-9)


@pytest.mark.parametrize("source, match", [([0, 0, 0, 0, 0, 0], "no pulse"),
                                           ([0, 0, 5e-5, 5e-5, 5e-5, 5e-5], "lasts to the run's end")])
def test_a_missing_or_endless_pulse_raises(source, match):
    with pytest.raises(MeasureError, match=match):
        startup.pulse_end(np.linspace(0, 8e-9, 6), source)


# -----------------------------------------------------------------------------
# Kick through ngspice: RC and lossless LC outputs
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("decay_ns, holds", [(99.0, True), (101.0, False)])
def test_rc_outputs_decay_in_tau_ln_10(tmp_path, needs_ngspice, decay_ns, holds):
    folder = run_case("kick_ideal.sp", tmp_path, tau=decay_ns * 1e-9 / math.log(10), tkick=1e-6)
    f = kick_figures(folder)
    assert f["t_pulse_end_ns"] == pytest.approx(7.2, abs=1e-6)
    assert f["cm_decay_ns"] == pytest.approx(decay_ns, abs=0.3)
    assert f["holds"] == float(holds)


def test_a_lossless_tank_rings_and_fails(tmp_path, needs_ngspice):
    f = kick_figures(run_case("kick_ring.sp", tmp_path))
    assert f["cm_decay_ns"] == pytest.approx(1000 - 7.2, abs=1e-6)
    assert f["cm_late_pp_mv"] > 50
    assert f["holds"] == 0.0


def test_a_kick_run_shorter_than_its_end_raises(tmp_path, needs_ngspice):
    folder = run_case("kick_ideal.sp", tmp_path, tau=20e-9, tkick=0.5e-6)
    with pytest.raises(MeasureError, match="before its end"):
        kick_figures(folder)
    assert kick_figures(folder, tend=0.5e-6)["holds"] == 1.0


# -----------------------------------------------------------------------------
# Raw files
# -----------------------------------------------------------------------------
@pytest.fixture
def kick_raw(tmp_path, needs_ngspice) -> Path:
    return run_case("kick_ideal.sp", tmp_path, tau=20e-9, tkick=1e-6) / "kick.raw"


def test_a_truncated_raw_file_raises(kick_raw):
    kick_raw.write_bytes(kick_raw.read_bytes()[:-100])
    with pytest.raises(MeasureError, match="bytes of data"):
        startup.kick_waves(kick_raw.parent)


def test_a_garbled_raw_file_raises(kick_raw):
    kick_raw.write_bytes(kick_raw.read_bytes().replace(b"No. Points:", b"No. Pts:"))
    with pytest.raises(MeasureError, match="header lacks"):
        startup.kick_waves(kick_raw.parent)


def test_a_missing_raw_file_raises(tmp_path):
    with pytest.raises(MeasureError, match="can't be read"):
        startup.kick_waves(tmp_path)


# -----------------------------------------------------------------------------
# The power-up bench on an ideal block
# -----------------------------------------------------------------------------
# A 3 us run with the release at 0.5 us, so that the late window from 1 us
# lies clear of it.
IDEAL_TEND    = 3e-6
IDEAL_RELEASE = 0.5e-6


@pytest.fixture(scope="module")
def ideal_powerup(tmp_path_factory) -> Path:
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("ideal_powerup")
    run.run("powerup", IDEAL, folder / "powerup", *TT,
            overrides={"tend": IDEAL_TEND, "trelease": IDEAL_RELEASE})
    run.run("powerup_op", IDEAL, folder / "op", *TT)
    return folder


def ideal_args(**change) -> argparse.Namespace:
    return argparse.Namespace(**{"nodes": ",".join(WITHOUT_SU), "tend": IDEAL_TEND, "trelease": IDEAL_RELEASE,
                                 "ref_cm": None, "ref_vicm": None} | change)


def test_the_bench_holds_the_summing_node_cm_at_vicm_and_releases_it(ideal_powerup):
    raw = ngspice.read_raw(ideal_powerup / "powerup" / "powerup.raw")
    time = raw["time"].real
    vin_cm = (raw["v(inp)"] + raw["v(inn)"]).real / 2
    vicm = raw["v(vicm)"].real
    held = int(np.searchsorted(time, IDEAL_RELEASE - 20e-9))
    assert vin_cm[held] == pytest.approx(vicm[held], abs=1e-4)
    assert vin_cm[-1] == pytest.approx(vicm[-1], abs=1e-4)
    assert raw["v(vdd)"][-1].real == pytest.approx(1.2)


def test_an_ideal_block_powers_up_and_holds(ideal_powerup):
    waves = startup.powerup_waves(ideal_powerup / "powerup", WITHOUT_SU)
    vdd = startup.end_value("VDD", waves["time"], waves["vdd"], IDEAL_TEND)
    reference = {"vout_cm_v": 0.6, "vicm_v": 0.35 * 1.2} | startup.node_reference(ideal_powerup / "op", WITHOUT_SU)
    f = startup.powerup(waves["time"], waves["vout_cm"], waves["vicm"], waves["nodes"], vdd, reference,
                        IDEAL_TEND, IDEAL_RELEASE)
    assert abs(f["cm_err_end_mv"]) < 0.1 and abs(f["vicm_err_end_mv"]) < 0.1
    assert f["cm_late_pp_mv"] < 0.01
    assert f["stuck"] == 0 and f["holds"]


def test_a_watched_node_the_block_lacks_raises(ideal_powerup):
    with pytest.raises(MeasureError, match=r"lacks v\(xdut\.su\)"):
        startup.powerup_waves(ideal_powerup / "powerup")
    with pytest.raises(MeasureError, match=r"lacks v\(xdut\.su\)"):
        startup.node_reference(ideal_powerup / "op")


def test_a_kick_raw_file_without_the_pulse_raises(ideal_powerup, tmp_path):
    shutil.copy(ideal_powerup / "powerup" / "powerup.raw", tmp_path / "kick.raw")
    with pytest.raises(MeasureError, match=r"lacks i\(@ikp\[current\]\)"):
        startup.kick_waves(tmp_path)


def test_a_power_up_run_shorter_than_its_end_raises(ideal_powerup):
    waves = startup.powerup_waves(ideal_powerup / "powerup", WITHOUT_SU)
    with pytest.raises(MeasureError, match="before its end"):
        startup.end_value("VDD", waves["time"], waves["vdd"], startup.TEND)


def test_post_prints_end_values_and_errors_against_given_references(ideal_powerup):
    f = post.powerup(ideal_powerup / "powerup", ideal_args(ref_cm=0.59, ref_vicm=0.42))
    assert f["vout_cm_end_v"] == pytest.approx(0.6, abs=1e-4)
    assert f["cm_err_end_mv"] == pytest.approx(10.0, abs=0.1)
    assert f["vbp_end_v"] == pytest.approx(0.55 * 1.2, abs=1e-6)
    assert f["cm_late_pp_mv"] < 0.01
    bare = post.powerup(ideal_powerup / "powerup", ideal_args())
    assert "cm_err_end_mv" not in bare and "vicm_err_end_mv" not in bare
    assert "cm_late_pp_mv" in bare


def test_post_refuses_a_release_inside_the_late_window(ideal_powerup):
    with pytest.raises(MeasureError, match="inside the late window"):
        post.powerup(ideal_powerup / "powerup", ideal_args(trelease=2.5e-6))


def test_post_prints_the_late_peak_to_peak_as_a_figure(ideal_powerup, capsys):
    argv = ["powerup", str(ideal_powerup / "powerup"), "--tend", "3e-6", "--trelease", "0.5e-6",
            "--nodes", ",".join(WITHOUT_SU)]
    assert post.main(argv) == 0
    lines = capsys.readouterr().out.splitlines()
    assert any(line.startswith("cm_late_pp_mv = ") for line in lines)
    assert post.main(argv[:4] + ["--trelease", "2.5e-6"] + argv[6:]) == 1


# -----------------------------------------------------------------------------
# Runner and study
# -----------------------------------------------------------------------------
def test_an_override_replaces_the_deck_s_own_default():
    text = run.deck("powerup", IDEAL, *TT, overrides={"tramp": 1e-6})
    assert ".param tramp   = 1e-06" in text
    assert "= 10n" not in text
    text = run.deck("kick", IDEAL, *TT, overrides={"ikick": 2e-5, "dvicm": 0.01})
    assert ".param ikick = 2e-05" in text and ".param dvicm   = 0.01" in text
    assert "= 50u" not in text


def test_the_study_of_an_ideal_block_holds(tmp_path, needs_ngspice):
    shutil.copy(IDEAL, tmp_path / "ra_cl.spice")
    result = startup.study(tmp_path, jobs=2, points=(TT,), ramps=(10e-9,), nodes=WITHOUT_SU)
    text = startup.report(result)
    assert result["passed"], text
    assert "| tt/27 C/1.2 V | 10 ns | +0.00 | +0.00 | 0.000 | 0 | holds |" in text
    assert text.count("| holds |") == 2
    deck = (tmp_path / "startup" / "powerup_tt_27_1.2_10ns" / "run.sp").read_text()
    assert ".param trelease = 1.5e-05" in deck and ".param greset  = 0.001" in deck


def test_the_command_fails_when_a_watched_node_is_missing(tmp_path, needs_ngspice, capsys):
    # the ideal block has no SU, so every power-up run gives no figures
    shutil.copy(IDEAL, tmp_path / "ra_cl.spice")
    assert cli.main(["startup", str(tmp_path), "--jobs", "4"]) == 1
    text = (tmp_path / "startup.md").read_text()
    assert text.startswith(f"Generated by `liagm startup {tmp_path} --jobs 4`")
    assert text.count("| no figures |") == 10
    assert "lacks v(xdut.su)" in text and text == capsys.readouterr().out


def test_the_study_needs_its_netlist(tmp_path):
    with pytest.raises(MeasureError, match="ra_cl.spice is missing"):
        startup.study(tmp_path)


# -----------------------------------------------------------------------------
# ra_cl, 10 ns ramp
# -----------------------------------------------------------------------------
def test_ra_cl_powers_up_and_recovers_from_a_kick_at_tt():
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make ra_cl first"
    result = startup.study(NETLIST.parent, jobs=3, points=(TT,), ramps=(10e-9,),
                           out=ROOT / "build" / "startup_check")
    assert result["passed"], startup.report(result)


def test_ra_cl_powers_up_at_ss_cold_with_the_summing_nodes_held_weakly_throughout():
    # an earlier sizing relaxed here: the summing nodes, held through only
    # 10 uS, followed the outputs and the pair's tail collapsed
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing: run make ra_cl first")
    out = ROOT / "build" / "startup_check" / "held_10us"
    overrides = {"tramp": 10e-9, "tend": startup.TEND, "greset": 10e-6, "trelease": 2 * startup.TEND}
    run.run("powerup", NETLIST, out / "powerup", *SS_COLD, overrides=overrides)
    ol = run.run("ol", NETLIST, out / "ol", *SS_COLD)
    run.run("powerup_op", NETLIST, out / "op", *SS_COLD)

    waves = startup.powerup_waves(out / "powerup")
    reference = {"vicm_v": ol["vicm_v"], "vout_cm_v": ol["vout_cm_v"]} | startup.node_reference(out / "op")
    vdd = startup.end_value("VDD", waves["time"], waves["vdd"], startup.TEND)
    f = startup.powerup(waves["time"], waves["vout_cm"], waves["vicm"], waves["nodes"], vdd, reference,
                        startup.TEND, overrides["trelease"])
    assert f["holds"], f
