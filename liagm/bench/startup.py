# =============================================================================
# startup.py  power-up from 0 V and CM recovery after a kick
# =============================================================================
from __future__ import annotations

import math
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path
from time import monotonic

import numpy as np

from liagm import ngspice
from liagm.bench import run
from liagm.bench.measure import MeasureError, window_mean

POINTS = (("tt", 27.0, 1.2), ("ss", -40.0, 1.08), ("ss", -40.0, 1.32),
          ("ff", 125.0, 1.08), ("ff", 125.0, 1.32))
RAMPS  = (1e-6, 10e-9)

# power-up
TEND          = 20e-6
GRESET        = 1e-3
TRELEASE      = 15e-6
END_SPAN      = 100e-9
CM_LATE_SPAN  = 2e-6
CM_ERR_MAX_MV = 25.0
RAIL_BAND     = 0.05
WATCHED       = ("VBP", "VBPC", "VBNC", "XP", "XN", "TAIL", "G2", "G4", "SU", "VICM", "OUTP", "OUTN")
PINS          = ("VICM", "OUTP", "OUTN")

# kick
IKICK          = 50e-6
TKICK          = 1e-6
DECAY_SHARE    = 0.10
FINAL_SHARE    = 0.05
LATE_SHARE     = 0.25
DECAY_MAX_NS   = 100.0
KICK_MIN       = 1e-6       # V, below it the pulse did not reach the outputs

# late peak-to-peak, power-up and kick
LATE_PP_MAX_MV = 1.0

# The reset opens on a tanh of 2 ns and is down to 2e-9 of greset only 20 ns
# past trelease, so the late window is kept that far from the release.
RELEASE_EDGE   = 20e-9


def label(point) -> str:
    corner, temp, vdd = point
    return f"{corner}/{temp:g} C/{vdd:g} V"


def span(seconds: float) -> str:
    return f"{seconds * 1e6:g} us" if seconds >= 1e-6 else f"{seconds * 1e9:g} ns"


def vector(node: str) -> str:
    """The raw file's name of a watched node: a pin of the block at the
    top level, any other node inside Xdut."""
    return f"v({node.lower()})" if node.upper() in PINS else f"v(xdut.{node.lower()})"


# -----------------------------------------------------------------------------
# Checks on a waveform
# -----------------------------------------------------------------------------
def _timebase(name: str, time, t_end: float, first: float) -> np.ndarray:
    time = np.asarray(time, dtype=float)
    if len(time) < 2:
        raise MeasureError(f"{name}: {len(time)} time points")
    if not np.all(np.isfinite(time)):
        raise MeasureError(f"{name}: a time point is not a finite number")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{name}: time runs backwards")
    if not math.isfinite(t_end) or time[-1] < t_end * (1 - 1e-9):
        raise MeasureError(f"{name}: the run ended at {time[-1]:g} s, before its end at {t_end:g} s")
    if not time[0] < first:
        raise MeasureError(f"{name}: the run starts at {time[0]:g} s, after {first:g} s")
    return time


def _wave(name: str, time: np.ndarray, y) -> np.ndarray:
    y = np.asarray(y, dtype=float)
    if y.shape != time.shape:
        raise MeasureError(f"{name}: {len(y)} values against {len(time)} time points")
    if not np.all(np.isfinite(y)):
        raise MeasureError(f"{name}: a value is not a finite number")
    return y


# -----------------------------------------------------------------------------
# Power-up
# -----------------------------------------------------------------------------
def end_value(name: str, time, y, t_end: float) -> float:
    """The mean of y over the last END_SPAN before t_end."""
    time = _timebase(name, time, t_end, t_end - END_SPAN)
    return window_mean(time, _wave(name, time, y), t_end - END_SPAN, t_end)


def late_swing(time, vout_cm, t_end: float, t_release: float) -> float:
    """Peak-to-peak (mV) of the output CM over the last CM_LATE_SPAN before
    t_end. The window must lie after the release of the summing nodes at
    t_release. A release past the end leaves the reset closed over the whole
    window, which is then read as it is."""
    start = t_end - CM_LATE_SPAN
    time = _timebase("power-up", time, t_end, t_end - END_SPAN)
    vout_cm = _wave("output CM", time, vout_cm)
    if not time[0] < start:
        raise MeasureError(f"power-up: the run from {time[0]:g} s to {t_end:g} s is too short for a late "
                           f"window of {span(CM_LATE_SPAN)}")
    if not math.isfinite(t_release):
        raise MeasureError(f"power-up: the release time {t_release!r} is not a number")
    if start - RELEASE_EDGE < t_release < t_end + RELEASE_EDGE:
        raise MeasureError(f"power-up: the summing nodes are released at {t_release:g} s, inside the late "
                           f"window from {start:g} s to {t_end:g} s or within {span(RELEASE_EDGE)} of it")

    late = (time >= start) & (time <= t_end)
    if np.count_nonzero(late) < 2:
        raise MeasureError(f"power-up: fewer than two points in the last {span(CM_LATE_SPAN)}")
    return float(np.ptp(vout_cm[late])) * 1e3


def powerup(time, vout_cm, vicm, nodes: dict, vdd: float, reference: dict, t_end: float,
            t_release: float) -> dict:
    """Output CM and VICM errors (mV) at the end of a power-up run, each the
    mean over its last END_SPAN against the operating point's, the output
    CM's late peak-to-peak (late_swing), and the watched nodes stuck at a
    rail. A node is stuck when its mean over the same span lies within
    RAIL_BAND of VSS or of vdd while its operating point does not lie that
    close to the same rail. reference holds vout_cm_v, vicm_v and every
    node's operating point by name."""
    time = _timebase("power-up", time, t_end, t_end - END_SPAN)
    if not nodes:
        raise MeasureError("power-up: no watched node")
    if not math.isfinite(vdd) or vdd <= 2 * RAIL_BAND:
        raise MeasureError(f"power-up: the supply at the end, {vdd!r} V, is no supply")
    for key in ("vout_cm_v", "vicm_v", *nodes):
        if key not in reference:
            raise MeasureError(f"power-up: no operating point for {key}")
        if not math.isfinite(reference[key]):
            raise MeasureError(f"power-up: the operating point of {key} is not a number")

    cm_err = (end_value("output CM", time, vout_cm, t_end) - reference["vout_cm_v"]) * 1e3
    vicm_err = (end_value("VICM", time, vicm, t_end) - reference["vicm_v"]) * 1e3
    late_pp = late_swing(time, vout_cm, t_end, t_release)
    stuck = []
    for name, y in nodes.items():
        final, op = end_value(name, time, y, t_end), reference[name]
        if any(abs(final - rail) <= RAIL_BAND < abs(op - rail) for rail in (0.0, vdd)):
            stuck.append(name)
    holds = (abs(cm_err) <= CM_ERR_MAX_MV and abs(vicm_err) <= CM_ERR_MAX_MV
             and late_pp <= LATE_PP_MAX_MV and not stuck)
    return {"cm_err_end_mv": cm_err, "vicm_err_end_mv": vicm_err, "cm_late_pp_mv": late_pp,
            "stuck": len(stuck), "stuck_nodes": stuck, "holds": holds}


# -----------------------------------------------------------------------------
# Kick
# -----------------------------------------------------------------------------
def kick(time, cm, t_pulse_end: float, t_end: float) -> dict:
    """Recovery of the output CM after a pulse that ends at t_pulse_end,
    over the window from there to t_end. The final value is the mean of
    the window's last FINAL_SHARE. cm_peak_mv is the largest deviation
    from it after the pulse, cm_decay_ns the time until the deviation stays
    within DECAY_SHARE of that peak, cm_late_pp_mv the peak-to-peak over
    the window's last LATE_SHARE. A CM still outside the band within the
    span of its final mean rings or drifts, and gives the whole window."""
    if not math.isfinite(t_pulse_end) or not t_pulse_end < t_end:
        raise MeasureError(f"kick: the pulse ends at {t_pulse_end:g} s, not before the run's end {t_end:g} s")
    time = _timebase("kick", time, t_end, t_pulse_end)
    cm = _wave("kick", time, cm)
    window = t_end - t_pulse_end
    after = (time >= t_pulse_end) & (time <= t_end)
    if np.count_nonzero(after) < 2:
        raise MeasureError(f"kick: fewer than two points between the pulse's end {t_pulse_end:g} s "
                           f"and {t_end:g} s")

    final = window_mean(time, cm, t_end - FINAL_SHARE * window, t_end)
    late = (time >= t_end - LATE_SHARE * window) & (time <= t_end)
    if np.count_nonzero(late) < 2:
        raise MeasureError(f"kick: fewer than two points in the last {LATE_SHARE:.0%} of the window")
    late_pp = float(np.ptp(cm[late]))
    tt, deviation = time[after], np.abs(cm[after] - final)
    peak = float(deviation.max())
    if peak < KICK_MIN:
        raise MeasureError(f"kick: the CM moved by {peak:.3g} V after the pulse, less than {KICK_MIN:g} V")

    band = DECAY_SHARE * peak
    if np.any(deviation[tt >= t_end - FINAL_SHARE * window] > band):
        decay = window
    else:
        k = int(np.flatnonzero(deviation > band)[-1])
        over = deviation - band
        share = over[k] / (over[k] - over[k + 1])
        decay = float(tt[k] + share * (tt[k + 1] - tt[k]) - t_pulse_end)
    decay_ns, late_pp_mv = decay * 1e9, late_pp * 1e3
    return {"cm_peak_mv": peak * 1e3, "cm_decay_ns": decay_ns, "cm_late_pp_mv": late_pp_mv,
            "holds": decay_ns <= DECAY_MAX_NS and late_pp_mv <= LATE_PP_MAX_MV}


def pulse_end(time, source) -> float:
    """The first time point after the last nonzero sample of a pulse."""
    time, source = np.asarray(time, dtype=float), np.abs(np.asarray(source, dtype=float))
    if len(source) == 0 or not np.all(np.isfinite(source)) or source.max() == 0:
        raise MeasureError("kick: the source carries no pulse")
    k = int(np.flatnonzero(source > 1e-6 * source.max())[-1])
    if k == len(source) - 1:
        raise MeasureError(f"kick: the pulse lasts to the run's end at {time[-1]:g} s")
    return float(time[k + 1])


# -----------------------------------------------------------------------------
# Raw files
# -----------------------------------------------------------------------------
def _vectors(path: Path, need) -> dict:
    try:
        raw = ngspice.read_raw(path)
    except ngspice.NgspiceError as err:
        raise MeasureError(str(err)) from None
    missing = [k for k in need if k not in raw]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return {k: raw[k].real for k in need}


def powerup_waves(folder: Path, nodes=WATCHED) -> dict:
    raw = _vectors(Path(folder) / "powerup.raw",
                   ("time", "v(outp)", "v(outn)", "v(vicm)", "v(vdd)", *map(vector, nodes)))
    return {"time": raw["time"], "vout_cm": (raw["v(outp)"] + raw["v(outn)"]) / 2, "vicm": raw["v(vicm)"],
            "vdd": raw["v(vdd)"], "nodes": {n: raw[vector(n)] for n in nodes}}


def node_reference(folder: Path, nodes=WATCHED) -> dict:
    raw = _vectors(Path(folder) / "powerup_op.raw", tuple(map(vector, nodes)))
    found = {}
    for n in nodes:
        y = raw[vector(n)]
        if len(y) != 1 or not math.isfinite(y[0]):
            raise MeasureError(f"{folder}: the operating point of {n} is {len(y)} values, not one number")
        found[n] = float(y[0])
    return found


def kick_waves(folder: Path) -> dict:
    raw = _vectors(Path(folder) / "kick.raw", ("time", "v(outp)", "v(outn)", "i(@ikp[current])"))
    return {"time": raw["time"], "cm": (raw["v(outp)"] + raw["v(outn)"]) / 2,
            "t_pulse_end": pulse_end(raw["time"], raw["i(@ikp[current])"])}


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def _run(job) -> dict:
    key, bench, netlist, folder, point, overrides = job
    start = monotonic()
    try:
        figures, error = run.run(bench, netlist, folder, *point, overrides=overrides), None
    except (run.BenchError, ngspice.NgspiceError, MeasureError) as err:
        figures, error = {}, str(err)
    return {"key": key, "folder": folder, "seconds": monotonic() - start, "figures": figures, "error": error}


def _judge(job: dict, measure) -> dict:
    if job["error"] is None:
        try:
            job["figures"] |= measure(job["folder"])
        except MeasureError as err:
            job["error"] = str(err)
    return job


def study(folder: Path, jobs: int = 1, points=POINTS, ramps=RAMPS, nodes=WATCHED,
          out: Path | None = None) -> dict:
    folder = Path(folder)
    netlist = folder / "ra_cl.spice"
    if not netlist.is_file():
        raise MeasureError(f"{netlist} is missing: run liagm size or render first")
    out = Path(out or folder / "startup")

    def tag(point):
        return "_".join(f"{x:g}" if isinstance(x, float) else x for x in point)

    reset = {"tend": TEND, "greset": GRESET, "trelease": TRELEASE}

    # the 20 us power-up runs go first, so the short ones fill in behind them
    work = [(("powerup", p, r), "powerup", netlist, out / f"powerup_{tag(p)}_{span(r).replace(' ', '')}", p,
             {"tramp": r} | reset) for p in points for r in ramps]
    work += [(("kick", p), "kick", netlist, out / f"kick_{tag(p)}", p, {"ikick": IKICK, "tkick": TKICK})
             for p in points]
    work += [(("ol", p), "ol", netlist, out / f"ol_{tag(p)}", p, {}) for p in points]
    work += [(("op", p), "powerup_op", netlist, out / f"op_{tag(p)}", p, {}) for p in points]
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        done = {j["key"]: j for j in pool.map(_run, work)}

    def reference(point) -> dict:
        ol, op = done[("ol", point)], done[("op", point)]
        for job in (ol, op):
            if job["error"] is not None:
                raise MeasureError(f"no operating point: {_reason(job['error'])}")
        if not {"vicm_v", "vout_cm_v"} <= ol["figures"].keys():
            raise MeasureError(f"{ol['folder']}: ol printed no vicm_v or vout_cm_v")
        return {"vicm_v": ol["figures"]["vicm_v"], "vout_cm_v": ol["figures"]["vout_cm_v"],
                **node_reference(op["folder"], nodes)}

    def judge_powerup(point):
        def measure(path):
            waves = powerup_waves(path, nodes)
            return powerup(waves["time"], waves["vout_cm"], waves["vicm"], waves["nodes"],
                           end_value("VDD", waves["time"], waves["vdd"], TEND), reference(point), TEND,
                           TRELEASE)
        return measure

    def judge_kick(path):
        waves = kick_waves(path)
        return kick(waves["time"], waves["cm"], waves["t_pulse_end"], TKICK)

    powerups = [_judge(done[("powerup", p, r)], judge_powerup(p)) for p in points for r in ramps]
    kicks = [_judge(done[("kick", p)], judge_kick) for p in points]
    refs = [done[(b, p)] for b in ("ol", "op") for p in points]
    ran = all(j["error"] is None for j in powerups + kicks + refs)
    passed = ran and all(j["figures"]["holds"] for j in powerups + kicks)
    return {"nodes": tuple(nodes), "powerup": powerups, "kick": kicks, "references": refs, "passed": passed}


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------
def _reason(error: str) -> str:
    """The first line of an error, with the log line that names the trouble
    where the first line only says that ngspice failed."""
    lines = error.strip().splitlines()
    found = next((line.strip() for line in lines[1:] if ngspice.ERROR.search(line)), None)
    return f"{lines[0].rstrip(':')}: {found}" if found else lines[0]


def _verdict(job: dict) -> str:
    if job["error"] is not None:
        return "no figures"
    return "holds" if job["figures"]["holds"] else "fails"


def report(result: dict, command: str = "liagm startup build/ra_cl") -> str:
    inside = [n for n in result["nodes"] if n not in PINS]
    pins = [n for n in result["nodes"] if n in PINS]
    watched = f"{', '.join(inside)} inside the block" if inside else "none inside the block"
    if len(pins) > 1:
        watched += f" and the pins {', '.join(pins[:-1])} and {pins[-1]}"
    elif pins:
        watched += f" and the pin {pins[0]}"
    lines = [f"Generated by `{command}` and overwritten on every run.", "",
             "# ra_cl start-up", "",
             "## Power-up", "",
             "Each run starts from an all-zero state and ramps VDD from 0 V to its final value in tramp. "
             "IBIAS rises in proportion and VOCM follows VDD/2. The parent keeps its reset switches closed "
             f"while the supply comes up. A conductance of {GRESET * 1e3:g} mS stands for them and holds the "
             "common mode of INP and INN at VICM, leaving their difference free. The switches open at "
             f"{span(TRELEASE)}, and the summing nodes float from then to the end of the {span(TEND)} run. "
             "Every figure is read after the release. "
             f"The output CM and VICM are averaged over the last {END_SPAN * 1e9:g} ns and compared with the "
             f"ol bench at the same point, and cm_late_pp_mv is the peak-to-peak of the output CM over the "
             f"last {span(CM_LATE_SPAN)}. A run holds when both errors are within {CM_ERR_MAX_MV:g} mV, the "
             f"late peak-to-peak is at most {LATE_PP_MAX_MV:g} mV and no watched node ends within "
             f"{RAIL_BAND * 1e3:g} mV of a rail that its operating point is not that close to. "
             f"The watched nodes are {watched}.", "",
             "| point | tramp | cm_err_end_mv | vicm_err_end_mv | cm_late_pp_mv | stuck | verdict |",
             "|---|---|---|---|---|---|---|"]
    for job in result["powerup"]:
        _, point, ramp = job["key"]
        f = job["figures"]
        if job["error"] is None:
            stuck = f"{f['stuck']}" + (f" ({', '.join(f['stuck_nodes'])})" if f["stuck_nodes"] else "")
            # rounding first keeps an error of -1e-12 mV from printing as -0.00
            cells = [f"{round(f[k], 2) + 0.0:+.2f}" for k in ("cm_err_end_mv", "vicm_err_end_mv")]
            cells += [f"{f['cm_late_pp_mv']:.3f}", stuck]
        else:
            cells = ["", "", "", ""]
        lines.append(f"| {label(point)} | {span(ramp)} | {' | '.join(cells)} | {_verdict(job)} |")

    lines += ["", "## CM kick", "",
              f"From the operating point, {IKICK * 1e6:g} uA is driven into each output for 2 ns from 5 ns "
              f"with 0.1 ns edges, and the run lasts {span(TKICK)}. The window runs from the pulse's end to "
              f"the run's end, and the final CM is the mean of its last {FINAL_SHARE:.0%}. "
              f"cm_decay_ns is the time from the pulse's end until the CM stays within {DECAY_SHARE:.0%} "
              f"of its peak deviation from the final value, and cm_late_pp_mv is its peak-to-peak over the "
              f"window's last {LATE_SHARE:.0%}. A run holds when the decay is at most {DECAY_MAX_NS:g} ns "
              f"and the late peak-to-peak at most {LATE_PP_MAX_MV:g} mV. A CM that still rings at the end "
              "takes the whole window as its decay.", "",
              "| point | cm_peak_mv | cm_decay_ns | cm_late_pp_mv | verdict |", "|---|---|---|---|---|"]
    for job in result["kick"]:
        f = job["figures"]
        if job["error"] is None:
            cells = [f"{f['cm_peak_mv']:.1f}", f"{f['cm_decay_ns']:.1f}", f"{f['cm_late_pp_mv']:.3f}"]
        else:
            cells = ["", "", ""]
        lines.append(f"| {label(job['key'][1])} | {' | '.join(cells)} | {_verdict(job)} |")

    failed = [j for j in result["references"] + result["powerup"] + result["kick"] if j["error"] is not None]
    if failed:
        lines += ["", "## Runs without figures", ""]
        for job in failed:
            lines.append(f"- {job['folder'].name}: {_reason(job['error'])}")
    judged = result["powerup"] + result["kick"]
    missed = sum(_verdict(j) != "holds" for j in judged)
    lines += ["", f"All {len(judged)} runs hold." if result["passed"] else
              f"{missed} of {len(judged)} runs fail or give no figures."]
    return "\n".join(lines) + "\n"
