# =============================================================================
# vicm.py  input CM window and tolerance around VICM
# =============================================================================
from __future__ import annotations

import math
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from liagm import limits as limits_mod
from liagm.bench import post, run
from liagm.bench.measure import MeasureError

# The window's edges: the pair keeps VSD1 >= 0.20 V on both sides and the
# tail VSD0 >= 0.15 V.
VSD_PAIR_MIN = 0.20
VSD_TAIL_MIN = 0.15
ENDS         = (("ss", -40.0, 1.08), ("ff", 125.0, 1.32))
SAMPLES      = 40
SPREAD       = 3.0          # replica offset counted as 3 sigma of VICM
ROWS         = (("ol", "a0_db", "a0"), ("ol", "vocm_err_mv", "cm_error"), ("step", "tsettle_ns", "settle"))


def label(point) -> str:
    corner, temp, vdd = point
    return f"{corner}/{temp:g} C/{vdd:g} V"


# -----------------------------------------------------------------------------
# Window and replica offset
# -----------------------------------------------------------------------------
def window(sweep, vsd_tail, vsd_p, vsd_n) -> tuple[float, float]:
    """The range of the input CM offset around 0 over which pair and tail
    keep their headroom, each end interpolated; (0, 0) when 0 is outside."""
    sweep = np.asarray(sweep, dtype=float)
    if len(sweep) < 3 or np.any(np.diff(sweep) <= 0):
        raise MeasureError("window: the sweep does not rise")
    if not sweep[0] < 0 < sweep[-1]:
        raise MeasureError(f"window: the sweep {sweep[0]:g} to {sweep[-1]:g} V does not span 0")
    margin = np.minimum.reduce([np.asarray(vsd_tail) - VSD_TAIL_MIN, np.asarray(vsd_p) - VSD_PAIR_MIN,
                                np.asarray(vsd_n) - VSD_PAIR_MIN])
    if not np.all(np.isfinite(margin)):
        raise MeasureError("window: a headroom is not a number")
    zero = float(np.interp(0.0, sweep, margin))
    if zero < 0:
        return 0.0, 0.0
    k0 = int(np.searchsorted(sweep, 0.0))

    def edge(direction):
        k = k0 if direction > 0 else k0 - 1
        while 0 <= k < len(sweep) and margin[k] >= 0:
            k += direction
        if not 0 <= k < len(sweep):
            return float(sweep[k - direction])
        j = k - direction
        share = margin[j] / (margin[j] - margin[k])
        return float(sweep[j] + share * (sweep[k] - sweep[j]))

    return edge(-1), edge(1)


def tolerance(windows: dict, sigma_v: float) -> float:
    """The input CM tolerance: the nearer window edge at the worse end,
    less SPREAD sigma of the replica's offset. Negative: no tolerance."""
    if not windows:
        raise MeasureError("tolerance: no window")
    if not math.isfinite(sigma_v) or sigma_v < 0:
        raise MeasureError(f"tolerance: replica offset sigma {sigma_v!r} is not a spread")
    return min(min(-lo, hi) for lo, hi in windows.values()) - SPREAD * sigma_v


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def _window_run(args) -> tuple:
    netlist, folder, point = args
    run.run("benches/vicm_window.sp", netlist, folder, *point)
    raw = post.vectors(folder, "vicm_window.raw", ("v(v-sweep)", "vsd_tail", "vsd_p", "vsd_n"))
    return point, window(raw["v(v-sweep)"].real, raw["vsd_tail"].real, raw["vsd_p"].real, raw["vsd_n"].real)


def _sample_run(args) -> float:
    netlist, folder, seed = args
    return run.run("ol", netlist, folder, "tt", 27.0, 1.2, seed=seed)["vicm_v"]


def _end_run(args) -> tuple:
    bench, netlist, folder, point, dvicm = args
    return bench, point, dvicm, run.run(bench, netlist, folder, *point, overrides={"dvicm": dvicm})


def study(folder: Path, jobs: int = 1, samples: int = SAMPLES) -> dict:
    folder = Path(folder)
    netlist = folder / "ra_cl.spice"
    if not netlist.is_file():
        raise MeasureError(f"{netlist} is missing: run liagm size or render first")
    out = folder / "vicm"
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        found = list(pool.map(_window_run, [(netlist, out / f"window_{p[0]}", p) for p in ENDS]))
        vicm = list(pool.map(_sample_run, [(netlist, out / f"sample_{s}", s) for s in range(1, samples + 1)]))
        windows = dict(found)
        sigma = float(np.std(vicm, ddof=1))
        tol = tolerance(windows, sigma)
        ends = [(b, p, d) for p in ENDS for d in (-abs(tol), abs(tol)) for b in ("ol", "step")]
        work = [(b, netlist, out / f"{b}_{p[0]}_{'minus' if d < 0 else 'plus'}", p, d) for b, p, d in ends]
        results = list(pool.map(_end_run, work))
    return {"windows": windows, "vicm_samples": vicm, "sigma_v": sigma, "tolerance_v": tol,
            "results": results}


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------
def report(result: dict, limits: Path = run.LIMITS, command: str = "liagm vicm build/ra_cl") -> str:
    rows = limits_mod.conditions(limits, MeasureError)["rows"]
    tol = result["tolerance_v"]
    lines = [f"Input CM tolerance around VICM, from `{command}`.", "",
             f"Window: VSD1 >= {VSD_PAIR_MIN:.2f} V on both pair halves and VSD0 >= {VSD_TAIL_MIN:.2f} V, "
             "DC sweep of dvicm from -250 to +250 mV in 1 mV steps.", "",
             "| point | window low (mV) | window high (mV) |", "|---|---|---|"]
    for point, (lo, hi) in result["windows"].items():
        ends = [f"{x * 1e3:+.1f}" + (" (sweep end)" if abs(abs(x) - 0.25) < 1e-9 else "") for x in (lo, hi)]
        lines.append(f"| {label(point)} | {ends[0]} | {ends[1]} |")
    v = np.asarray(result["vicm_samples"])
    lines += ["", f"Replica offset: VICM over {len(v)} mismatch samples at tt/27 C/1.2 V (seeds 1 to {len(v)}), "
              f"mean {v.mean() * 1e3:.1f} mV, sigma {result['sigma_v'] * 1e3:.2f} mV; "
              f"{SPREAD:g} sigma is {SPREAD * result['sigma_v'] * 1e3:.1f} mV.",
              f"Tolerance: {tol * 1e3:+.1f} mV (nearer window edge at the worse end, less {SPREAD:g} sigma)."]
    if tol <= 0:
        lines.append("The window leaves no tolerance; the runs below are at the magnitude of that figure.")
    lines += ["", "Figures at both ends of the tolerance, each beside its row's limit:", "",
              "| point | dvicm (mV) | row | figure | value | limit | |", "|---|---|---|---|---|---|---|"]
    for bench, point, dvicm, figures in result["results"]:
        for b, name, row in ROWS:
            if b != bench:
                continue
            spec = rows[row]
            value = figures.get(name, math.nan)
            low, high = spec.get("min", -math.inf), spec.get("max", math.inf)
            if math.isfinite(low) and math.isfinite(high):
                bound = f"{low:g} to {high:g}"
            else:
                bound = f">= {low:g}" if math.isfinite(low) else f"<= {high:g}"
            mark = "met" if low <= value <= high else "missed"
            lines.append(f"| {label(point)} | {dvicm * 1e3:+.1f} | {row} | {bench}.{name} | {value:.4g} | "
                         f"{bound} | {mark} |")
    return "\n".join(lines) + "\n"
