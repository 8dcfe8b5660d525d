# =============================================================================
# test_measure.py  loop, settling and swing measures on ideal circuits
# =============================================================================
import argparse
import json
import math
from pathlib import Path

import numpy as np
import pytest

from liagm import ngspice
from liagm.bench import measure, post, vicm
from liagm.bench.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
# The spec's band is 0.1 % of the final value; the bench steps between
# -0.4 and +0.4 V, so a first-order edge of 0.8 V settles in tau ln 2000.
LN_2000 = math.log(2000)


def run_case(name: str, folder: Path, **params) -> Path:
    title, _, body = (CASES / name).read_text().partition("\n")
    head = "".join(f".param {k} = {v:.12g}\n" for k, v in params.items())
    ngspice.run(f"{title}\n{head}{body}", folder)
    return folder


def loop_figures(folder: Path) -> dict:
    return post.loop(folder, argparse.Namespace())


def step_figures(folder: Path, vstep: float = 0.8, dc: Path = CASES / "step_ideal_dc.json") -> dict:
    return post.step(folder, argparse.Namespace(vstep=vstep, corner="tt", temp=27.0, vdd=1.2, dc=dc))


def three_pole(freq, t0, poles):
    s = 1j * np.asarray(freq)
    t = t0 * np.ones_like(s)
    for p in poles:
        t = t / (1 + s / p)
    return t


# -----------------------------------------------------------------------------
# Loop gain by double injection
# -----------------------------------------------------------------------------
def test_two_pole_loop_gives_its_hand_margin(tmp_path, needs_ngspice):
    # T = 1000 / ((1 + jf/f1)(1 + jf/f2)), f2 = 100 MHz, f1 = sqrt(2) f2 / 1000:
    # |T(f2)| = 1000 / (sqrt(1 + 500000) sqrt(2)) = 1.0000, so the crossover
    # is f2 and PM = 180 - (90 - atan(f1/f2)) - 45 = 45.081 deg.
    # The CM loop, T = 10 / (1 + jf/1 MHz), crosses at sqrt(99) MHz = 9.950 MHz
    # with PM = 180 - atan(9.950) = 95.739 deg.
    folder = run_case("loop_ideal.sp", tmp_path, t0_dm=1000, f1=141.421356e3, f2=100e6, f3=1e15,
                      t0_cm=10, fc=1e6)
    f = loop_figures(folder)
    assert f["ugf_mhz"] == pytest.approx(100.0, rel=0.005)
    assert f["pm_deg"] == pytest.approx(45.081, abs=0.2)
    assert f["cm_ugf_mhz"] == pytest.approx(9.950, rel=0.005)
    assert f["cm_pm_deg"] == pytest.approx(95.739, abs=0.2)


def test_unstable_three_pole_loop_gives_a_negative_margin(tmp_path, needs_ngspice):
    # 1000 over poles at 1, 10 and 10 MHz: the phase passes -180 deg near
    # 10.5 MHz with |T| near 45, so the loop crosses well beyond it
    folder = run_case("loop_ideal.sp", tmp_path, t0_dm=1000, f1=1e6, f2=10e6, f3=10e6,
                      t0_cm=10, fc=1e6)
    f = loop_figures(folder)
    freq = np.logspace(5, 9, 200001)
    t = three_pole(freq * 2 * np.pi, 1000, [2 * np.pi * 1e6, 2 * np.pi * 10e6, 2 * np.pi * 10e6])
    k = int(np.flatnonzero(np.abs(t) < 1)[0])
    hand_pm = 180 - math.degrees(math.atan(freq[k] / 1e6) + 2 * math.atan(freq[k] / 10e6))
    assert hand_pm < -30
    assert f["ugf_mhz"] == pytest.approx(freq[k] / 1e6, rel=0.01)
    assert f["pm_deg"] == pytest.approx(hand_pm, abs=0.5)


def test_loop_that_never_reaches_one_gives_zero_crossover_and_margin(tmp_path, needs_ngspice):
    folder = run_case("loop_ideal.sp", tmp_path, t0_dm=0.5, f1=1e6, f2=1e15, f3=1e15,
                      t0_cm=10, fc=1e6)
    f = loop_figures(folder)
    assert f["ugf_mhz"] == 0.0
    assert f["pm_deg"] == 0.0


@pytest.mark.parametrize("lead", [1e-4, -1e-4])
def test_positive_feedback_at_dc_gives_a_failing_margin(lead):
    # T = -100 / (1 + jf/1 MHz) latches (1 + T has a root at +99 MHz); a
    # hair of lead or lag at the lowest frequency must not turn its phase
    # start from -180 to +180 deg, which would read as a 270 deg margin
    freq = np.logspace(1, 10, 451)
    t = -100 / (1 + 1j * freq / 1e6) * np.exp(1j * lead)
    ugf, pm = measure.loop_crossing(freq, t)
    assert ugf == pytest.approx(100e6, rel=0.01)
    assert pm < 0


def test_crossing_above_the_sweep_reports_the_top():
    freq = np.logspace(1, 10, 451)
    ugf, pm = measure.loop_crossing(freq, 1e9 / (1 + 1j * freq / 1e3))
    assert ugf == pytest.approx(1e10)
    assert pm == pytest.approx(90.0, abs=0.1)


def test_a_loop_that_crosses_again_takes_its_worst_margin():
    # one pole at 1 MHz crosses down at 100 MHz with 90 deg; a resonance
    # at 1 GHz (Q 50) lifts |T| above one again and crosses down with the
    # phase past -180 deg, so the worst margin is negative
    freq = np.logspace(6, 10, 4001)
    s = 1j * freq / 1e9
    t = 100 / (1 + 1j * freq / 1e6) / (1 + s / 50 + s * s)
    ugf, pm = measure.loop_crossing(freq, t)
    assert ugf == pytest.approx(100e6, rel=0.02)
    assert pm < 0


def test_crossing_after_a_rise_through_one_is_the_first_downward():
    # T = 0.5 (1 + jf/1 kHz) / (1 + jf/1 MHz)^2 starts at 0.5, rises through
    # one near 1.7 kHz and falls through it where 0.5 f/1e3 (1e6/f)^2 = 1,
    # at 500 MHz
    freq = np.logspace(1, 10, 2001)
    s = 1j * freq
    ugf, _ = measure.loop_crossing(freq, 0.5 * (1 + s / 1e3) / (1 + s / 1e6) ** 2)
    assert ugf == pytest.approx(5e8, rel=0.01)


def test_wrapped_phase_is_unwrapped_from_the_lowest_frequency():
    # 1e4 over three poles at 1 kHz: (1 + x^2)^1.5 = 1e4 at x = 21.52, where
    # the phase is -3 atan(21.52) = -262.0 deg, so PM = -82.0 deg; a wrapped
    # phase would read +98 deg
    freq = np.logspace(1, 7, 601)
    t = 1e4 / (1 + 1j * freq / 1e3) ** 3
    ugf, pm = measure.loop_crossing(freq, t)
    assert ugf == pytest.approx(21.52e3, rel=0.005)
    assert pm == pytest.approx(-82.0, abs=0.3)


@pytest.mark.parametrize("freq, t, match", [
    ([1.0, 2.0], [1.0 + 0j], "frequencies against"),
    ([1.0, 2.0, 3.0], [2.0, np.nan, 0.5], "not a finite number"),
    ([1.0, 3.0, 2.0], [2.0, 1.0, 0.5], "do not rise"),
])
def test_a_garbled_loop_gain_fails(freq, t, match):
    with pytest.raises(MeasureError, match=match):
        measure.loop_crossing(np.array(freq), np.array(t, dtype=complex))


def test_double_injection_returns_the_true_loop_gain_of_a_loaded_driver():
    # driver a, output resistance over load resistance rho: Tv = a + rho,
    # Ti = (a + 1) / rho, and the true loop gain is a / (1 + rho)
    a, rho = 40.0 + 30.0j, 0.1
    # voltage run: v_f = 1, v_r = -(a + rho); current run: i(Vz) such that
    # -i_r / (1 + i_r) = Ti with i_r = -i(Vz)
    t_i = (a + 1) / rho
    i_r = -t_i / (1 + t_i)
    one = np.array([1.0 + 0j])
    v_run = {"r": (-(a + rho) * one, (a + rho) * one), "f": (one, -one)}
    i_run = {"iz": (-i_r * one, i_r * one)}
    t = measure.double_injection(v_run, i_run, "dm")
    assert t[0] == pytest.approx(a / (1 + rho))


# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------
def test_first_order_step_settles_in_tau_ln_2000(tmp_path, needs_ngspice):
    folder = run_case("step_ideal.sp", tmp_path, tau_rise=2e-9, tau_fall=2e-9)
    f = step_figures(folder)
    assert f["tsettle_rise_ns"] == pytest.approx(2 * LN_2000, rel=0.02)
    assert f["tsettle_fall_ns"] == pytest.approx(2 * LN_2000, rel=0.02)


@pytest.mark.parametrize("rise, fall", [(3e-9, 1.5e-9), (1.5e-9, 3e-9)])
def test_the_slower_edge_is_the_figure_in_either_order(tmp_path, needs_ngspice, rise, fall):
    folder = run_case("step_ideal.sp", tmp_path, tau_rise=rise, tau_fall=fall)
    f = step_figures(folder)
    assert f["tsettle_rise_ns"] == pytest.approx(rise * 1e9 * LN_2000, rel=0.02)
    assert f["tsettle_fall_ns"] == pytest.approx(fall * 1e9 * LN_2000, rel=0.02)
    assert f["tsettle_ns"] == pytest.approx(max(rise, fall) * 1e9 * LN_2000, rel=0.02)


def test_stack_margin_of_the_ideal_step_is_the_hand_figure(tmp_path, needs_ngspice):
    # rising end: OUTP at 0.8 V leaves M7P 1.0 - 0.8 = 0.2 V against a Vdsat
    # of 0.16 V, the least of the stack; falling end: M7N keeps 0.2 - 0.13
    folder = run_case("step_ideal.sp", tmp_path, tau_rise=2e-9, tau_fall=2e-9)
    assert step_figures(folder)["stack_margin_mv"] == pytest.approx(40.0, abs=0.2)


def test_stack_margin_takes_the_worse_end_in_either_order(tmp_path, needs_ngspice):
    folder = run_case("step_ideal.sp", tmp_path / "run", tau_rise=2e-9, tau_fall=2e-9)
    data = json.loads((CASES / "step_ideal_dc.json").read_text())
    data["points"][0]["ends"]["-0.4"]["M7N"]["vdsat"] = 0.17
    dc = tmp_path / "dc.json"
    dc.write_text(json.dumps(data))
    assert step_figures(folder, dc=dc)["stack_margin_mv"] == pytest.approx(30.0, abs=0.2)


@pytest.mark.parametrize("edit, says", [
    (lambda d: d.update(points=[]), "has no point"),
    (lambda d: d["points"][0]["ends"].pop("+0.4"), "no output held at"),
    (lambda d: d["points"][0]["ends"]["+0.4"].pop("M6N"), "no Vdsat of M6N"),
])
def test_a_dc_record_without_the_stack_fails(tmp_path, needs_ngspice, edit, says):
    folder = run_case("step_ideal.sp", tmp_path / "run", tau_rise=2e-9, tau_fall=2e-9)
    data = json.loads((CASES / "step_ideal_dc.json").read_text())
    edit(data)
    dc = tmp_path / "dc.json"
    dc.write_text(json.dumps(data))
    with pytest.raises(MeasureError, match=says):
        step_figures(folder, dc=dc)


def test_a_missing_or_garbled_dc_record_fails(tmp_path, needs_ngspice):
    folder = run_case("step_ideal.sp", tmp_path / "run", tau_rise=2e-9, tau_fall=2e-9)
    with pytest.raises(MeasureError, match="can't be read"):
        step_figures(folder, dc=tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{ points")
    with pytest.raises(MeasureError, match="can't be read"):
        step_figures(folder, dc=tmp_path / "bad.json")


def test_a_step_without_its_point_fails(tmp_path, needs_ngspice):
    folder = run_case("step_ideal.sp", tmp_path, tau_rise=2e-9, tau_fall=2e-9)
    args = argparse.Namespace(vstep=0.8, corner=None, temp=27.0, vdd=1.2, dc=CASES / "step_ideal_dc.json")
    with pytest.raises(MeasureError, match="PVT point"):
        post.step(folder, args)


def test_stack_margin_picks_the_least_device_in_either_window():
    # two windows, the first with the P side high, the second with it low;
    # the least margin is M8N's in the first or M5P's in the second
    time = np.linspace(0.0, 2.0, 201)
    first = time <= 1.0
    nodes = {"OUTP": np.where(first, 0.8, 0.4), "OUTN": np.where(first, 0.4, 0.8), "VDD": np.full_like(time, 1.2),
             "N5P": np.full_like(time, 0.17), "N5N": np.full_like(time, 0.17),
             "N8P": np.full_like(time, 1.0), "N8N": np.full_like(time, 1.0)}
    loose = {f"M{k}{side}": 0.05 for k in (5, 6, 7, 8) for side in "PN"}
    for worse_first in (True, False):
        a, b = dict(loose), dict(loose)
        (a if worse_first else b)["M8N" if worse_first else "M5P"] = 0.18
        (b if worse_first else a)["M7N"] = 0.13
        margin, device, _ = measure.stack_margin(time, nodes, [(0.0, 1.0, a), (1.0, 2.0, b)])
        assert device == ("M8N" if worse_first else "M5P")
        assert margin == pytest.approx(0.02 if worse_first else -0.01, abs=1e-9)


def test_stack_margin_without_a_node_fails():
    time = np.linspace(0.0, 1.0, 11)
    nodes = {"OUTP": np.full_like(time, 0.8), "OUTN": np.full_like(time, 0.4), "VDD": np.full_like(time, 1.2)}
    with pytest.raises(MeasureError, match="no waveform of N5P"):
        measure.stack_margin(time, nodes, [(0.0, 1.0, {})])
    with pytest.raises(MeasureError, match="no window"):
        measure.stack_margin(time, nodes, [])


def test_worst_edge_in_both_orders():
    assert measure.worst_edge(12.0, 9.0) == 12.0
    assert measure.worst_edge(9.0, 12.0) == 12.0
    with pytest.raises(MeasureError):
        measure.worst_edge(math.nan, 9.0)


def test_settling_just_inside_and_just_outside_the_band():
    # a 1 V ramp from 10 to 11 ns enters the 1 mV band at 10.999 ns; a bump
    # of 0.9 mV at 19 to 21 ns stays inside it, one of 1.1 mV leaves it
    time = np.linspace(0, 100e-9, 10001)
    y = np.clip((time - 10e-9) / 1e-9, 0.0, 1.0)
    bump = (time > 19e-9) & (time < 21e-9)
    y_in = np.where(bump, 1.0009, y)
    y_out = np.where(bump, 1.0011, y)
    assert measure.settle_time(time, y_in, 10e-9, 100e-9, 1.0) == pytest.approx(0.999e-9, abs=0.01e-9)
    assert measure.settle_time(time, y_out, 10e-9, 100e-9, 1.0) == pytest.approx(11e-9, abs=0.02e-9)


def test_a_slow_tail_still_drifting_at_the_end_takes_the_whole_window():
    # 1 ns main edge plus 0.5 % of the step in a 25 ns tail: the mean of the
    # last 5 ns sits 0.5 mV below the true final value, and the means of the
    # last two 5 ns spans differ by 0.005 (e^-2.1 - e^-2.3) = 0.11 mV, more
    # than a tenth of the 1 mV band
    time = np.linspace(0, 70e-9, 70001)
    rel = np.clip(time - 10e-9, 0, None)
    y = np.where(time < 10e-9, 0.0, 1.0 - 0.995 * np.exp(-rel / 1e-9) - 0.005 * np.exp(-rel / 25e-9))
    assert measure.settle_time(time, y, 10e-9, 70e-9, 1.0) == pytest.approx(60e-9)


def test_a_tail_settled_before_the_end_is_measured():
    # 0.2 % in a 5 ns tail is steady by the end; 0.998 e^-t + 0.002 e^-t/5
    # (t in ns) falls to the 1 mV band at t = 7.497 ns, by iteration
    time = np.linspace(0, 70e-9, 70001)
    rel = np.clip(time - 10e-9, 0, None)
    y = np.where(time < 10e-9, 0.0, 1.0 - 0.998 * np.exp(-rel / 1e-9) - 0.002 * np.exp(-rel / 5e-9))
    assert measure.settle_time(time, y, 10e-9, 70e-9, 1.0) == pytest.approx(7.497e-9, rel=0.01)


def test_an_output_that_never_moves_takes_the_whole_window():
    time = np.linspace(0, 100e-9, 1001)
    assert measure.settle_time(time, np.zeros_like(time), 10e-9, 100e-9, 0.8) == pytest.approx(90e-9)


def test_an_output_still_ringing_at_the_end_takes_the_whole_window():
    time = np.linspace(0, 100e-9, 10001)
    y = np.where(time < 10e-9, 0.0, 1.0 + 0.01 * np.sin(2 * np.pi * 1e9 * time))
    assert measure.settle_time(time, y, 10e-9, 100e-9, 1.0) == pytest.approx(90e-9, abs=0.02e-9)


def test_a_window_outside_the_run_fails():
    time = np.linspace(0, 50e-9, 101)
    with pytest.raises(MeasureError, match="outside the run"):
        measure.settle_time(time, np.ones_like(time), 10e-9, 60e-9, 0.8)


# -----------------------------------------------------------------------------
# Waveform files
# -----------------------------------------------------------------------------
def test_a_truncated_waveform_file_fails(tmp_path, needs_ngspice):
    folder = run_case("step_ideal.sp", tmp_path, tau_rise=2e-9, tau_fall=2e-9)
    raw = folder / "step.raw"
    raw.write_bytes(raw.read_bytes()[:-100])
    with pytest.raises(ngspice.NgspiceError, match="bytes of data"):
        step_figures(folder)
    assert post.main(["step", str(folder), "--vstep", "0.8"]) == 1


def test_a_garbled_waveform_header_fails(tmp_path, needs_ngspice):
    folder = run_case("step_ideal.sp", tmp_path, tau_rise=2e-9, tau_fall=2e-9)
    raw = folder / "step.raw"
    raw.write_bytes(raw.read_bytes().replace(b"No. Points:", b"No. Pints:", 1))
    with pytest.raises(ngspice.NgspiceError, match="point count"):
        step_figures(folder)


def test_a_waveform_file_without_its_vector_fails(tmp_path, needs_ngspice):
    folder = run_case("step_ideal.sp", tmp_path, tau_rise=2e-9, tau_fall=2e-9)
    raw = folder / "step.raw"
    raw.write_bytes(raw.read_bytes().replace(b"v(inn)", b"v(xxx)", 1))
    with pytest.raises(MeasureError, match="lacks v\\(inn\\)"):
        step_figures(folder)


def test_a_missing_waveform_file_fails(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="can't be read"):
        loop_figures(tmp_path)
    assert post.main(["loop", str(tmp_path)]) == 1


def test_a_step_without_its_size_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VSTEP_OUT", raising=False)
    assert post.main(["step", str(tmp_path)]) == 1


# -----------------------------------------------------------------------------
# Swing
# -----------------------------------------------------------------------------
def tanh_stage(vs: float, gain: float, points: int = 2001):
    # vod = vs tanh(gain vid / vs): the incremental gain is
    # gain (1 - (vod/vs)^2), half its peak (6.02 dB) at |vod| = vs / sqrt(2)
    # and 10^(-6/20) of it at |vod| = vs sqrt(1 - 0.50119) = 0.70626 vs
    vod = np.linspace(-0.999 * vs, 0.999 * vs, points)
    vid = vs / gain * np.arctanh(vod / vs)
    return vod, vid


def test_swing_of_a_tanh_stage_matches_the_hand_figure():
    vod, vid = tanh_stage(1.0, 1000.0)
    assert measure.swing(vod, vid) == pytest.approx(2 * 0.70626, rel=0.005)


def test_swing_is_the_same_swept_down():
    vod, vid = tanh_stage(1.0, 1000.0)
    assert measure.swing(vod[::-1], vid[::-1]) == pytest.approx(2 * 0.70626, rel=0.005)


def test_swing_ignores_a_clamped_servo_at_the_ends():
    vod, vid = tanh_stage(1.0, 1000.0)
    vod = np.concatenate([np.full(50, vod[0]), vod, np.full(50, vod[-1])])
    vid = np.concatenate([np.full(50, -0.2), vid, np.full(50, 0.2)])
    assert measure.swing(vod, vid) == pytest.approx(2 * 0.70626, rel=0.005)


def test_swing_ignores_rounding_at_a_clamped_end():
    # at a clamp the output still creeps by 20 uV while the input moves by
    # a rounding step of 5.5e-17 V; that is no gain of 4e11
    vod, vid = tanh_stage(1.0, 1000.0)
    vod = np.concatenate([[vod[0] - 2.2e-5], vod])
    vid = np.concatenate([[vid[0] - 5.5e-17], vid])
    assert measure.swing(vod, vid) == pytest.approx(2 * 0.70626, rel=0.005)


@pytest.mark.parametrize("spike", [0, 1])
def test_swing_ignores_one_noisy_step_near_the_middle(spike):
    # the input of a real sweep moves a few uV a step, so one step's gain
    # can read 60 % high and its neighbour 30 % low, in either order; the
    # old figure stopped at that step (0.036 Vpp at ff/-40 C/1.32 V)
    vod, vid = tanh_stage(1.0, 1000.0, points=201)
    step = np.diff(vid)
    k = 130
    high, low = (k, k + 1) if spike == 0 else (k + 1, k)
    step[high] /= 1.6
    step[low] /= 0.7
    vid = np.concatenate([[vid[0]], vid[0] + np.cumsum(step)])
    assert measure.swing(vod, vid) == pytest.approx(2 * 0.70626, rel=0.01)


def test_swing_of_a_flat_output_fails():
    with pytest.raises(MeasureError, match="zero everywhere"):
        measure.swing(np.zeros(10), np.linspace(-1, 1, 10))


# -----------------------------------------------------------------------------
# Input CM window and tolerance
# -----------------------------------------------------------------------------
def linear_window(low_mv: float, high_mv: float):
    # pair headroom rises and tail headroom falls by 1 mV per mV of dvicm,
    # each crossing its floor at the given offsets
    sweep = np.linspace(-0.25, 0.25, 501)
    vsd_p = vicm.VSD_PAIR_MIN + (sweep - low_mv * 1e-3)
    vsd_tail = vicm.VSD_TAIL_MIN - (sweep - high_mv * 1e-3)
    return sweep, vsd_tail, vsd_p, vsd_p


def test_window_edges_are_where_the_headroom_runs_out():
    lo, hi = vicm.window(*linear_window(-71.1, 70.9))
    assert lo == pytest.approx(-0.0711, abs=1e-6)
    assert hi == pytest.approx(0.0709, abs=1e-6)


def test_window_just_inside_and_just_outside_zero():
    lo, hi = vicm.window(*linear_window(-0.5, 30.0))
    assert lo == pytest.approx(-0.0005, abs=1e-6)
    assert vicm.window(*linear_window(0.5, 30.0)) == (0.0, 0.0)


def test_window_runs_to_the_sweep_end_when_the_headroom_lasts():
    lo, hi = vicm.window(*linear_window(-92.9, 400.0))
    assert hi == pytest.approx(0.25)


def test_the_tolerance_is_the_worse_end_in_either_order():
    wide, narrow = (-0.09, 0.25), (-0.07, 0.05)
    assert vicm.tolerance({"a": wide, "b": narrow}, 0.0) == pytest.approx(0.05)
    assert vicm.tolerance({"a": narrow, "b": wide}, 0.0) == pytest.approx(0.05)
    assert vicm.tolerance({"a": narrow}, 0.01) == pytest.approx(0.05 - vicm.SPREAD * 0.01)


@pytest.mark.parametrize("sweep, match", [
    (np.linspace(0.25, -0.25, 501), "does not rise"),
    (np.linspace(0.01, 0.25, 501), "does not span 0"),
])
def test_a_garbled_window_sweep_fails(sweep, match):
    _, tail, pair, _ = linear_window(-50, 50)
    with pytest.raises(MeasureError, match=match):
        vicm.window(sweep, tail, pair, pair)


def test_a_tolerance_without_windows_or_with_a_bad_spread_fails():
    with pytest.raises(MeasureError):
        vicm.tolerance({}, 0.01)
    with pytest.raises(MeasureError):
        vicm.tolerance({"a": (-0.05, 0.05)}, math.nan)


def test_the_vicm_study_of_a_missing_build_fails(tmp_path, capsys):
    from liagm import cli
    assert cli.main(["vicm", str(tmp_path / "nothing")]) == 1
    assert "is missing" in capsys.readouterr().err
