# =============================================================================
# size.py  liagm size: first pass, record, netlist, DC and .op check
# =============================================================================
from __future__ import annotations

import json
import math
from pathlib import Path

from liagm import kit as kitmod
from liagm.sizing import first_pass, netlist, opcheck
from liagm.sizing.circuit import CAPACITORS, RESISTORS, ROSTER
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


# -----------------------------------------------------------------------------
# Record
# -----------------------------------------------------------------------------
def _resistor_geometry(kit, ohms: float) -> tuple:
    """Narrowest width of the kit's list whose length is at least twice the
    width and above the minimum."""
    res = kit.resistor
    for w in res.widths_um:
        l = res.length_um(ohms, w)
        if l >= max(res.l_min_um, 2 * w):
            return w, round(l, 3)
    w = res.widths_um[-1]
    return w, round(max(res.length_um(ohms, w), res.l_min_um), 3)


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
        w, l = _resistor_geometry(kit, sizes.ohms[name])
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
               "cm_poles_mhz": {k: round(v * 1e-6, 3) for k, v in f.cm_poles_hz.items()}}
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

    return {
        "generator": command,
        "block": spec.name, "kit": spec.kit, "spec": str(spec.path), "topology": spec.topology,
        "limits": str(spec.limits),
        "params": result["params"], "typical": list(result["typical"]),
        "variables": {k: round(v, 4) for k, v in result["variables"].items()},
        "ibias_a": sizes.ibias_a,
        "devices": devices, "resistors": resistors, "capacitors": capacitors,
        "nodes_typical": {k: round(v, 4) for k, v in typical.point.nodes.items()} if typical else {},
        "noise_shares_typical": {k: round(v, 4) for k, v in typical.noise_parts.items()} if typical else {},
        "predicted": predicted, "points": points, "passes": result["history"],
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
    lines.append("Operating point: tt, 27 C, 1.2 V. noise %: share of the input-referred noise power, "
                 "both sides of a pair counted on its P row.")
    return "\n".join(lines)


def figures_table(rec: dict) -> str:
    lines = ["row       predicted   unit       worst at           aim     limit",
             "--------  ----------  ---------  -----------------  ------  --------"]
    for name, p in rec["predicted"].items():
        limit = (f">= {p['min']:g}" if p["max"] is None else
                 f"<= {p['max']:g}" if p["min"] is None else f"{p['min']:g} to {p['max']:g}")
        lines.append(f"{p['row']:<8}  {p['value']:10.3f}  {p['unit']:<9}  {p['at']:<17}  {p['aim']:6g}  {limit}")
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
    lines = ["point              DR MHz  DF MHz  G4 MHz  G4C MHz  held: ugf MHz  pm deg",
             "-----------------  ------  ------  ------  -------  -------------  ------"]
    for p in rec["points"]:
        label = first_pass._label((p["corner"], p["temp"], p["vdd"]))
        q = p["cm_poles_mhz"]
        lines.append(f"{label:<17}  {q['DR']:6.1f}  {q['DF']:6.1f}  {q['G4']:6.3f}  {q['G4C']:7.1f}  "
                     f"{p['cm_ugf_held']:13.1f}  {p['cm_pm_held']:6.1f}")
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# liagm size
# -----------------------------------------------------------------------------
def size(spec: Spec, out: Path, tables: Path, vdd: float, beta, cload, command: str,
         jobs: int = 1, known: Path | None = None, log=print) -> int:
    result = first_pass.run(spec, tables, vdd, beta, cload, log=log)
    rec = record(spec, result, command)
    out.mkdir(parents=True, exist_ok=True)
    (out / "sizing.json").write_text(json.dumps(rec, indent=1) + "\n")
    log(f"{spec.name}: wrote {out / 'sizing.json'}")
    log("")
    log(device_table(rec))
    log("")
    log("Predicted figures, worst of the 27 points (idd at 1.2 V only):")
    log(figures_table(rec))
    log("")
    log("Predicted figures per point (CM: the CM loop broken at the outputs):")
    log(points_table(rec))
    log("")
    log("Inner poles of the CM loop per point (G4 with its capacitor), and the CM loop without the")
    log("second path, as with the summing-node CM held:")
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
