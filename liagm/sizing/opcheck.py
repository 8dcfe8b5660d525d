# =============================================================================
# opcheck.py  ra_cl .op at the PVT points and against the tables
# =============================================================================
from __future__ import annotations

import json
import math
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from liagm import kit as kitmod
from liagm import ngspice, tables
from liagm.sizing import first_pass
from liagm.sizing.circuit import STACK, UNBIASED, SizingError
from liagm.sizing.netlist import read_sizing
from liagm.sizing.spec import read_toml

TOLERANCE = 0.05
QUANTITIES = ("id", "gm", "vds", "vdsat", "vgs")
NODES = ("XP", "XN", "TAIL", "G2", "G4", "N5P", "N8P", "VBP", "VBPC", "VBNC", "XS", "XR", "FP", "FN", "FR",
         "CMS", "SS", "FA", "FB", "DB", "SU")
DIODES = ("M3P", "M3N", "M3R", "M1R", "MB1", "MBP", "MBD", "MBN", "M2D", "MNB")
STACK_FLOOR = 0.05     # V, VDS - Vdsat the output stack keeps at the step's ends


# -----------------------------------------------------------------------------
# One .op
# -----------------------------------------------------------------------------
def op_deck(rec: dict, netlist: Path, corner: str, temp: float, vdd: float, res: str = "nom",
            cap: str = "nom", vod: float = 0.0) -> str:
    """One .op with the differential output held at vod by an ideal
    follower from VICM to the inputs."""
    kit = kitmod.get(rec["kit"])
    lines = [f"ra_cl operating point {corner} {temp:g} C {vdd:g} V",
             *kit.model_lines(corner, res, cap),
             f".include {Path(netlist).resolve()}",
             ".option threads=1",
             f".temp {temp:g}",
             f"VDD   vdd  0 {vdd:g}",
             f"VOCM  vocm 0 {vdd / 2:g}",
             f"IBIAS vdd  ibias {rec['ibias_a']:g}",
             f"BINP  inp  0 V = V(vicm) - 0.5*(V(outp)-V(outn)-({vod:g}))",
             f"BINN  inn  0 V = V(vicm) + 0.5*(V(outp)-V(outn)-({vod:g}))",
             "XDUT  vdd 0 inp inn vicm outp outn outp outn vocm ibias ra_cl",
             ".control",
             "op"]
    names = []
    for d in rec["devices"]:
        path = f"@m.xdut.x{d['name'].lower()}.m{d['model']}"
        for q in QUANTITIES:
            name = f"{q}__{d['name'].lower()}"
            lines.append(f"let {name} = {path}[{q}]")
            names.append(name)
    for node in NODES:
        lines.append(f"let v__{node.lower()} = v(xdut.{node.lower()})")
        names.append(f"v__{node.lower()}")
    for node in ("vicm", "outp", "outn", "inp"):
        lines.append(f"let v__{node} = v({node})")
        names.append(f"v__{node}")
    lines.append("let idd__total = -i(vdd)")
    names.append("idd__total")
    lines += [f"print {' '.join(names[i:i + 8])}" for i in range(0, len(names), 8)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_op(args) -> dict:
    rec, netlist, folder, corner, temp, vdd, res, cap, *held = args
    vod = held[0] if held else 0.0
    deck = op_deck(rec, netlist, corner, temp, vdd, res, cap, vod)
    figures = ngspice.run(deck, folder)
    need = [f"{q}__{d['name'].lower()}" for d in rec["devices"] for q in QUANTITIES]
    missing = [n for n in need if n not in figures]
    if missing:
        raise SizingError(f".op at {corner}/{temp:g} C/{vdd:g} V printed no {', '.join(missing[:4])}")
    devices = {}
    for d in rec["devices"]:
        key = d["name"].lower()
        devices[d["name"]] = {q: abs(figures[f"{q}__{key}"]) for q in QUANTITIES}
    nodes = {k[3:].upper(): v for k, v in figures.items() if k.startswith("v__")}
    return {"corner": corner, "temp": temp, "vdd": vdd, "vod": vod, "devices": devices, "nodes": nodes,
            "idd_a": figures["idd__total"]}


# -----------------------------------------------------------------------------
# DC at the PVT points
# -----------------------------------------------------------------------------
def _label(point) -> str:
    return first_pass._label((point["corner"], point["temp"], point["vdd"]))


def dc_points(folder: Path, jobs: int = 1) -> dict:
    folder = Path(folder)
    rec = read_sizing(folder)
    netlist = folder / f"{rec['block']}.spice"
    if not netlist.is_file():
        raise SizingError(f"{netlist} is missing: run liagm render {folder} first")
    if "limits" not in rec:
        raise SizingError(f"{folder}/sizing.json names no limits file")
    cond = first_pass.conditions(Path(rec["limits"]))
    if "vstep_out" not in cond["params"]:
        raise SizingError(f"{rec['limits']}: the tt corner's params give no vstep_out")
    ends = (-cond["params"]["vstep_out"] / 2, cond["params"]["vstep_out"] / 2)
    work = []
    for corner, temp, vdd in cond["points"]:
        res, cap = cond["rescap"].get(corner, ("nom", "nom"))
        tag = f"{corner}_{temp:g}_{vdd:g}"
        work.append((rec, netlist, folder / "dc" / tag, corner, temp, vdd, res, cap))
        work += [(rec, netlist, folder / "dc" / f"{tag}_{vod:+g}", corner, temp, vdd, res, cap, vod) for vod in ends]
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        runs = list(pool.map(run_op, work))
    points = [r for r in runs if r["vod"] == 0.0]
    held = {(r["corner"], r["temp"], r["vdd"], r["vod"]): r for r in runs if r["vod"] != 0.0}

    design = {d["name"]: d["design"] for d in rec["devices"]}
    ratio0 = design["M5P"]["id_a"] / design["M3P"]["id_a"]
    names = [d["name"] for d in rec["devices"]]
    margins = {n: [p["devices"][n]["vds"] - p["devices"][n]["vdsat"] for p in points] for n in names}
    ratios = [p["devices"]["M5P"]["id"] / p["devices"]["M3P"]["id"] / ratio0 for p in points]
    cm = [((p["nodes"]["OUTP"] + p["nodes"]["OUTN"]) / 2 - p["vdd"] / 2) * 1e3 for p in points]
    keys = [(p["corner"], p["temp"], p["vdd"]) for p in points]
    stack = {key: {vod: {n: held[key + (vod,)]["devices"][n] for n in STACK} for vod in ends} for key in keys}
    at_ends = {n: [min(stack[key][vod][n]["vds"] - stack[key][vod][n]["vdsat"] for vod in ends) for key in keys]
               for n in STACK}

    out = [f"DC at {len(points)} points: VDS - Vdsat per device (V), from one .op of {netlist} at each point.",
           "A diode-connected device (d) is saturated whatever its margin reads and is not counted; nor is",
           "a device with no saturated point to hold (u): the G4 capacitor and the start-up devices.",
           "Worst margin per device:",
           "device      worst V  at                 points below 0",
           "----------  -------  -----------------  --------------"]
    starved = []
    counted = [n for n in names if n not in DIODES and n not in UNBIASED]
    for n in names:
        k = min(range(len(points)), key=lambda i: margins[n][i])
        below = [_label(points[i]) for i, m in enumerate(margins[n]) if m < 0]
        tag = " (d)" if n in DIODES else " (u)" if n in UNBIASED else ""
        out.append(f"{n + tag:<10}  {margins[n][k]:7.3f}  {_label(points[k]):<17}  {len(below)}")
    out += ["", "Per point:",
            "point              worst device  margin V  I5/I3 / design  X V    VSD1 V  VICM V  out CM mV  idd mA",
            "-----------------  ------------  --------  --------------  -----  ------  ------  ---------  ------"]
    for i, p in enumerate(points):
        n = min(counted, key=lambda name: margins[name][i])
        below = [name for name in counted if margins[name][i] < 0]
        if below:
            starved.append((_label(p), below))
        out.append(f"{_label(p):<17}  {n:<12}  {margins[n][i]:8.3f}  {ratios[i]:14.3f}  {p['nodes']['XP']:5.3f}  "
                   f"{p['nodes']['TAIL'] - p['nodes']['XP']:6.3f}  {p['nodes']['VICM']:6.3f}  {cm[i]:9.1f}  {p['idd_a'] * 1e3:6.3f}")
    out.append("")
    if starved:
        out.append(f"Points with a device out of saturation: {len(starved)} of {len(points)}")
        for label, below in starved:
            out.append(f"  {label}: {', '.join(below)}")
    else:
        out.append(f"Points with a device out of saturation: none of {len(points)}")
    low, high = min(ratios), max(ratios)
    out.append(f"I5/I3 over its design ratio {ratio0:.3f}: {low:.3f} to {high:.3f} "
               f"({'inside' if 0.8 <= low and high <= 1.2 else 'outside'} the +-20 % band)")
    low_vdd = min(p["vdd"] for p in points)
    for i, p in enumerate(points):
        if (p["corner"], p["temp"], p["vdd"]) in (("ss", -40.0, low_vdd), ("ff", 125.0, low_vdd)):
            out.append(f"CM amplifier output at {_label(p)}: G4 = {p['nodes']['G4']:.3f} V, "
                       f"MCA margin {margins['MCA'][i]:.3f} V, MNA margin {margins['MNA'][i]:.3f} V")

    # the output stack with the differential output held at the step's ends
    out += ["", f"Output stack with the differential output held at {ends[0]:+g} and {ends[1]:+g} V: the lesser "
            "VDS - Vdsat (mV)", "of the two ends beside the one at zero, at zero / at the ends, and the number of "
            f"points under the {STACK_FLOOR * 1e3:g} mV floor:",
            "point              " + "  ".join(f"{n:>11}" for n in STACK),
            "-----------------  " + "  ".join("-" * 11 for _ in STACK)]
    for i, p in enumerate(points):
        cells = [f"{margins[n][i] * 1e3:5.0f}/{at_ends[n][i] * 1e3:5.0f}" for n in STACK]
        out.append(f"{_label(p):<17}  " + "  ".join(f"{c:>11}" for c in cells))
    short = [(_label(p), n, at_ends[n][i]) for i, p in enumerate(points) for n in STACK
             if p["vdd"] == low_vdd and at_ends[n][i] < STACK_FLOOR]
    out.append(f"At the {low_vdd:g} V points, devices under {STACK_FLOOR * 1e3:g} mV at the step's ends: "
               + (", ".join(f"{n} {m * 1e3:.0f} mV at {lab}" for lab, n, m in short) if short else "none"))
    text = "\n".join(out)
    _write_dc(folder, points, names, margins, ratios, cm, text)
    summary = {"generator": "liagm dc", "design_ratio": ratio0, "ends_v": list(ends),
               "points": [{"point": _label(p), "corner": p["corner"], "temp": p["temp"], "vdd": p["vdd"],
                           "i5_i3_over_design": ratios[i], "out_cm_mv": cm[i],
                           "idd_a": p["idd_a"], "below": [n for n in counted if margins[n][i] < 0],
                           "margins": {n: margins[n][i] for n in names},
                           "ends": {f"{vod:+g}": {n: {"vds": v["vds"], "vdsat": v["vdsat"]}
                                                   for n, v in stack[(p["corner"], p["temp"], p["vdd"])][vod].items()}
                                    for vod in ends}}
                          for i, p in enumerate(points)]}
    (folder / "dc.json").write_text(json.dumps(summary, indent=1) + "\n")
    return {"points": points, "margins": margins, "ratios": ratios, "cm_mv": cm, "starved": starved,
            "design_ratio": ratio0, "at_ends": at_ends, "stack_short": short, "text": text}


def _write_dc(folder: Path, points, names, margins, ratios, cm, text):
    head = "| device | " + " | ".join(_label(p) for p in points) + " |"
    rule = "|---|" + "---|" * len(points)
    rows = [f"| {n} | " + " | ".join(f"{m:.3f}" for m in margins[n]) + " |" for n in names]
    rows.append("| I5/I3 / design | " + " | ".join(f"{r:.3f}" for r in ratios) + " |")
    rows.append("| out CM - VDD/2 (mV) | " + " | ".join(f"{c:.1f}" for c in cm) + " |")
    body = ["# ra_cl DC at the PVT points", "",
            "Generated by `liagm dc` (also run by `liagm size`) from one ngspice .op per point.", "",
            "```", text, "```", "",
            "VDS - Vdsat (V) of every device at every point is given below.", "",
            head, rule, *rows, ""]
    (Path(folder) / "dc.md").write_text("\n".join(body))


# -----------------------------------------------------------------------------
# .op agreement
# -----------------------------------------------------------------------------
def known_misses(path: Path | None) -> dict:
    if path is None:
        return {}
    path = Path(path)
    data = read_toml(path, "known-miss list", SizingError)
    listed = {}
    for k, entry in enumerate(data.get("miss", [])):
        for key in ("device", "quantity", "reason"):
            if not isinstance(entry.get(key), str) or not entry[key].strip():
                raise SizingError(f"known-miss list {path}: miss {k + 1} has no {key}")
        if entry["quantity"] not in ("id", "gm"):
            raise SizingError(f"known-miss list {path}: miss {k + 1}: quantity {entry['quantity']!r} is not id or gm")
        listed[(entry["device"], entry["quantity"])] = entry["reason"]
    return listed


def predict(rec: dict, tables_folder: Path, failed: dict | None = None) -> dict:
    """gm and ID of every device from the tables at its recorded design
    point (current per finger, VDS and VSB at tt). With a dict for failed,
    a device the tables cannot place is recorded there and left out."""
    corner, temp, _ = rec["typical"]
    out = {}
    for d in rec["devices"]:
        if d["name"] in UNBIASED:
            continue
        p = d["design"]
        if not p:
            raise SizingError(f"{d['name']}: sizing.json holds no design point")
        sign = -1 if d["device"].startswith("pfet") else 1
        vds = min(max(p["vds_v"], 0.025), 1.4)
        vsb = min(max(p["vsb_v"], 0.0), 1.32)
        try:
            point = tables.lookup(d["device"], corner, temp, d["l_um"], d["finger_w_um"], sign * vds, sign * vsb,
                                  id_a=p["id_a"] / d["fingers"], kit=rec["kit"], folder=tables_folder, noise=False)
        except tables.TableError as err:
            if failed is None:
                raise SizingError(f"{d['name']}: {err}") from None
            failed[d["name"]] = str(err)
            continue
        out[d["name"]] = {"id": point.id_a * d["fingers"], "gm": point.gm_s * d["fingers"]}
    return out


def compare(predicted: dict, simulated: dict, listed: dict, tolerance: float = TOLERANCE) -> dict:
    rows, misses, unlisted = [], [], []
    for name, pred in predicted.items():
        if name not in simulated:
            raise SizingError(f"{name}: no simulated values")
        for q in ("id", "gm"):
            p, s = pred[q], simulated[name][q]
            if not (math.isfinite(p) and math.isfinite(s)) or p <= 0:
                raise SizingError(f"{name}: {q} predicted {p!r}, simulated {s!r}: not comparable")
            err = s / p - 1.0
            rows.append((name, q, p, s, err))
            if abs(err) > tolerance:
                misses.append((name, q, err))
                if (name, q) not in listed:
                    unlisted.append((name, q, err))
    return {"rows": rows, "misses": misses, "unlisted": unlisted}


def opcheck(folder: Path, tables_folder: Path | None = None, known: Path | None = None) -> dict:
    folder = Path(folder)
    rec = read_sizing(folder)
    tables_folder = Path(tables_folder or tables.FOLDER)
    netlist = folder / f"{rec['block']}.spice"
    if not netlist.is_file():
        raise SizingError(f"{netlist} is missing: run liagm render {folder} first")
    listed = known_misses(known)
    failed = {}
    predicted = predict(rec, tables_folder, failed)
    corner, temp, vdd = rec["typical"]
    op = run_op((rec, netlist, folder / "op", corner, temp, vdd, "nom", "nom"))
    result = compare(predicted, op["devices"], listed)

    lines = [f".op agreement at {corner}/{temp:g} C/{vdd:g} V: predicted from the tables at the recorded "
             f"design point, simulated by ngspice; miss above {TOLERANCE:.0%}.",
             "device  quantity  predicted    simulated    error",
             "------  --------  -----------  -----------  -------"]
    for name, q, p, s, err in result["rows"]:
        mark = "  miss" if abs(err) > TOLERANCE else ""
        mark += " (listed)" if mark and (name, q) in listed else ""
        lines.append(f"{name:<6}  {q:<8}  {p:11.4e}  {s:11.4e}  {100 * err:+6.1f}%{mark}")
    # a device that the tables cannot place has no prediction: a miss that
    # no list covers
    for name, why in failed.items():
        lines.append(f"{name:<6}  id, gm    not predicted: {why}")
        result["unlisted"] += [(name, "id", math.nan), (name, "gm", math.nan)]
        result["misses"] += [(name, "id", math.nan), (name, "gm", math.nan)]
    lines.append("")
    lines.append(f"Misses: {len(result['misses'])} of {len(result['rows']) + 2 * len(failed)}; not on the "
                 f"known-miss list: {len(result['unlisted'])}")
    for name, q, err in result["misses"]:
        reason = None if name in failed else listed.get((name, q))
        figure = "not predicted" if name in failed else f"{100 * err:+.1f}%"
        lines.append(f"  {name} {q} {figure}" + (f"  listed: {reason}" if reason else "  NOT LISTED"))
    verdict = "PASS" if not result["unlisted"] else "FAIL"
    lines.append(f"opcheck: {verdict}")
    text = "\n".join(lines)
    (folder / "op_check.md").write_text("# ra_cl .op agreement\n\nGenerated by `liagm opcheck`.\n\n```\n"
                                        + text + "\n```\n")
    return {**result, "text": text, "passed": not result["unlisted"]}
