# =============================================================================
# refine.py  refine of ra_cl against batches of bench runs
# =============================================================================
from __future__ import annotations

import json
import math
import re
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from liagm import limits as limits_mod
from liagm.sizing import first_pass, netlist, opcheck
from liagm.sizing import size as size_mod
from liagm.sizing.circuit import SizingError
from liagm.sizing.spec import Spec

# -----------------------------------------------------------------------------
# Knobs, points and rows
# -----------------------------------------------------------------------------
# The refine's points are those where the first pass and the benches found
# each binding row at its worst: hot and slow-hot for gain, crossover,
# noise and settling, fast-cold for phase margin, hot at 1.2 V for idd.
POINTS = (
    ("ff", 125.0, 1.08),
    ("ss", 125.0, 1.08),
    ("tt", 125.0, 1.08),
    ("ff", 125.0, 1.2),
    ("ss", -40.0, 1.32),
    ("ss", -40.0, 1.08),
)
BENCHES = ("ol", "loop", "noise", "step")

# binding rows read on the schematic at the PVT points, at rest or with the
# output held at the step's ends (a run named like "loop+0.4")
ROWS = ("a0", "ugf", "pm", "cm_pm", "cm_error", "noise", "settle", "idd", "cm_pm_swing", "cm_error_swing")
RUN  = re.compile(r"(?P<bench>[a-z]+)(?P<vtarget>[-+]\d+(?:\.\d+)?)?")

MARGIN       = 0.10      # of each limit, towards the safe side
COUNT        = 40        # evaluations
RHO          = 0.25      # COBYLA's first step, in units of each knob's span
PENALTY      = 10.0      # merit per unit of summed shortfall
LIMIT_WEIGHT = 10.0      # a shortfall from the limit itself, against one from the aim
HELD_WEIGHT  = 100.0     # the same for a row whose limit the start meets
HELD_MARGIN  = 0.01      # of the limit, kept by a held row


class RefineError(RuntimeError):
    pass


def knob_value(spec: Spec, name: str) -> float:
    kind, _, key = name.partition(".")
    if kind == "variable" and key in spec.variables:
        return spec.variables[key].start
    if kind == "choice" and key in spec.choice:
        return float(spec.choice[key])
    if kind == "group":
        group, _, field = key.partition(".")
        if group in spec.groups and field in ("l_um", "gm_id"):
            return float(getattr(spec.groups[group], field))
    raise RefineError(f"knob {name!r} names no variable, choice or group field (l_um, gm_id) of {spec.path}")


def variant(spec: Spec, values: dict) -> Spec:
    """The specification with its knobs set: a variable's start (bounds
    widened to hold it), a choice, or a group's L or density."""
    variables, choice, groups = dict(spec.variables), dict(spec.choice), dict(spec.groups)
    for name, value in values.items():
        knob_value(spec, name)
        kind, _, key = name.partition(".")
        if kind == "variable":
            v = variables[key]
            variables[key] = replace(v, start=value, low=min(v.low, value), high=max(v.high, value))
        elif kind == "choice":
            choice[key] = type(spec.choice[key])(round(value) if isinstance(spec.choice[key], int) else value)
        else:
            group, _, field = key.partition(".")
            groups[group] = replace(groups[group], **{field: value})
    return replace(spec, variables=variables, choice=choice, groups=groups)


def rows(limits: Path, margin: float = MARGIN) -> dict:
    """Each binding row's runs and figure, limits and the aims the refine
    holds it to, its limits moved by margin towards the safe side."""
    cond = limits_mod.conditions(limits, RefineError)
    out = {}
    for name in ROWS:
        row = cond["rows"].get(name)
        if row is None:
            raise RefineError(f"{limits} has no row {name}")
        bench, _, figure = row["figure"].partition(".")
        if bench not in BENCHES or not figure:
            raise RefineError(f"row {name}: figure {row['figure']!r} is not one of the refine's benches")
        held = row.get("at", {}).get("vtarget")
        held = held if isinstance(held, list) else [] if held is None else [held]
        low, high = row.get("min"), row.get("max")
        out[name] = {"bench": bench, "figure": figure, "min": low, "max": high, "unit": row.get("unit", ""),
                     "runs": [f"{bench}{float(v):+g}" for v in held] or [bench],
                     "aim_min": None if low is None else low + margin * abs(low),
                     "aim_max": None if high is None else high - margin * abs(high),
                     "vdd": cond["idd_vdd"] if name == "idd" else None}
    return out


def runs_of(defs: dict) -> list:
    """The runs the rows read, plain benches first."""
    names = {run for d in defs.values() for run in d["runs"]}
    return sorted(names, key=lambda n: (RUN.fullmatch(n)["vtarget"] is not None, n))


def run_label(run: str, point) -> str:
    vtarget = RUN.fullmatch(run)["vtarget"]
    return first_pass._label(point) + (f" at {vtarget} V" if vtarget else "")


# -----------------------------------------------------------------------------
# One design: sizing record, netlist, bench runs
# -----------------------------------------------------------------------------
def design(spec: Spec, folder: Path, tables: Path, vdd: float, command: str, jobs: int = 1) -> dict:
    """Size at the spec's starts with no first-pass updates, write the
    record, render the netlist and run its DC at the PVT points, which the
    step's stack margin reads."""
    folder = Path(folder)
    result = first_pass.run(spec, tables, vdd, None, None, log=lambda *a: None, passes=0)
    rec = size_mod.record(spec, result, command)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sizing.json").write_text(json.dumps(rec, indent=1) + "\n")
    netlist.write(folder)
    opcheck.dc_points(folder, jobs=jobs)
    return rec


def _bench_run(job) -> tuple:
    from liagm.bench import run
    name, netlist_path, folder, point = job
    corner, temp, vdd = point
    found = RUN.fullmatch(name)
    overrides = {"vtarget": float(found["vtarget"])} if found["vtarget"] else None
    try:
        return job, run.run(found["bench"], Path(netlist_path), Path(folder), corner, temp, vdd,
                            overrides=overrides), ""
    except Exception as err:                       # noqa: BLE001, the run's failure is reported
        return job, {}, f"{type(err).__name__}: {err}"


def measure(netlist_path: Path, folder: Path, points=POINTS, runs=BENCHES, jobs: int = 1) -> dict:
    """Figures of every run at every point, keyed (run, point). A run that
    fails raises, naming it."""
    folder = Path(folder)
    for name in runs:
        found = RUN.fullmatch(name)
        if not found or found["bench"] not in BENCHES:
            raise RefineError(f"run {name!r} names none of the benches {', '.join(BENCHES)}")
    jobs_list = [(r, str(netlist_path), str(folder / f"{r}_{c}_{t:g}_{v:g}"), (c, t, v))
                 for (c, t, v) in points for r in runs]
    # the step runs take longest, so they go first
    jobs_list.sort(key=lambda j: not j[0].startswith("step"))
    out, failed = {}, []
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        for job, figures, error in pool.map(_bench_run, jobs_list):
            if error:
                failed.append(f"{job[0]} at {first_pass._label(job[3])}: {error.splitlines()[0]}")
            out[(job[0], job[3])] = figures
    if failed:
        raise RefineError("bench runs failed: " + "; ".join(failed))
    return out


def worst(figures: dict, defs: dict) -> dict:
    """Each row's worst value over its runs and points, and where it fell."""
    from liagm.sizing.equations import worst as pick
    out = {}
    for name, d in defs.items():
        mine = {(run, point): f for (run, point), f in figures.items() if run in d["runs"]}
        missing = [run_label(*key) for key, f in mine.items() if d["figure"] not in f]
        if missing:
            raise RefineError(f"row {name}: printed no {d['figure']} at {', '.join(missing)}")
        values = {key: f[d["figure"]] for key, f in mine.items()
                  if d["vdd"] is None or abs(key[1][2] - d["vdd"]) < 1e-9}
        if not values:
            raise RefineError(f"row {name}: no run of {', '.join(d['runs'])} at its points")
        sense = "abs" if d["min"] is not None and d["max"] is not None else "min" if d["max"] is None else "max"
        key, value = pick(values, sense)
        out[name] = {"value": value, "at": run_label(*key)}
    return out


def slack(value: float, d: dict, limit: bool = False, margin: float = 0.0) -> float:
    """How far a row's value lies inside its aims, or inside its limits
    moved by margin, as a fraction of the one it is nearer to breaking;
    below zero it misses."""
    if value is None or not math.isfinite(value):
        return -1.0
    if limit:
        low = None if d["min"] is None else d["min"] + margin * abs(d["min"])
        high = None if d["max"] is None else d["max"] - margin * abs(d["max"])
    else:
        low, high = d["aim_min"], d["aim_max"]
    out = math.inf
    if low is not None:
        out = min(out, (value - low) / abs(low))
    if high is not None:
        out = min(out, (high - value) / abs(high))
    return out


def slacks(found: dict, defs: dict, held=()) -> dict:
    """Each row's slack to its aim, and to its limit weighted up, so that
    the merit counts a limit missed far above an aim missed; a held row
    keeps a little margin inside its limit, and counts far above that again."""
    out = {name: slack(found[name]["value"], d) for name, d in defs.items()}
    for name, d in defs.items():
        value = found[name]["value"]
        out[f"{name} limit"] = (HELD_WEIGHT * slack(value, d, limit=True, margin=HELD_MARGIN) if name in held
                                else LIMIT_WEIGHT * slack(value, d, limit=True))
    return out


# -----------------------------------------------------------------------------
# Optimiser
# -----------------------------------------------------------------------------
def optimise(evaluate, start: dict, bounds: dict, count: int = COUNT, rho: float = RHO,
             penalty: float = PENALTY) -> dict:
    """COBYLA over knobs scaled to 0..1 within their bounds, on an exact
    penalty: evaluate(values) returns (objective, {constraint: slack}), a
    slack of zero or more holds, and the merit adds penalty times the sum of
    the shortfalls. At most `count` evaluations, each recorded; the best is
    the one of least merit."""
    from scipy.optimize import minimize

    names = list(start)
    for name in names:
        low, high = bounds[name]
        if not low < high:
            raise RefineError(f"knob {name}: bounds {low:g} to {high:g} are empty")
        if not low <= start[name] <= high:
            raise RefineError(f"knob {name}: start {start[name]:g} is outside {low:g} to {high:g}")
    if count < 2:
        raise RefineError(f"an evaluation count of {count} leaves the optimiser no step")

    def values_of(x) -> dict:
        x = np.clip(np.asarray(x, dtype=float), 0.0, 1.0)
        return {n: bounds[n][0] + float(x[k]) * (bounds[n][1] - bounds[n][0]) for k, n in enumerate(names)}

    history, cache = [], {}

    def merit(x):
        key = tuple(np.round(np.asarray(x, dtype=float), 12))
        if key not in cache:
            if len(history) >= count:
                raise _Spent()
            values = values_of(x)
            objective, slacks = evaluate(values)
            short = sum(max(0.0, -s) for s in slacks.values())
            history.append({"values": values, "objective": objective, "slacks": dict(slacks),
                            "merit": objective + penalty * short})
            cache[key] = history[-1]["merit"]
        return cache[key]

    x0 = [(start[n] - bounds[n][0]) / (bounds[n][1] - bounds[n][0]) for n in names]
    try:
        minimize(merit, x0, method="COBYLA", bounds=[(0.0, 1.0)] * len(names),
                 options={"maxiter": count, "rhobeg": rho})
    except _Spent:
        pass
    if not history:
        raise RefineError("the optimiser made no evaluation")
    best = min(range(len(history)), key=lambda k: history[k]["merit"])
    feasible = all(s >= 0 for s in history[best]["slacks"].values())
    return {"best": best, "feasible": feasible, "history": history, "evaluations": len(history)}


class _Spent(Exception):
    pass


# -----------------------------------------------------------------------------
# liagm refine
# -----------------------------------------------------------------------------
def dumps(record: dict) -> str:
    """JSON whose first line names its generator."""
    text = json.dumps(record, indent=1)
    if not text.startswith('{\n "generator": '):
        raise RefineError("a refined point must lead with its generator")
    return "{" + text[2:].lstrip() + "\n"


def settings(spec: Spec) -> dict:
    """The [refine] section of the spec file: knobs with their bounds, the
    evaluation count and the margin."""
    data = limits_mod.read_toml(spec.path, "spec file", RefineError)
    section = data.get("refine")
    if not isinstance(section, dict) or not isinstance(section.get("knob"), dict) or not section["knob"]:
        raise RefineError(f"{spec.path} has no [refine.knob] table of knobs and bounds")
    knobs = {}
    for name, span in section["knob"].items():
        if (not isinstance(span, list) or len(span) != 2
                or not all(isinstance(x, (int, float)) and not isinstance(x, bool) for x in span)):
            raise RefineError(f"{spec.path}: refine.knob.{name} must be [min, max], not {span!r}")
        knob_value(spec, name)
        knobs[name] = (float(span[0]), float(span[1]))
    count = section.get("count", COUNT)
    margin = section.get("margin", MARGIN)
    if not isinstance(count, int) or isinstance(count, bool) or count < 2:
        raise RefineError(f"{spec.path}: refine.count = {count!r} must be a whole count of 2 or more")
    if not isinstance(margin, (int, float)) or not 0 <= margin < 1:
        raise RefineError(f"{spec.path}: refine.margin = {margin!r} must lie in 0 to 1")
    wiring = section.get("wiring")
    if wiring is not None:
        if not isinstance(wiring, str) or not wiring:
            raise RefineError(f"{spec.path}: refine.wiring = {wiring!r} must name a file")
        wiring = Path(wiring)
        if not wiring.is_file():
            raise RefineError(f"{spec.path}: refine.wiring names {wiring}, which does not exist")
    start = section.get("start", {})
    return {"knobs": knobs, "count": count, "margin": float(margin), "wiring": wiring,
            "start": {n: float(start.get(n, knob_value(spec, n))) for n in knobs}}


def wired(netlist_path: Path, wiring: Path | None, block: str, out: Path) -> Path:
    """The netlist that the refine simulates: the rendered one, with the
    layout's wiring capacitors where the spec file names them."""
    if wiring is None:
        return Path(netlist_path)
    from liagm import pex
    try:
        lines = pex.wiring(Path(wiring).read_text(), str(wiring))
        text = pex.annotate(Path(netlist_path).read_text(), lines, block)
    except (OSError, pex.PexError) as err:
        raise RefineError(f"wiring {wiring}: {err}") from None
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def refine(spec: Spec, out: Path, tables: Path, work: Path, vdd: float, command: str, jobs: int = 1,
           count: int | None = None, fixed: dict | None = None, log=print) -> dict:
    """COBYLA over the spec's knobs; a count of 1 evaluates the start alone.
    A fixed value of a knob replaces its start; of another variable, choice
    or group field, it holds for every evaluation."""
    conf = settings(spec)
    count = conf["count"] if count is None else count
    if count < 1:
        raise RefineError(f"an evaluation count of {count} evaluates nothing")
    fixed = dict(fixed or {})
    for name in fixed:
        knob_value(spec, name)
    start = {n: fixed.pop(n) if n in fixed else v for n, v in conf["start"].items()}
    for name, value in start.items():
        low, high = conf["knobs"][name]
        if not low <= value <= high:
            raise RefineError(f"knob {name}: {value:g} is outside its bounds {low:g} to {high:g}")
    defs = rows(spec.limits, conf["margin"])
    work = Path(work)
    log(f"refine: {len(conf['knobs'])} knobs, at most {count} evaluations of "
        f"{len(POINTS)} points x {len(runs_of(defs))} runs, margin {100 * conf['margin']:g} %"
        + (f"; fixed: {', '.join(f'{n} = {v:g}' for n, v in fixed.items())}" if fixed else ""))
    started = time.time()

    def evaluate(values):
        k = len(history)
        folder = work / f"eval_{k:03d}"
        try:
            rec = design(variant(spec, {**fixed, **values}), folder, tables, vdd, command, jobs)
            net = wired(folder / f"{spec.name}.spice", conf["wiring"], spec.name, folder / f"{spec.name}.wired.spice")
            figures = measure(net, folder / "runs", runs=runs_of(defs), jobs=jobs)
            found = worst(figures, defs)
        except (SizingError, RefineError) as err:
            # a point the sizing can't build or the benches can't run misses
            # every row; the optimiser steps away from it
            history.append({"values": values, "error": str(err).splitlines()[0]})
            log(f"refine: evaluation {k}: {str(err).splitlines()[0]}")
            return 10.0, {name: -1.0 for name in defs}
        # the rows the start meets are held: the refine gives none of them up
        # for a row it can't meet
        if not history:
            kept.update(name for name in defs if slack(found[name]["value"], defs[name], limit=True) >= 0)
            log(f"refine: rows held at their limits: {', '.join(sorted(kept)) or 'none'}")
        held = slacks(found, defs, kept)
        objective = found["idd"]["value"] / defs["idd"]["max"]
        merit = objective + PENALTY * sum(max(0.0, -x) for x in held.values())
        history.append({"values": values, "worst": found, "slacks": held, "merit": merit,
                        "fingers": {d["name"]: d["fingers"] for d in rec["devices"]}})
        log(f"refine: evaluation {k}: " + ", ".join(f"{n.split('.')[-1]} {v:.4g}" for n, v in values.items())
            + " | " + ", ".join(f"{n} {f['value']:.4g}" for n, f in found.items())
            + f" | merit {merit:.3f} ({time.time() - started:.0f} s)")
        return objective, held

    history, kept = [], set()
    if count == 1:
        evaluate(start)
        ok = "worst" in history[0] and all(x >= 0 for x in history[0]["slacks"].values())
        result = {"best": 0, "feasible": ok, "evaluations": 1}
    else:
        result = optimise(evaluate, start, conf["knobs"], count)
    best = history[result["best"]]
    if "worst" not in best:
        raise RefineError("no evaluation of the refine could be built and run")
    record = {
        "generator": command,
        "spec": str(spec.path), "margin": conf["margin"],
        "wiring": None if conf["wiring"] is None else str(conf["wiring"]), "knobs": {n: list(b) for n, b in conf["knobs"].items()},
        "fixed": fixed, "rows_held": sorted(kept),
        "points": [list(p) for p in POINTS], "runs": runs_of(defs),
        "evaluations": result["evaluations"], "count": count, "feasible": result["feasible"],
        "best": result["best"], "values": {**fixed, **best["values"]}, "worst": best["worst"],
        "fingers": best["fingers"], "history": history,
        "wall_s": round(time.time() - started, 1),
    }
    out = Path(out)
    out.write_text(dumps(record))
    log(f"refine: {result['evaluations']} evaluations in {record['wall_s']:.0f} s; best is evaluation "
        f"{result['best']}{'' if result['feasible'] else ', which misses an aim (none met them all)'}")
    log(f"refine: wrote {out}")
    return record


# -----------------------------------------------------------------------------
# Refined point: read back and reproduced
# -----------------------------------------------------------------------------
def read(path: Path) -> dict:
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except OSError as err:
        raise RefineError(f"refined point {path} can't be read: {err}") from None
    except json.JSONDecodeError as err:
        raise RefineError(f"refined point {path} is not JSON: {err}") from None
    for key in ("values", "worst", "fingers", "points", "runs", "margin"):
        if key not in record:
            raise RefineError(f"refined point {path} has no {key}")
    return record


# figures agree within this share of the recorded value, or this much
AGREE_REL = 0.002
AGREE_ABS = {"dB": 0.05, "MHz": 0.5, "deg": 0.3, "mV": 0.3, "nV/rtHz": 0.05, "ns": 0.2, "mA": 0.003}


def check(path: Path, folder: Path, limits: Path, jobs: int = 1) -> dict:
    """The refined point's recorded fingers and worst figures against the
    build in folder, its benches run again at the refine's points."""
    record = read(path)
    folder = Path(folder)
    sizing = netlist.read_sizing(folder)
    built = {d["name"]: d["fingers"] for d in sizing["devices"]}
    lines, misses = [], []
    for name, fingers in record["fingers"].items():
        if built.get(name) != fingers:
            misses.append(f"{name}: {built.get(name)} fingers built, {fingers} recorded")
    defs = rows(limits, record["margin"])
    points = [tuple((p[0], float(p[1]), float(p[2]))) for p in record["points"]]
    wiring = record.get("wiring")
    net = wired(folder / f"{sizing['block']}.spice", None if wiring is None else Path(wiring), sizing["block"],
                folder / f"{sizing['block']}.wired.spice")
    figures = measure(net, folder / "refine_check", points, tuple(record["runs"]), jobs)
    found = worst(figures, defs)
    for name, d in defs.items():
        if name not in record["worst"]:
            misses.append(f"row {name}: no recorded figure")
            continue
        want, got = record["worst"][name]["value"], found[name]["value"]
        room = max(AGREE_REL * abs(want), AGREE_ABS.get(d["unit"], 0.0))
        ok = abs(got - want) <= room
        lines.append(f"{name:<14}  {got:10.4g}  {want:10.4g}  {d['unit']:<7}  {'agrees' if ok else 'differs':<7}  "
                     f"{found[name]['at']}")
        if not ok:
            misses.append(f"row {name}: {got:.4g} {d['unit']} now, {want:.4g} recorded")
    head = ["row                    now    recorded  unit     verdict  worst at",
            "--------------  ----------  ----------  -------  -------  -------------------------"]
    return {"passed": not misses, "misses": misses, "text": "\n".join(head + lines)}
