# =============================================================================
# size.py  liagm size: first pass, record, netlist, DC and .op check
# =============================================================================
from __future__ import annotations

import json
import math
import re
from pathlib import Path

from liagm import kit as kitmod
from liagm.sizing import first_pass, netlist, opcheck
from liagm.sizing.circuit import CAPACITORS, RESISTORS, ROSTER, SizingError
from liagm.sizing.spec import Spec

# figure of each target: attribute of circuit.Figures, scale to the row's unit
FIGURES = {
    "a0":       ("a0_db",        1.0),
    "ugf":      ("ugf_hz",       1e-6),
    "pm":       ("pm_deg",       1.0),
    "noise":    ("noise_v_rthz", 1e9),
    "settle":   ("settle_s",     1e9),
    "idd":      ("idd_a",        1e3),
    "cm_error": ("cm_error_v",   1e3),
    "cm_pm":    ("cm_pm_deg",    1.0),
}

# what sets each device's current, as design_currents and _replicas size it
#    devices                                                role                     set by
CURRENT = (
    ("M0 M1P M1N",                                         "pair current",          "variable.pair_ua"),
    ("M3P M3N",                                            "pair load",             "choice.load_share"),
    ("M2P M2N",                                            "bleed",                 "choice.load_share choice.bleed_share"),
    ("M4P M4N",                                            "CM sink",               "choice.load_share choice.bleed_share"),
    ("M5P M5N M6P M6N M7P M7N M8P M8N",                    "output branch",         "variable.stage2_ua"),
    ("MFP MFN MKP MKN",                                    "sense follower",        "choice.follow_ua"),
    ("MFR MKR",                                            "reference follower",    "choice.follow_ua choice.follow_ratio"),
    ("MSA MSB MTS",                                        "CM amplifier",          "choice.sense_tail_ua"),
    ("MPA MPB MCA MCB MNA MNB",                            "CM amplifier folding",  "choice.fold_ua choice.sense_tail_ua"),
    ("MB4 M2D",                                            "bleed reference",       "choice.bleed_ua"),
    ("MB1",                                                "bias reference",        "variable.ibias_ua"),
    ("MB2 MB3 MBP MBD MBQ MBN",                            "bias branch",           "choice.branch_ua"),
    ("M1R",                                                "replica of M1P",        "choice.replica_pair"),
    ("M3R",                                                "replica of M3P",        "choice.replica_load"),
    ("MRS",                                                "sink of M1R",           "choice.replica_pair"),
    ("MRA",                                                "source of M1R and M3R", "choice.replica_pair choice.replica_load"),
)
REPLICAS = {"M1R": "M1P", "M3R": "M3P"}
GROUP_OF = {name: group for name, group, *_ in ROSTER}

SUPPLY_TOLERANCE = 1e-6     # V
BOUND_TOLERANCE  = 1e-9     # of the bound


# -----------------------------------------------------------------------------
# Command-line values against the specification
# -----------------------------------------------------------------------------
def supply(cond: dict, vdd: float, limits: Path | str = "the limits file") -> float:
    """The listed supply that --vdd names."""
    listed = sorted({point[2] for point in cond["points"]})
    if not listed:
        raise SizingError(f"{limits} lists no supplies")
    for value in listed:
        if abs(vdd - value) <= SUPPLY_TOLERANCE:
            return value
    names = ", ".join(f"{value:g}" for value in listed)
    raise SizingError(f"--vdd {vdd:g} is not a supply of the specification: {limits} lists {names} V; "
                      f"give one of those")


def check_cload(cond: dict, cload: float | None, limits: Path | str = "the limits file") -> None:
    listed = cond["params"].get("cload")
    if isinstance(listed, bool) or not isinstance(listed, (int, float)) or not listed > 0:
        raise SizingError(f"{limits}: the tt corner's params give no cload above zero ({listed!r})")
    if cload is not None and not (math.isfinite(cload) and cload > 0):
        raise SizingError(f"--cload {cload:g} F must be a capacitance above zero")


def cload_line(rec: dict) -> str:
    """A line for a load other than the specification's, else nothing."""
    used, listed = rec["cload_pf"]["used"], rec["cload_pf"]["specification"]
    if math.isclose(used, listed, rel_tol=1e-6):
        return ""
    return f"cload {used:g} pF given, the specification's is {listed:g} pF: figures below are at {used:g} pF"


# -----------------------------------------------------------------------------
# Errors of the first pass
# -----------------------------------------------------------------------------
# The tables' errors reach here as text, from circuit._look ("M1R at ff/125 C:
# ..."), first_pass.fingers ("MSA1: ...") and first_pass._finger ("group pair:
# ..."). A text of another form passes through unchanged.
ORIGIN   = re.compile(r"(?:group (?P<group>\w+)|(?P<device>[A-Z][A-Z0-9]*)(?: at (?P<where>[^:]+))?): "
                      r"(?P<model>\w+): (?P<rest>.+)", re.S)
ID_RANGE = re.compile(r"ID = (?P<value>\S+) A per finger is outside the table's range "
                      r"\((?P<low>\S+) to (?P<high>\S+) A\) (?P<at>.+)", re.S)
GM_RANGE = re.compile(r"gm/ID = (?P<value>\S+) /V is outside the (?P<grid>table's range|noise sub-grid) "
                      r"\((?P<low>\S+) to (?P<high>\S+) /V\) (?P<at>.+)", re.S)
VGS_OFF  = re.compile(r"vgs = \S+ V is off the table's grid")


def _knob(spec: Spec, knob: str) -> str:
    section, key = knob.split(".")
    return f"{knob} = {spec.choice[key]:g}" if section == "choice" else knob


def _knobs(device: str) -> list:
    return next((knobs.split() for names, _, knobs in CURRENT if device in names.split()), [])


def _identity(spec: Spec, device: str) -> str:
    role = next((role for names, role, _ in CURRENT if device in names.split()), None)
    if role is None:
        return f"{device} (group {GROUP_OF[device]})"
    return f"{device} (group {GROUP_OF[device]}, {role} by {' and '.join(_knob(spec, k) for k in _knobs(device))})"


def _density(device: str) -> str:
    """Group whose gm_id sets the device's current per finger: that of its
    family's reference, or of the device a replica copies."""
    original = REPLICAS.get(device, device)
    for ref, members in first_pass.FAMILIES:
        if original == ref or original in members:
            return GROUP_OF[ref]
    return GROUP_OF[device]


def _number(text: str) -> float:
    try:
        return float(text)
    except ValueError:
        return math.nan


def explain(spec: Spec, message: str) -> str:
    """The first pass's error with the device, its group and the density or
    choice to change."""
    origin = ORIGIN.fullmatch(message)
    if not origin or (origin["device"] and origin["device"] not in GROUP_OF):
        return message

    if origin["group"]:
        group = origin["group"]
        if group not in spec.groups:
            return message
        g = spec.groups[group]
        found = GM_RANGE.fullmatch(origin["rest"])
        if not found or found["grid"] != "table's range":
            return message
        return (f"group.{group}.gm_id = {g.gm_id:g} lies outside what {origin['model']} reaches at "
                f"L {g.l_um:g} um ({found['low']} to {found['high']} /V {found['at']}): set it inside that range")

    device = origin["device"]
    where = f" at {origin['where']}" if origin["where"] else ""
    group = _density(device)
    gm_id = f"group.{group}.gm_id (now {spec.groups[group].gm_id:g})"
    knobs = " and ".join(_knobs(device))
    # fingers are rounded from the current, so the current per finger follows
    # the density; only a device down to one finger gains from more current
    aside = f"; its current per finger follows the density, not {knobs}, unless it has one finger" if knobs else ""

    found = ID_RANGE.fullmatch(origin["rest"])
    if found:
        value, low, high = (_number(found[k]) for k in ("value", "low", "high"))
        span = f"the table's range ({low * 1e6:.3g} to {high * 1e6:.3g} uA {found['at']})"
        if value < low:
            return (f"{_identity(spec, device)} needs {value * 1e6:.3g} uA per finger{where}, below {span}: "
                    f"lower {gm_id} for more current per finger{aside}")
        if value > high:
            return (f"{_identity(spec, device)} needs {value * 1e6:.3g} uA per finger{where}, above {span}: "
                    f"raise {gm_id} for less current per finger{aside}")

    found = GM_RANGE.fullmatch(origin["rest"])
    if found:
        value, low, high = (_number(found[k]) for k in ("value", "low", "high"))
        span = f"the {found['grid']} ({found['low']} to {found['high']} /V {found['at']})"
        if value > high:
            return (f"{_identity(spec, device)} works at gm/ID {value:.4g} /V{where}, above {span}: "
                    f"lower {gm_id}")
        if value < low:
            return (f"{_identity(spec, device)} works at gm/ID {value:.4g} /V{where}, below {span}: "
                    f"raise {gm_id}")

    if VGS_OFF.match(origin["rest"]):
        return f"{_identity(spec, device)}{where}: {origin['model']}: {origin['rest']}; its density is {gm_id}"
    return message


# -----------------------------------------------------------------------------
# Verdicts
# -----------------------------------------------------------------------------
def verdict(p: dict) -> str:
    """met, or the distance to the row's nearer limit."""
    value, low, high = p["value"], p["min"], p["max"]
    if low is None and high is None:
        raise SizingError(f"row {p['row']} has neither a min nor a max")
    for limit in (low, high):
        if limit is not None and (isinstance(limit, bool) or not isinstance(limit, (int, float))):
            raise SizingError(f"row {p['row']}: limit {limit!r} is not a number")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        return "miss: no figure"
    short = max(low - value if low is not None else 0.0, value - high if high is not None else 0.0)
    return "met" if short <= 0 else f"miss by {short:.3g} {p['unit']}"


def missed(predicted: dict) -> list:
    return [p["row"] for p in predicted.values() if verdict(p) != "met"]


def miss_line(rec: dict) -> str:
    return f"predicted to miss: {', '.join(missed(rec['predicted'])) or 'none'}"


def at_bound(variables: dict, values: dict) -> dict:
    """Free variables that ended at a bound, with the bound."""
    out = {}
    for name, var in variables.items():
        if name not in values:
            raise SizingError(f"variable {name} has no final value")
        for bound, limit in (("min", var.low), ("max", var.high)):
            if abs(values[name] - limit) <= BOUND_TOLERANCE * max(abs(limit), 1.0):
                out[name] = {"value": round(values[name], 4), "bound": bound}
    return out


def bound_line(rec: dict) -> str:
    names = [f"{name} = {b['value']:g} ({b['bound']})" for name, b in rec["at_bound"].items()]
    return f"at a bound: {', '.join(names) or 'none'}"


# -----------------------------------------------------------------------------
# Record
# -----------------------------------------------------------------------------
def record(spec: Spec, result: dict, command: str) -> dict:
    kit = kitmod.get(spec.kit)
    sizes = result["sizes"]
    typical = result["results"][result["typical"]] if result["typical"] in result["results"] else None
    tt = typical.devices if typical else {}
    devices = []
    for name, group, d, g, s, b, role in ROSTER:
        grp = spec.groups[group]
        point = tt.get(name, {})
        devices.append({
            "name": name, "role": role, "group": group, "device": grp.device,
            "model": kit.device(grp.device).model, "nets": {"d": d, "g": g, "s": s, "b": b},
            "l_um": grp.l_um, "finger_w_um": grp.finger_w_um, "fingers": sizes.fingers[name],
            "w_um": round(grp.finger_w_um * sizes.fingers[name], 3),
            "design": {k: point[k] for k in ("id_a", "vgs_v", "vds_v", "vsb_v", "gm_id", "gm_s", "gds_s",
                                              "vdsat_v", "ft_hz", "cgg_f")} if point else {},
        })
    resistors = []
    for name, plus, minus, role in RESISTORS:
        w, l = kit.resistor.geometry(sizes.ohms[name])
        resistors.append({"name": name, "role": role, "plus": plus, "minus": minus, "model": kit.resistor.model,
                          "ohms": round(sizes.ohms[name], 2), "w_um": w, "l_um": l})
    side = round(kit.mim.side_um(sizes.cc_f), 3)
    capacitors = [{"name": name, "bottom": bottom, "top": top, "model": kit.mim.model, "farads": sizes.cc_f,
                   "w_um": side, "l_um": side} for name, bottom, top in CAPACITORS]

    points = []
    for (corner, temp, vdd), f in result["results"].items():
        row = {"corner": corner, "temp": temp, "vdd": vdd, "a1": round(f.a1, 3),
               "cm_ugf": round(f.cm_ugf_hz * 1e-6, 3), "cm_gain": round(f.cm_gain_db, 2),
               "cm_ugf_held": round(f.cm_ugf_held_hz * 1e-6, 3), "cm_pm_held": round(f.cm_pm_held_deg, 3),
               "cm_poles_mhz": {k: round(v * 1e-6, 3) for k, v in f.cm_poles_hz.items()},
               "cm_ends": {"vod_v": f.cm_ends["vod_v"], "gain": round(f.cm_ends["gain_db"], 2),
                           "ugf": round(f.cm_ends["ugf_hz"] * 1e-6, 3), "pm": round(f.cm_ends["pm_deg"], 3)}}
        for target, (attr, scale) in FIGURES.items():
            row[target] = round(getattr(f, attr) * scale, 4)
        row["flags"] = f.point.flags
        points.append(row)

    predicted = {}
    for name, (key, value) in result["worst"].items():
        t = spec.targets[name]
        attr, scale = FIGURES[name]
        predicted[name] = {"row": t.row, "value": round(value * scale, 4), "unit": t.unit,
                           "at": first_pass._label(key), "aim": t.aim, "min": t.limit_min, "max": t.limit_max}
        predicted[name]["verdict"] = verdict(predicted[name])

    return {
        "generator": command,
        "block": spec.name, "kit": spec.kit, "spec": str(spec.path), "topology": spec.topology,
        "limits": str(spec.limits),
        "params": result["params"], "typical": list(result["typical"]),
        "cload_pf": {"used": result["params"]["cload"] * 1e12,
                     "specification": result["conditions"]["params"]["cload"] * 1e12},
        "variables": {k: round(v, 4) for k, v in result["variables"].items()},
        "at_bound": at_bound(spec.variables, result["variables"]),
        "ibias_a": sizes.ibias_a,
        "devices": devices, "resistors": resistors, "capacitors": capacitors,
        "nodes_typical": {k: round(v, 4) for k, v in typical.point.nodes.items()} if typical else {},
        "noise_shares_typical": {k: round(v, 4) for k, v in typical.noise_parts.items()} if typical else {},
        "predicted": predicted, "predicted_to_miss": missed(predicted),
        "points": points, "passes": result["history"],
    }


# -----------------------------------------------------------------------------
# Printing
# -----------------------------------------------------------------------------
def device_table(rec: dict) -> str:
    shares = rec.get("noise_shares_typical", {})
    lines = ["device  type           W um     L um  fingers  gm/ID   gm mS   gds uS   fT GHz  noise %",
             "------  -------------  -------  ----  -------  -----  ------  -------  -------  -------"]
    for d in rec["devices"]:
        p = d["design"]
        share = f"{100 * shares[d['name']]:7.1f}" if d["name"] in shares else "      -"
        lines.append(f"{d['name']:<6}  {d['device']:<13}  {d['w_um']:7.1f}  {d['l_um']:4.2f}  {d['fingers']:7d}  "
                     f"{p.get('gm_id', math.nan):5.1f}  {p.get('gm_s', math.nan) * 1e3:6.3f}  "
                     f"{p.get('gds_s', math.nan) * 1e6:7.2f}  {p.get('ft_hz', math.nan) / 1e9:7.2f}  {share}")
    corner, temp, vdd = rec["typical"]
    lines.append(f"Operating point: {corner}, {temp:g} C, {vdd:g} V. noise %: share of the input-referred noise "
                 "power, both sides of a pair counted on its P row.")
    return "\n".join(lines)


def figures_table(rec: dict) -> str:
    lines = ["row       value       unit       worst at           aim     limit      predicted",
             "--------  ----------  ---------  -----------------  ------  ---------  ----------------"]
    for name, p in rec["predicted"].items():
        limit = (f">= {p['min']:g}" if p["max"] is None else
                 f"<= {p['max']:g}" if p["min"] is None else f"{p['min']:g} to {p['max']:g}")
        lines.append(f"{p['row']:<8}  {p['value']:10.3f}  {p['unit']:<9}  {p['at']:<17}  {p['aim']:6g}  "
                     f"{limit:<9}  {verdict(p)}")
    return "\n".join(lines)


def points_table(rec: dict) -> str:
    lines = ["point               A1     a0 dB  ugf MHz  pm deg  noise nV  settle ns  idd mA  cm mV   "
             "CM dB  CM ugf MHz  CM pm deg",
             "-----------------  -----  ------  -------  ------  --------  ---------  ------  ------  "
             "-----  ----------  ---------"]
    for p in rec["points"]:
        label = first_pass._label((p["corner"], p["temp"], p["vdd"]))
        lines.append(f"{label:<17}  {p['a1']:5.2f}  {p['a0']:6.1f}  {p['ugf']:7.1f}  {p['pm']:6.1f}  "
                     f"{p['noise']:8.2f}  {p['settle']:9.2f}  {p['idd']:6.3f}  {p['cm_error']:6.1f}  "
                     f"{p['cm_gain']:5.1f}  {p['cm_ugf']:10.1f}  {p['cm_pm']:9.1f}"
                     + (f"  {'; '.join(p['flags'])}" if p["flags"] else ""))
    return "\n".join(lines)


def cm_poles_table(rec: dict) -> str:
    lines = ["point              FP MHz  CMS MHz  FA MHz  DB MHz  G4 MHz  zero MHz  held: ugf MHz  pm deg  "
             "ends: CM dB  ugf MHz  pm deg",
             "-----------------  ------  -------  ------  ------  ------  --------  -------------  ------  "
             "-----------  -------  ------"]
    for p in rec["points"]:
        label = first_pass._label((p["corner"], p["temp"], p["vdd"]))
        q, e = p["cm_poles_mhz"], p["cm_ends"]
        lines.append(f"{label:<17}  {q['FP']:6.1f}  {q['CMS']:7.1f}  {q['FA']:6.1f}  {q['DB']:6.1f}  {q['G4']:6.1f}  "
                     f"{q['zero']:8.2f}  {p['cm_ugf_held']:13.1f}  {p['cm_pm_held']:6.1f}  "
                     f"{e['gain']:11.1f}  {e['ugf']:7.1f}  {e['pm']:6.1f}")
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# liagm size
# -----------------------------------------------------------------------------
def size(spec: Spec, out: Path, tables: Path, vdd: float, beta, cload, command: str,
         jobs: int = 1, known: Path | None = None, log=print, refined: Path | None = None) -> int:
    cond = first_pass.conditions(spec.limits)
    vdd = supply(cond, vdd, spec.limits)
    check_cload(cond, cload, spec.limits)
    point = None
    if refined is not None:
        from liagm.sizing import refine
        point = refine.read(refined)
        spec = refine.variant(spec, point["values"])
        log(f"{spec.name}: sized at the refined point of {refined} (evaluation {point.get('best')} of "
            f"{point.get('evaluations')}), no first-pass updates")
    try:
        result = first_pass.run(spec, tables, vdd, beta, cload, log=log, passes=0 if point else first_pass.OUTER)
    except SizingError as err:
        raise SizingError(explain(spec, str(err))) from None
    rec = record(spec, result, command)
    if point is not None:
        rec["refined"] = {"file": str(refined), "values": point["values"], "evaluations": point.get("evaluations"),
                          "best": point.get("best"), "feasible": point.get("feasible")}
    out.mkdir(parents=True, exist_ok=True)
    (out / "sizing.json").write_text(json.dumps(rec, indent=1) + "\n")
    log(f"{spec.name}: wrote {out / 'sizing.json'}")
    log("")
    log(device_table(rec))
    log("")
    log("Predicted figures, worst of the 27 points (idd at 1.2 V only):")
    if cload_line(rec):
        log(cload_line(rec))
    log(figures_table(rec))
    log(bound_line(rec))
    log(miss_line(rec))
    log("")
    log("Predicted figures per point (CM: the CM loop broken at the outputs):")
    log(points_table(rec))
    log("")
    log("Inner poles and zero of the CM loop per point, the CM loop without the second path, as with")
    log("the summing-node CM held, and the CM loop with the output held at the step's ends:")
    log(cm_poles_table(rec))

    path = netlist.write(out)
    log("")
    log(f"{spec.name}: wrote {path}")

    log("")
    dc = opcheck.dc_points(out, jobs=jobs)
    log(dc["text"])
    log("")
    check = opcheck.opcheck(out, tables, known=known)
    log(check["text"])
    return 0
