# =============================================================================
# measure.py  loop crossing, double injection, settling and swing
# =============================================================================
from __future__ import annotations

import math

import numpy as np

SWING_DROP_DB = 6.0


class MeasureError(ValueError):
    pass


def _finite(name: str, *arrays) -> None:
    for a in arrays:
        if len(a) == 0:
            raise MeasureError(f"{name}: no points")
        if not np.all(np.isfinite(a)):
            raise MeasureError(f"{name}: a point is not a finite number")


# -----------------------------------------------------------------------------
# Loop gain
# -----------------------------------------------------------------------------
def double_injection(v_run: dict, i_run: dict, mode: str) -> np.ndarray:
    """Loop gain T at a break where a series source Vz (plus on the load
    side, minus on the driver's pin) and a shunt source Iz into the load
    side meet. v_run and i_run hold the voltage- and current-injection runs
    with the keys r (driver pin), f (load side) and iz (current through Vz),
    each a (p, n) pair; mode dm takes half the difference, cm the mean. The
    injection is unity in the mode's own measure."""
    if mode not in ("dm", "cm"):
        raise MeasureError(f"mode {mode!r} is neither dm nor cm")
    sign = -1.0 if mode == "dm" else 1.0

    def part(run, key):
        p, n = run[key]
        return (np.asarray(p) + sign * np.asarray(n)) / 2

    t_v = -part(v_run, "r") / part(v_run, "f")
    i_driver = -part(i_run, "iz")
    t_i = -i_driver / (1.0 + i_driver)
    return (t_v * t_i - 1.0) / (t_v + t_i + 2.0)


def loop_crossing(freq, t) -> tuple[float, float]:
    """Crossover (Hz) and phase margin (deg) of a loop gain, the phase
    unwrapped from the lowest frequency and started in (-270, +90] deg, so
    that a loop with positive feedback at its lowest frequency starts near
    -180 deg. The crossover is the first downward crossing of |T| = 1, the
    margin 180 + phase at the worst of the downward crossings. A loop that
    never reaches 1 gives (0, 0); one still above 1 at the top gives (top,
    180 + phase at the top)."""
    freq = np.asarray(freq, dtype=float)
    t = np.asarray(t, dtype=complex)
    if freq.shape != t.shape or len(freq) < 2:
        raise MeasureError(f"loop gain: {len(freq)} frequencies against {len(t)} values")
    _finite("loop gain", freq, t.real, t.imag)
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("loop gain: frequencies do not rise")
    mag = np.abs(t)
    phase = np.degrees(np.unwrap(np.angle(t)))
    phase -= 360.0 * math.floor((phase[0] + 270.0) / 360.0)

    if mag.max() < 1.0:
        return 0.0, 0.0
    down = np.flatnonzero((mag[:-1] >= 1.0) & (mag[1:] < 1.0))
    if len(down) == 0:
        return float(freq[-1]), float(180.0 + phase[-1])
    crossings = []
    for k in down + 1:
        lm0, lm1 = math.log(mag[k - 1]), math.log(mag[k])
        share = lm0 / (lm0 - lm1)
        lf = math.log(freq[k - 1]) + share * (math.log(freq[k]) - math.log(freq[k - 1]))
        crossings.append((math.exp(lf), 180.0 + phase[k - 1] + share * (phase[k] - phase[k - 1])))
    return float(crossings[0][0]), float(min(pm for _, pm in crossings))


# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------
def window_mean(time, y, start: float, stop: float) -> float:
    time, y = np.asarray(time, dtype=float), np.asarray(y, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points between {start:g} and {stop:g} s")
    tt, yy = time[inside], y[inside]
    return float(np.trapezoid(yy, tt) / (tt[-1] - tt[0]))


def settle_time(time, y, t_step: float, t_end: float, step: float, band: float = 1e-3,
                final_span: float = 5e-9) -> float:
    """Time from t_step to the last exit of y from a band of band * |final|
    around its final value, the mean over the last final_span before t_end.
    An output that moved less than half the step, is still outside the band
    at t_end, or still drifts (the means of the last two spans differ by
    more than a tenth of the band) gives the whole window."""
    time, y = np.asarray(time, dtype=float), np.asarray(y, dtype=float)
    if time.shape != y.shape or len(time) < 2:
        raise MeasureError(f"settling: {len(time)} times against {len(y)} values")
    _finite("settling", time, y)
    if np.any(np.diff(time) < 0):
        raise MeasureError("settling: time runs backwards")
    if not (time[0] <= t_step < t_end - 2 * final_span and t_end <= time[-1] * (1 + 1e-9)):
        raise MeasureError(f"settling: window {t_step:g} to {t_end:g} s lies outside the run "
                           f"({time[0]:g} to {time[-1]:g} s)")
    if step == 0:
        raise MeasureError("settling: the step is zero")

    whole = t_end - t_step
    final = window_mean(time, y, t_end - final_span, t_end)
    before = float(np.interp(t_step, time, y))
    if abs(final - before) < 0.5 * abs(step):
        return whole
    width = band * abs(final)
    earlier = window_mean(time, y, t_end - 2 * final_span, t_end - final_span)
    if abs(final - earlier) > 0.1 * width:
        return whole

    inside = (time >= t_step) & (time <= t_end)
    tt, err = time[inside], np.abs(y[inside] - final) - width
    out = np.flatnonzero(err > 0)
    if len(out) == 0:
        return 0.0
    k = int(out[-1])
    if k == len(tt) - 1:
        return whole
    share = err[k] / (err[k] - err[k + 1])
    return float(tt[k] + share * (tt[k + 1] - tt[k]) - t_step)


def worst_edge(rise: float, fall: float) -> float:
    for name, value in (("rise", rise), ("fall", fall)):
        if not math.isfinite(value):
            raise MeasureError(f"settling of the {name} edge is not a number")
    return max(rise, fall)


# -----------------------------------------------------------------------------
# Swing
# -----------------------------------------------------------------------------
def swing(vod, vid, drop_db: float = SWING_DROP_DB) -> float:
    """Differential output range (V peak to peak) around the peak of the
    incremental gain dvod/dvid over which the gain stays within drop_db of
    that peak, from a sweep in the order it was run; the ends are
    interpolated. Steps where the output moves less than 1e-3 of its
    largest step, or the input less than 1e-6 of its own (a clamped servo,
    rounding), count as zero gain. The gain is taken as the median of each
    step and its two neighbours: the input moves a few uV a step, near the
    solver's tolerance, and one noisy step must not set the peak or an end."""
    vod, vid = np.asarray(vod, dtype=float), np.asarray(vid, dtype=float)
    if vod.shape != vid.shape or len(vod) < 3:
        raise MeasureError(f"swing: {len(vod)} outputs against {len(vid)} inputs")
    _finite("swing", vod, vid)
    mid = (vod[1:] + vod[:-1]) / 2
    dvod, dvid = np.diff(vod), np.diff(vid)
    still = np.abs(dvod) < 1e-3 * np.abs(dvod).max()
    gain = np.zeros_like(dvod)
    moving = ~still & (np.abs(dvid) >= 1e-6 * np.abs(dvid).max())
    gain[moving] = np.abs(dvod[moving] / dvid[moving])
    padded = np.pad(gain, 1, mode="edge")
    gain = np.median(np.vstack([padded[:-2], padded[1:-1], padded[2:]]), axis=0)
    peak = int(np.argmax(gain))
    if gain[peak] <= 0:
        raise MeasureError("swing: the gain is zero everywhere")
    floor = gain[peak] * 10 ** (-drop_db / 20)

    def edge(direction):
        k = peak
        while 0 <= k + direction < len(gain) and gain[k + direction] >= floor:
            k += direction
        j = k + direction
        if not 0 <= j < len(gain):
            return mid[k]
        share = (gain[k] - floor) / (gain[k] - gain[j])
        return mid[k] + share * (mid[j] - mid[k])

    return float(abs(edge(1) - edge(-1)))


# -----------------------------------------------------------------------------
# Output-stack headroom
# -----------------------------------------------------------------------------
# VDS of each output-stack device from the stack's nodes: drain, source
STACK_NODES = {"M5": ("N5", None), "M6": ("OUT", "N5"), "M7": ("N8", "OUT"), "M8": ("VDD", "N8")}


def stack_vds(nodes: dict, side: str, k: int) -> dict:
    """VDS magnitude of M5 to M8 of one side (P or N) at sample k."""
    def v(name):
        key = name if name == "VDD" else f"{name}{side}"
        if key not in nodes:
            raise MeasureError(f"stack: no waveform of {key}")
        return float(nodes[key][k])

    out = {}
    for device, (high, low) in STACK_NODES.items():
        out[f"{device}{side}"] = v(high) - (v(low) if low else 0.0)
    return out


def stack_margin(time, nodes: dict, windows: list) -> tuple:
    """Least VDS - Vdsat of the output stacks at the step's peaks. Each
    window is (start, stop, vdsat) with vdsat the device's Vdsat at that
    end; the peak of a side is the instant its output is farthest from the
    other's in the window. Returns (margin in V, device, time)."""
    time = np.asarray(time, dtype=float)
    _finite("stack", time)
    if not windows:
        raise MeasureError("stack: no window")
    worst = (math.inf, "", math.nan)
    for start, stop, vdsat in windows:
        inside = np.flatnonzero((time >= start) & (time <= stop))
        if len(inside) < 2:
            raise MeasureError(f"stack: fewer than two points between {start:g} and {stop:g} s")
        vod = np.asarray(nodes["OUTP"], dtype=float)[inside] - np.asarray(nodes["OUTN"], dtype=float)[inside]
        _finite("stack", vod)
        high = 1.0 if vod[-1] > 0 else -1.0
        k = int(inside[np.argmax(high * vod)])
        for side in ("P", "N"):
            for device, vds in stack_vds(nodes, side, k).items():
                if device not in vdsat:
                    raise MeasureError(f"stack: no Vdsat of {device}")
                margin = vds - vdsat[device]
                if margin < worst[0]:
                    worst = (margin, device, float(time[k]))
    return worst
