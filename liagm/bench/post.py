# =============================================================================
# post.py  figures from the waveforms a bench deck wrote
# =============================================================================
from __future__ import annotations

import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

from liagm import ngspice
from liagm.bench import measure, startup
from liagm.bench.measure import MeasureError


def vectors(folder: Path, name: str, need: tuple) -> dict:
    raw = ngspice.read_raw(folder / name)
    missing = [k for k in need if k not in raw]
    if missing:
        raise MeasureError(f"{folder / name} lacks {', '.join(missing)}")
    return raw


# -----------------------------------------------------------------------------
# Loop gain
# -----------------------------------------------------------------------------
LOOP_VECTORS = ("frequency", "v(outp)", "v(outn)", "v(op)", "v(on)", "i(vzp)", "i(vzn)")


def loop_gain(folder: Path, mode: str) -> tuple[np.ndarray, np.ndarray]:
    runs = {}
    for kind in ("v", "i"):
        raw = vectors(folder, f"loop_{mode}_{kind}.raw", LOOP_VECTORS)
        runs[kind] = {"r": (raw["v(outp)"], raw["v(outn)"]), "f": (raw["v(op)"], raw["v(on)"]),
                      "iz": (raw["i(vzp)"], raw["i(vzn)"]), "freq": raw["frequency"].real}
    if not np.array_equal(runs["v"]["freq"], runs["i"]["freq"]):
        raise MeasureError(f"{folder}: the {mode} runs were swept over different frequencies")
    return runs["v"]["freq"], measure.double_injection(runs["v"], runs["i"], mode)


def loop(folder: Path, args) -> dict:
    out = {}
    for mode, prefix in (("dm", ""), ("cm", "cm_")):
        ugf, pm = measure.loop_crossing(*loop_gain(folder, mode))
        out[f"{prefix}ugf_mhz"] = ugf / 1e6
        out[f"{prefix}pm_deg"] = pm
    return out


# -----------------------------------------------------------------------------
# Step
# -----------------------------------------------------------------------------
STEP_VECTORS = ("time", "v(vd)", "v(outp)", "v(outn)", "v(inp)", "v(inn)")
STACK_VECTORS = ("v(vdd)", "v(xdut.n5p)", "v(xdut.n5n)", "v(xdut.n8p)", "v(xdut.n8n)")
DC_FILE = Path("build/ra_cl/dc.json")


def dc_vdsat(path: Path, corner: str, temp: float, vdd: float, end: str) -> dict:
    """Vdsat of the output stacks at one end of the step, from the .op that
    `liagm dc` ran at the point with the output held there."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as err:
        raise MeasureError(f"{path} can't be read: {err}") from None
    for p in data.get("points", []):
        if (p.get("corner"), p.get("temp"), p.get("vdd")) == (corner, temp, vdd):
            ends = p.get("ends", {})
            if end not in ends:
                raise MeasureError(f"{path}: {corner}/{temp:g} C/{vdd:g} V has no output held at {end} V")
            return {name: float(d["vdsat"]) for name, d in ends[end].items()}
    raise MeasureError(f"{path} has no point {corner}/{temp:g} C/{vdd:g} V")


def edges(time, source) -> list[tuple[float, float]]:
    """(start time, change) of each ramp of a piecewise-linear source."""
    moving = np.abs(np.diff(source)) > 1e-9
    found, k = [], 0
    while k < len(moving):
        if moving[k]:
            j = k
            while j + 1 < len(moving) and moving[j + 1]:
                j += 1
            found.append((float(time[k]), float(source[j + 1] - source[k])))
            k = j + 1
        else:
            k += 1
    return found


def step(folder: Path, args) -> dict:
    if args.vstep is None:
        raise MeasureError("the step's size is not given (--vstep or SIGNOFF_VSTEP_OUT)")
    raw = vectors(folder, "step.raw", STEP_VECTORS + STACK_VECTORS)
    time = raw["time"].real
    vod = (raw["v(outp)"] - raw["v(outn)"]).real
    ramps = edges(time, raw["v(vd)"].real)
    if len(ramps) < 2 or ramps[-2][1] <= 0 or ramps[-1][1] >= 0:
        raise MeasureError(f"{folder}: the source does not end on a rising and a falling step "
                           f"({len(ramps)} ramps)")
    (t_rise, _), (t_fall, _) = ramps[-2], ramps[-1]
    rise = measure.settle_time(time, vod, t_rise, t_fall, args.vstep)
    fall = measure.settle_time(time, vod, t_fall, time[-1], -args.vstep)
    vin_cm = (raw["v(inp)"] + raw["v(inn)"]).real / 2
    during = time >= t_rise

    # headroom of the output stacks at the step's peaks
    point = (args.corner, args.temp, args.vdd)
    if None in point:
        raise MeasureError("the PVT point is not given (--corner, --temp and --vdd or SIGNOFF_CORNER, "
                           "SIGNOFF_TEMP and SIGNOFF_VDD)")
    nodes = {"OUTP": raw["v(outp)"].real, "OUTN": raw["v(outn)"].real, "VDD": raw["v(vdd)"].real,
             **{n.upper(): raw[f"v(xdut.{n})"].real for n in ("n5p", "n5n", "n8p", "n8n")}}
    windows = [(t_rise, t_fall, dc_vdsat(args.dc, *point, f"{args.vstep / 2:+g}")),
               (t_fall, float(time[-1]), dc_vdsat(args.dc, *point, f"{-args.vstep / 2:+g}"))]
    margin, _, _ = measure.stack_margin(time, nodes, windows)
    return {"tsettle_ns": measure.worst_edge(rise, fall) * 1e9,
            "tsettle_rise_ns": rise * 1e9, "tsettle_fall_ns": fall * 1e9,
            "window_ns": (t_fall - t_rise) * 1e9,
            "vin_cm_swing_mv": float(np.ptp(vin_cm[during])) * 1e3,
            "stack_margin_mv": margin * 1e3}


# -----------------------------------------------------------------------------
# Swing
# -----------------------------------------------------------------------------
SWING_VECTORS = ("v(outp)", "v(outn)", "v(inp)", "v(inn)")


def swing(folder: Path, args) -> dict:
    raw = vectors(folder, "swing.raw", SWING_VECTORS)
    vod = (raw["v(outp)"] - raw["v(outn)"]).real
    vid = (raw["v(inp)"] - raw["v(inn)"]).real
    return {"vpp_diff": measure.swing(vod, vid)}


# -----------------------------------------------------------------------------
# Power-up and kick
# -----------------------------------------------------------------------------
def powerup(folder: Path, args) -> dict:
    nodes = tuple(args.nodes.split(",")) if args.nodes else startup.WATCHED
    t_end = startup.TEND if args.tend is None else args.tend
    waves = startup.powerup_waves(folder, nodes)
    time = waves["time"]
    out = {"vout_cm_end_v": startup.end_value("output CM", time, waves["vout_cm"], t_end),
           "vicm_end_v": startup.end_value("VICM", time, waves["vicm"], t_end),
           "vdd_end_v": startup.end_value("VDD", time, waves["vdd"], t_end)}
    for node, y in waves["nodes"].items():
        out[f"{node.lower()}_end_v"] = startup.end_value(node, time, y, t_end)
    if args.ref_cm is not None:
        out["cm_err_end_mv"] = (out["vout_cm_end_v"] - args.ref_cm) * 1e3
    if args.ref_vicm is not None:
        out["vicm_err_end_mv"] = (out["vicm_end_v"] - args.ref_vicm) * 1e3
    t_release = startup.TRELEASE if args.trelease is None else args.trelease
    out["cm_late_pp_mv"] = startup.late_swing(time, waves["vout_cm"], t_end, t_release)
    return out


def kick(folder: Path, args) -> dict:
    waves = startup.kick_waves(folder)
    figures = startup.kick(waves["time"], waves["cm"], waves["t_pulse_end"],
                           startup.TKICK if args.tend is None else args.tend)
    return {"t_pulse_end_ns": waves["t_pulse_end"] * 1e9, "cm_peak_mv": figures["cm_peak_mv"],
            "cm_decay_ns": figures["cm_decay_ns"], "cm_late_pp_mv": figures["cm_late_pp_mv"],
            "holds": float(figures["holds"])}


# -----------------------------------------------------------------------------
# Entry
# -----------------------------------------------------------------------------
KINDS = {"kick": kick, "loop": loop, "powerup": powerup, "step": step, "swing": swing}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m liagm.bench.post")
    ap.add_argument("kind", choices=sorted(KINDS))
    ap.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                    help="the run's folder (default $SIGNOFF_DIR)")
    env_step = os.environ.get("SIGNOFF_VSTEP_OUT")
    ap.add_argument("--vstep", type=float, default=float(env_step) if env_step else None,
                    help="V, the differential output step (default $SIGNOFF_VSTEP_OUT)")
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"), help="step: the process corner "
                                                                            "(default $SIGNOFF_CORNER)")
    env_temp, env_vdd = os.environ.get("SIGNOFF_TEMP"), os.environ.get("SIGNOFF_VDD")
    ap.add_argument("--temp", type=float, default=float(env_temp) if env_temp else None,
                    help="C, step: the temperature (default $SIGNOFF_TEMP)")
    ap.add_argument("--vdd", type=float, default=float(env_vdd) if env_vdd else None,
                    help="V, step: the supply (default $SIGNOFF_VDD)")
    ap.add_argument("--dc", type=Path, default=DC_FILE, help=f"step: liagm dc's record of the output stacks "
                                                             f"(default {DC_FILE})")
    ap.add_argument("--ref-cm", type=float, help="V, powerup: the output CM at the operating point")
    ap.add_argument("--ref-vicm", type=float, help="V, powerup: VICM at the operating point")
    ap.add_argument("--tend", type=float, help=f"s, powerup and kick: the run's end (default {startup.TEND:g} "
                                               f"and {startup.TKICK:g})")
    ap.add_argument("--trelease", type=float, help=f"s, powerup: the release of the summing nodes "
                                                   f"(default {startup.TRELEASE:g})")
    ap.add_argument("--nodes", help="powerup: watched nodes, comma-separated (default all of them)")
    args = ap.parse_args(argv)
    if not args.folder:
        print("post: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = KINDS[args.kind](Path(args.folder), args)
    except (MeasureError, ngspice.NgspiceError) as err:
        print(f"post {args.kind}: error: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
