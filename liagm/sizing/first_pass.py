# =============================================================================
# first_pass.py  first-pass sizing of ra_cl from the tables
# =============================================================================
from __future__ import annotations

import math
from dataclasses import replace
from pathlib import Path

from liagm import kit as kitmod
from liagm import limits as limits_mod
from liagm import tables
from liagm.sizing import circuit, equations, junctions
from liagm.sizing.circuit import ROSTER, Sizes, SizingError
from liagm.sizing.spec import Spec

OUTER = 10          # passes of the equations over the 27 points
TT = ("tt", 27.0)

# VDS and VSB at which each group's density is read before the first DC
# solution exists, in magnitudes
HINT = {"pair": 0.25, "source": 0.2, "load": 0.55, "sink": 0.35, "cm_sink": 0.45, "cascode_n": 0.3,
        "cascode_p": 0.3, "bias_n": 0.5, "follower": 0.6, "sense": 0.3, "fold_p": 0.2, "fold_n": 0.6}

# start-up devices: fixed finger counts, sized by hand for speed, not current
STARTUP = {"MSU": 2, "MSK": 1, "MSW": 1}

# G4 zero capacitor: gate voltage at which its capacitance is read
CAP_VGS = 0.6


# -----------------------------------------------------------------------------
# Test conditions of the specification
# -----------------------------------------------------------------------------
def conditions(limits: Path) -> dict:
    return limits_mod.conditions(limits, SizingError)


# -----------------------------------------------------------------------------
# Fingers from currents
# -----------------------------------------------------------------------------
def design_currents(spec: Spec, v: dict) -> dict:
    c = spec.choice
    i1, i8 = v["pair_ua"] * 1e-6, v["stage2_ua"] * 1e-6
    i3 = c["load_share"] * i1
    i2 = c["bleed_share"] * (i1 - i3)
    i4 = i1 - i3 - i2
    ib, it, ifold, ileg = (c[k] * 1e-6 for k in ("branch_ua", "sense_tail_ua", "fold_ua", "bleed_ua"))
    ifol = c["follow_ua"] * 1e-6
    iref = ifol / c["follow_ratio"]
    i1r, i3r = i1 / c["replica_pair"], i3 / c["replica_load"]
    return {
        "M0": 2 * i1, "M1P": i1, "M1N": i1, "M3P": i3, "M3N": i3, "M2P": i2, "M2N": i2, "M4P": i4, "M4N": i4,
        "M5P": i8, "M5N": i8, "M6P": i8, "M6N": i8, "M7P": i8, "M7N": i8, "M8P": i8, "M8N": i8,
        "MFP": ifol, "MFN": ifol, "MFR": iref, "MKP": ifol, "MKN": ifol, "MKR": iref,
        "MSA": it / 2, "MSB": it / 2, "MTS": it, "MPA": ifold, "MPB": ifold,
        "MCA": ifold - it / 2, "MCB": ifold - it / 2, "MNA": ifold - it / 2, "MNB": ifold - it / 2,
        "MB4": ileg, "M2D": ileg,
        "MB1": v["ibias_ua"] * 1e-6, "MB2": ib, "MB3": ib, "MBP": ib, "MBD": ib, "MBQ": ib,
        "MBN": ib, "MRA": i1r + i3r, "M3R": i3r, "M1R": i1r, "MRS": i1r,
    }


def _finger(spec: Spec, group: str, vds: float, vsb: float, folder: Path, gm_id=None, vgs=None):
    """One finger of a group's device at its density (gm_id) or at a gate
    voltage, voltages in magnitudes."""
    g = spec.groups[group]
    s = -1 if g.device.startswith("pfet") else 1
    key = {"vgs": s * vgs} if vgs is not None else {"gm_id": gm_id or g.gm_id}
    try:
        return tables.lookup(g.device, *TT, g.l_um, g.finger_w_um, s * vds, s * vsb,
                             kit=spec.kit, folder=folder, noise=False, **key)
    except tables.TableError as err:
        raise SizingError(f"group {group}: {err}") from None


# Mirror families: the reference sets the gate voltage at its group's
# density, and each member gets the fingers that carry its current at that
# gate voltage and its own VDS, so that channel-length modulation is sized in.
FAMILIES = (
    ("M1P", ("M1N",)),
    ("M5P", ("M5N", "M3P", "M3N")),
    ("MB1", ("MB2", "MB3", "MTS", "MRS", "MKP", "MKN", "MKR")),
    ("MBP", ("M0", "M8P", "M8N", "MBQ", "MRA", "MB4", "MPA", "MPB")),
    ("M2D", ("M2P", "M2N")),
    ("M4P", ("M4N",)),
    ("MBN", ("M6P", "M6N")),
    ("MBD", ("M7P", "M7N")),
    ("MFP", ("MFN", "MFR")),
    ("MSA", ("MSB",)),
    ("MCA", ("MCB",)),
    ("MNB", ("MNA",)),
)

# families whose members are degenerated in proportion to their fingers
DEGENERATED = ("M2D",)

# the two halves of the CM amplifier: equal finger counts, or it carries an
# offset of its own
PAIRS = (("MFP", "MFN"), ("MKP", "MKN"), ("MSA", "MSB"), ("MPA", "MPB"), ("MCA", "MCB"), ("MNB", "MNA"))


def fingers(spec: Spec, currents: dict, hints: dict, folder: Path) -> dict:
    group_of = {name: group for name, group, *_ in ROSTER}

    def bias(name):
        return hints.get(name, (HINT[group_of[name]], 0.0))

    f = {}
    for ref, members in FAMILIES:
        if ref == "MB1":
            _replicas(spec, currents, f)
        group = group_of[ref]
        vds, vsb = bias(ref)
        unit = _finger(spec, group, vds, vsb, folder)
        if ref in ("M1P", "MSA"):
            f[ref] = max(2, 2 * round(currents[ref] / unit.id_a / 2))
        else:
            f[ref] = max(1, round(currents[ref] / unit.id_a))
        # the reference's own gate voltage at the current its fingers carry
        per = currents[ref] / f[ref]
        g = spec.groups[group]
        s = -1 if g.device.startswith("pfet") else 1
        try:
            vgs = abs(tables.lookup(g.device, *TT, g.l_um, g.finger_w_um, s * vds, s * vsb, id_a=per,
                                    kit=spec.kit, folder=folder, noise=False).vgs_v)
        except tables.TableError as err:
            raise SizingError(f"{ref}: {err}") from None
        for name in members:
            # the bleed's resistors scale with its fingers, which leaves only
            # a little of the VDS difference to size in, so its sinks take
            # the current ratio alone
            if ref in DEGENERATED:
                f[name] = max(1, round(f[ref] * currents[name] / currents[ref]))
                continue
            m_vds, m_vsb = bias(name)
            unit = _finger(spec, group_of[name], m_vds, m_vsb, folder, vgs=vgs)
            f[name] = max(1, round(currents[name] / unit.id_a))
    for a, b in PAIRS:
        f[b] = f[a]
    # the reference follower and its sink are the sense followers' scaled
    # down by a whole ratio, so that all three run at one density
    k = spec.choice["follow_ratio"]
    for sense, reference, twin in (("MFP", "MFR", "MFN"), ("MKP", "MKR", "MKN")):
        f[sense] = f[twin] = k * max(1, round(f[sense] / k))
        f[reference] = f[sense] // k
    f.update(STARTUP)
    f["CZ"] = _cap_fingers(spec, folder)
    missing = [name for name, *_ in ROSTER if name not in f]
    if missing:
        raise SizingError(f"no finger count for {', '.join(missing)}")
    return f


def _cap_fingers(spec: Spec, folder: Path) -> int:
    """Fingers of the zero capacitor for the choice's capacitance, read as
    the gate capacitance of one finger at G4's level."""
    unit = _finger(spec, "cap", 0.025, 0.0, folder, vgs=CAP_VGS)
    return max(1, round(spec.choice["zero_pf"] * 1e-12 / unit.cgg_f))


def _replicas(spec: Spec, currents: dict, f: dict) -> None:
    """Replica fingers first, then their currents from the finger ratio, so
    that a replica keeps its original's density whatever the rounding."""
    for replica, original, ratio in (("M1R", "M1P", spec.choice["replica_pair"]),
                                     ("M3R", "M3P", spec.choice["replica_load"])):
        f[replica] = max(1, round(f[original] / ratio))
        currents[replica] = currents[original] * f[replica] / f[original]
    currents["MRS"] = currents["M1R"]
    currents["MRA"] = currents["M1R"] + currents["M3R"]


def resistors(spec: Spec, currents: dict, fingers: dict) -> dict:
    """Resistances from the choices. The bleed's resistors scale with its
    fingers against its diode's, so that the mirror is matched however the
    fingers were rounded."""
    c = spec.choice
    r2d = c["deg_m2_v"] / currents["M2D"]
    return {
        "R2P": r2d * fingers["M2D"] / fingers["M2P"],
        "R2N": r2d * fingers["M2D"] / fingers["M2N"],
        "R2D": r2d,
        "R4P": c["deg_m4_v"] / currents["M4P"],
        "R4N": c["deg_m4_v"] / currents["M4N"],
        "RZ":  c["zero_ohms"],
        "RAP": c["avg_kohms"] * 1e3,
        "RAN": c["avg_kohms"] * 1e3,
        "RBP": c["vsd_m8_v"] / currents["MB3"],
        "RBN": c["vds_m5_v"] / currents["MBQ"],
        "RX":  c["vsd_pair_v"] / currents["M3R"],
    }


def plate(spec: Spec, ohms: float) -> float:
    """Capacitance of an averaging resistor's plate to the substrate at each
    end, as drawn at its width and length."""
    res = kitmod.get(spec.kit).resistor
    w, l = res.geometry(ohms)
    return res.plate_f(w, l) / 2


def build_sizes(spec: Spec, v: dict, hints: dict, folder: Path) -> Sizes:
    currents = design_currents(spec, v)
    counts = fingers(spec, currents, hints, folder)    # also sets the replicas' currents
    shapes = {name: (spec.groups[group].finger_w_um, spec.groups[group].l_um) for name, group, *_ in ROSTER}
    try:
        diffusion = junctions.drawn(counts, shapes, spec.kit)
    except ValueError as err:
        raise SizingError(f"drawn diffusion: {err}") from None
    ohms = resistors(spec, currents, counts)
    return Sizes(counts, ohms, v["cc_pf"] * 1e-12, v["ibias_ua"] * 1e-6, spec.groups, folder, spec.kit,
                 plate(spec, ohms["RAP"]), diffusion)


# -----------------------------------------------------------------------------
# Evaluation at the PVT points
# -----------------------------------------------------------------------------
def at_rescap(sizes: Sizes, corner: str, res: str, cap: str) -> Sizes:
    """The sizes as the corner files make them: every resistor at its drawn
    width and length with the corner's sheet, heads and poly width, and the
    Miller capacitor with the corner's area capacitance and edge."""
    kit = kitmod.get(sizes.kit)
    try:
        sheet, head = kit.res_corners[kit.rescap[res]]
        area, edge = kit.cap_corners[kit.rescap[cap]]
        dw = kit.poly_dw_um[corner]
    except KeyError:
        raise SizingError(f"kit {sizes.kit} has no corner {corner!r} with res {res!r} and cap {cap!r}") from None
    r = kit.resistor
    ohms = {}
    for name, value in sizes.ohms.items():
        w, l = r.geometry(value)
        ohms[name] = value * r.ohms(w, l, sheet, head, dw) / r.ohms(w, l)
    side = kit.mim.side_um(sizes.cc_f)
    cc = sizes.cc_f * kit.mim.farads(side, side, area, edge) / kit.mim.farads(side, side)
    return replace(sizes, ohms=ohms, cc_f=cc)


def evaluate(sizes: Sizes, points: list, params: dict, pm_points: int, rescap: dict | None = None) -> dict:
    out = {}
    for corner, temp, vdd in points:
        at = at_rescap(sizes, corner, *rescap.get(corner, ("nom", "nom"))) if rescap else sizes
        op = circuit.solve_dc(at, corner, temp, vdd)
        out[(corner, temp, vdd)] = circuit.figures(at, op, params, pm_points)
    return out


def _label(key) -> str:
    corner, temp, vdd = key
    return f"{corner}/{temp:g} C/{vdd:g} V"


def worst_points(results: dict, idd_vdd: float) -> dict:
    pick = equations.worst
    return {
        "a0":       pick({k: f.a0_db for k, f in results.items()}, "min"),
        "ugf":      pick({k: f.ugf_hz for k, f in results.items()}, "min"),
        "pm":       pick({k: f.pm_deg for k, f in results.items()}, "min"),
        "noise":    pick({k: f.noise_v_rthz for k, f in results.items()}, "max"),
        "settle":   pick({k: f.settle_s for k, f in results.items()}, "max"),
        "idd":      pick({k: f.idd_a for k, f in results.items() if abs(k[2] - idd_vdd) < 1e-9}, "max"),
        "cm_error": pick({k: f.cm_error_v for k, f in results.items()}, "abs"),
        "cm_pm":    pick({k: f.cm_pm_deg for k, f in results.items()}, "min"),
    }


# -----------------------------------------------------------------------------
# First pass
# -----------------------------------------------------------------------------
def _hints(op) -> dict:
    return {name: (vds, vsb) for name, (current, vgs, vds, vsb) in op.bias.items()}


def run(spec: Spec, folder: Path, vdd: float, beta: float | None, cload: float | None, log=print,
        passes: int = OUTER) -> dict:
    """The first pass: the equations' updates for `passes` rounds, then one
    evaluation at the 27 points. With passes 0 the variables stay at their
    starts, as the refine sets them."""
    cond = conditions(spec.limits)
    params = dict(cond["params"])
    if cload is not None:
        params["cload"] = cload
    if beta is not None:
        implied = params["cfb"] / (params["cfb"] + params["csamp"])
        if abs(beta - implied) > 0.01:
            raise SizingError(f"--beta {beta:g} disagrees with the specification's cfb/(cfb+csamp) = {implied:.3f}")
    points = cond["points"]
    typical = ("tt", 27.0, vdd)
    t = spec.targets
    v = {name: var.start for name, var in spec.variables.items()}
    history = []
    hints = {}
    for step in range(passes + 1):
        sizes = build_sizes(spec, v, hints, folder)
        op = circuit.solve_dc(sizes, *typical)
        hints = _hints(op)
        sizes = build_sizes(spec, v, hints, folder)
        results = evaluate(sizes, points, params, spec.choice["pm_points"], cond["rescap"])
        worst = worst_points(results, cond["idd_vdd"])
        history.append({"pass": step, **{k: round(x, 4) for k, x in v.items()},
                        **{name: [_label(key), value] for name, (key, value) in worst.items()}})
        log(f"pass {step}: pair {v['pair_ua']:.0f} uA, stage 2 {v['stage2_ua']:.0f} uA, Cc {v['cc_pf']:.3f} pF; "
            f"worst noise {worst['noise'][1] * 1e9:.2f} nV/rtHz, ugf {worst['ugf'][1] / 1e6:.1f} MHz, "
            f"pm {worst['pm'][1]:.1f} deg, idd {worst['idd'][1] * 1e3:.3f} mA")
        if step == passes:
            break

        # gm1 from noise at its worst point
        f = results[worst["noise"][0]]
        m1 = f.devices["M1P"]
        gm1 = equations.gm1_from_noise(t["noise"].aim * 1e-9, f.beta, f.gain, m1["sid_a2_hz"] / m1["gm_s"],
                                       f.load_factor)
        pair = v["pair_ua"] * gm1 / m1["gm_s"]

        # Cc from crossover at its worst point
        f = results[worst["ugf"][0]]
        d = f.devices
        cc = equations.cc_from_crossover(t["ugf"].aim * 1e6, f.beta, d["M1P"]["gm_s"], f.g1_s,
                                         d["M5P"]["gm_s"], f.cl_f)

        # gm5 from phase margin at its worst point
        f = results[worst["pm"][0]]
        d = f.devices
        fc = t["ugf"].aim * 1e6
        lag = (math.degrees(math.atan(fc / (d["M5P"]["gm_s"] / (2 * math.pi * max(sizes.cc_f, 1e-16)))))
               + math.degrees(math.atan(2 * math.pi * fc * f.cn5_f / (d["M6P"]["gm_s"] + d["M6P"]["gmb_s"]))))
        gm5 = equations.gm5_from_pm(t["pm"].aim, fc, f.g1_s, f.gout_s, f.cx_f, f.cl_f, sizes.cc_f, lag)
        need = [gm5 / d["M5P"]["gm_s"] if math.isfinite(gm5) and gm5 > 0 else 0.0]

        # the margin alone would let gm5 fall; the crossover at the least Cc
        # and the slew of the settling estimate hold it up
        f = results[worst["ugf"][0]]
        d = f.devices
        least = spec.variables["cc_pf"].low * 1e-12
        room = f.beta * d["M1P"]["gm_s"] / (2 * math.pi * fc) - least
        need.append(f.g1_s * (f.cl_f + least) / room / d["M5P"]["gm_s"] if room > 0 else math.inf)
        f = results[worst["settle"][0]]
        budget = t["settle"].aim * 1e-9 - math.log(1000) / (2 * math.pi * fc)
        swing = params["vstep_out"] / 2
        i8 = swing * (f.cl_f + sizes.cc_f) / budget if budget > 0 else math.inf
        need.append(i8 / f.devices["M8P"]["id_a"])
        stage2 = v["stage2_ua"] * max(need)

        # damped steps, held inside the bounds
        var = spec.variables
        v["pair_ua"] = var["pair_ua"].clip(math.sqrt(v["pair_ua"] * pair))
        v["cc_pf"] = var["cc_pf"].clip(math.sqrt(v["cc_pf"] * max(cc * 1e12, 1e-3)))
        v["stage2_ua"] = var["stage2_ua"].clip(math.sqrt(v["stage2_ua"] * stage2))

    return {"sizes": sizes, "variables": v, "results": results, "worst": worst, "history": history,
            "params": params, "conditions": cond, "typical": typical}
