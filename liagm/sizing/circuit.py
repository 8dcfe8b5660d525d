# =============================================================================
# circuit.py  ra_cl devices, DC point and small-signal figures
# =============================================================================
from __future__ import annotations

import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from liagm import tables
from liagm.bench.measure import loop_crossing as crossing
from liagm.tables import TableError

BOLTZMANN = 1.380649e-23


class SizingError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Roster
# -----------------------------------------------------------------------------
# Per side, P feeds OUTP: INP lowers XP, which lowers M5P's current and
# raises OUTP. The N side mirrors it.
#          name    group         drain   gate    source  body    role
ROSTER = (
    ("M0",   "source",     "TAIL", "VBP",  "VDD",  "VDD",  "tail"),
    ("M1P",  "pair",       "XP",   "INP",  "TAIL", "TAIL", "input pair"),
    ("M1N",  "pair",       "XN",   "INN",  "TAIL", "TAIL", "input pair"),
    ("M3P",  "load",       "XP",   "XP",   "VSS",  "VSS",  "diode load"),
    ("M3N",  "load",       "XN",   "XN",   "VSS",  "VSS",  "diode load"),
    ("M4P",  "sink",       "XP",   "G4",   "S4P",  "VSS",  "CM current"),
    ("M4N",  "sink",       "XN",   "G4",   "S4N",  "VSS",  "CM current"),
    ("M5P",  "load",       "N5P",  "XP",   "VSS",  "VSS",  "common source"),
    ("M5N",  "load",       "N5N",  "XN",   "VSS",  "VSS",  "common source"),
    ("M6P",  "cascode_n",  "OUTP", "VBNC", "N5P",  "VSS",  "n cascode"),
    ("M6N",  "cascode_n",  "OUTN", "VBNC", "N5N",  "VSS",  "n cascode"),
    ("M7P",  "cascode_p",  "OUTP", "VBPC", "N8P",  "VDD",  "p cascode"),
    ("M7N",  "cascode_p",  "OUTN", "VBPC", "N8N",  "VDD",  "p cascode"),
    ("M8P",  "source",     "N8P",  "VBP",  "VDD",  "VDD",  "p source"),
    ("M8N",  "source",     "N8N",  "VBP",  "VDD",  "VDD",  "p source"),
    ("MSA1", "sense",      "DS",   "SNSP", "SA",   "VSS",  "CM sense"),
    ("MSA2", "sense",      "DR",   "VOCM", "SA",   "VSS",  "CM sense"),
    ("MSB1", "sense",      "DS",   "SNSN", "SB",   "VSS",  "CM sense"),
    ("MSB2", "sense",      "DR",   "VOCM", "SB",   "VSS",  "CM sense"),
    ("MTA",  "bias_n",     "SA",   "IBIAS", "VSS", "VSS",  "sense tail"),
    ("MTB",  "bias_n",     "SB",   "IBIAS", "VSS", "VSS",  "sense tail"),
    ("MLS",  "sense_load", "DS",   "DS",   "VDD",  "VDD",  "sense load"),
    ("MLR",  "sense_load", "DR",   "DR",   "VDD",  "VDD",  "sense load"),
    ("MLM",  "sense_load", "G4",   "DR",   "VDD",  "VDD",  "sense mirror"),
    ("M4D",  "sink",       "G4",   "G4",   "S4D",  "VSS",  "CM diode"),
    ("MB1",  "bias_n",     "IBIAS", "IBIAS", "VSS", "VSS", "bias diode"),
    ("MB2",  "bias_n",     "VBP",  "IBIAS", "VSS", "VSS",  "bias sink"),
    ("MB3",  "bias_n",     "VBPC", "IBIAS", "VSS", "VSS",  "bias sink"),
    ("MBP",  "source",     "VBP",  "VBP",  "VDD",  "VDD",  "VBP diode"),
    ("MBD",  "cascode_p",  "VBPC", "VBPC", "NRP",  "VDD",  "VBPC diode"),
    ("MBQ",  "source",     "VBNC", "VBP",  "VDD",  "VDD",  "bias source"),
    ("MBN",  "cascode_n",  "VBNC", "VBNC", "NRN",  "VSS",  "VBNC diode"),
    ("MRA",  "source",     "XS",   "VBP",  "VDD",  "VDD",  "replica source"),
    ("M3R",  "load",       "XR",   "XR",   "VSS",  "VSS",  "replica load"),
    ("M1R",  "pair",       "VICM", "VICM", "XS",   "XS",   "replica pair"),
    ("MRS",  "bias_n",     "VICM", "IBIAS", "VSS", "VSS",  "replica sink"),
)

#             name   plus    minus   role
RESISTORS = (
    ("R4P", "S4P",  "VSS",  "M4P degeneration"),
    ("R4N", "S4N",  "VSS",  "M4N degeneration"),
    ("R4D", "S4D",  "VSS",  "M4D degeneration"),
    ("RBP", "VDD",  "NRP",  "VBPC level"),
    ("RBN", "NRN",  "VSS",  "VBNC level"),
    ("RX",  "XS",   "XR",   "VICM level"),
)

#             name   bottom  top
CAPACITORS = (
    ("CCP", "XP",   "OUTP"),
    ("CCN", "XN",   "OUTN"),
)

PINS = ("VDD", "VSS", "INP", "INN", "VICM", "OUTP", "OUTN", "SNSP", "SNSN", "VOCM", "IBIAS")

# one device per side: the rest mirror these
SIDE = ("M1P", "M3P", "M4P", "M5P", "M6P", "M7P", "M8P")


@dataclass
class Sizes:
    fingers: dict                  # device name: finger count
    ohms: dict                     # resistor name: resistance
    cc_f: float
    ibias_a: float
    groups: dict                   # group name: spec.Group
    folder: Path = Path("build/tables")
    kit: str = "sky130A"

    def group(self, device: str):
        for name, group, *_ in ROSTER:
            if name == device:
                return self.groups[group]
        raise SizingError(f"no device {device} in ra_cl")


# -----------------------------------------------------------------------------
# One device at a point
# -----------------------------------------------------------------------------
def _sign(group) -> int:
    return -1 if group.device.startswith("pfet") else 1


def _look(sizes: Sizes, name: str, corner: str, temp: float, vds: float, vsb: float = 0.0,
          current: float | None = None, vgs: float | None = None, noise: bool = False):
    """One finger of a device, at its total current or at a gate voltage;
    voltages in magnitudes. VDS below the grid's first step is held there
    (the device is then in triode and flagged by the caller)."""
    g = sizes.group(name)
    s = _sign(g)
    vds = min(max(vds, 0.025), 1.4)
    vsb = min(max(vsb, 0.0), 1.32)
    try:
        if current is not None:
            return tables.lookup(g.device, corner, temp, g.l_um, g.finger_w_um, s * vds, s * vsb,
                                 id_a=current / sizes.fingers[name], kit=sizes.kit, folder=sizes.folder, noise=noise)
        return tables.lookup(g.device, corner, temp, g.l_um, g.finger_w_um, s * vds, s * vsb,
                             vgs=s * vgs, kit=sizes.kit, folder=sizes.folder, noise=noise)
    except TableError as err:
        raise SizingError(f"{name} at {corner}/{temp:g} C: {err}") from None


def _current(sizes, name, corner, temp, vgs, vds, vsb=0.0) -> float:
    return _look(sizes, name, corner, temp, vds, vsb, vgs=vgs).id_a * sizes.fingers[name]


def _vgs(sizes, name, corner, temp, current, vds, vsb=0.0) -> float:
    return abs(_look(sizes, name, corner, temp, vds, vsb, current=current).vgs_v)


def _diode(sizes, name, corner, temp, current, vsb=0.0, guess=0.5) -> float:
    vgs = guess
    for _ in range(6):
        vgs = _vgs(sizes, name, corner, temp, current, vgs, vsb)
    return vgs


# -----------------------------------------------------------------------------
# DC point
# -----------------------------------------------------------------------------
@dataclass
class OperatingPoint:
    corner: str
    temp: float
    vdd: float
    nodes: dict
    bias: dict                     # device: (current, vgs, vds, vsb), magnitudes
    flags: list = field(default_factory=list)


def _settle(old: float, new: float, vdd: float, damp: float) -> float:
    new = min(max(new, 0.0), vdd)
    return damp * old + (1.0 - damp) * new


def solve_dc(sizes: Sizes, corner: str, temp: float, vdd: float, iterations: int = 14) -> OperatingPoint:
    """Node voltages and branch currents of ra_cl in closed loop, output CM
    held by the CM loop, from table look-ups. Each pass walks the bias,
    stage 2, stage 1, the VICM replica and the CM sense in turn."""
    f, R = sizes.fingers, sizes.ohms
    n = {"VDD": vdd, "VOCM": vdd / 2, "X": 0.55, "XR": 0.55, "XS": 0.75, "TAIL": 0.8, "VICM": 0.3,
         "G4": 0.75, "S4": 0.15, "SA": 0.4, "DR": vdd - 0.5, "DS": vdd - 0.5, "VBP": vdd - 0.6,
         "VBPC": vdd - 0.9, "VBNC": 0.8, "NRP": vdd - 0.18, "NRN": 0.18,
         "N5": 0.18, "N8": vdd - 0.18, "OUT": vdd / 2, "S4D": 0.15, "IBIAS": 0.6}
    cm = 0.0
    args = (corner, temp)
    for step in range(iterations):
        damp = 0.5 if step < iterations - 3 else 0.0
        b = {}

        # bias
        vbn = _diode(sizes, "MB1", *args, sizes.ibias_a, guess=n["IBIAS"])
        n["IBIAS"] = _settle(n["IBIAS"], vbn, vdd, damp)
        b["MB1"] = (sizes.ibias_a, vbn, vbn, 0.0)
        i_b2 = _current(sizes, "MB2", *args, vbn, n["VBP"])
        i_b3 = _current(sizes, "MB3", *args, vbn, n["VBPC"])
        b["MB2"] = (i_b2, vbn, n["VBP"], 0.0)
        b["MB3"] = (i_b3, vbn, n["VBPC"], 0.0)

        n["NRP"] = _settle(n["NRP"], vdd - i_b3 * R["RBP"], vdd, damp)
        vsg_bd = _diode(sizes, "MBD", *args, i_b3, vdd - n["NRP"])
        n["VBPC"] = _settle(n["VBPC"], n["NRP"] - vsg_bd, vdd, damp)
        b["MBD"] = (i_b3, vsg_bd, vsg_bd, vdd - n["NRP"])

        vsg_bp = _diode(sizes, "MBP", *args, i_b2, guess=vdd - n["VBP"])
        n["VBP"] = _settle(n["VBP"], vdd - vsg_bp, vdd, damp)
        b["MBP"] = (i_b2, vsg_bp, vsg_bp, 0.0)

        i_q = _current(sizes, "MBQ", *args, vsg_bp, vdd - n["VBNC"])
        n["NRN"] = _settle(n["NRN"], i_q * R["RBN"], vdd, damp)
        vgs_bn = _diode(sizes, "MBN", *args, i_q, n["NRN"])
        n["VBNC"] = _settle(n["VBNC"], n["NRN"] + vgs_bn, vdd, damp)
        b["MBQ"] = (i_q, vsg_bp, vdd - n["VBNC"], 0.0)
        b["MBN"] = (i_q, vgs_bn, vgs_bn, n["NRN"])

        # stage 2
        n["OUT"] = vdd / 2 + cm
        i8 = _current(sizes, "M8P", *args, vsg_bp, vdd - n["N8"])
        vsg7 = _vgs(sizes, "M7P", *args, i8, n["N8"] - n["OUT"], vdd - n["N8"])
        n["N8"] = _settle(n["N8"], n["VBPC"] + vsg7, vdd, damp)
        vgs6 = _vgs(sizes, "M6P", *args, i8, n["OUT"] - n["N5"], n["N5"])
        n["N5"] = _settle(n["N5"], n["VBNC"] - vgs6, vdd, damp)
        vgs5 = _vgs(sizes, "M5P", *args, i8, n["N5"])
        n["X"] = _settle(n["X"], vgs5, vdd, damp)
        b["M8P"] = (i8, vsg_bp, vdd - n["N8"], 0.0)
        b["M7P"] = (i8, vsg7, n["N8"] - n["OUT"], vdd - n["N8"])
        b["M6P"] = (i8, vgs6, n["OUT"] - n["N5"], n["N5"])
        b["M5P"] = (i8, vgs5, n["N5"], 0.0)

        # stage 1
        i3 = _current(sizes, "M3P", *args, n["X"], n["X"])
        i0 = _current(sizes, "M0", *args, vsg_bp, vdd - n["TAIL"])
        i1 = i0 / 2
        i4 = i1 - i3
        i4 = max(i4, 0.02 * i1)
        n["S4"] = _settle(n["S4"], i4 * R["R4P"], vdd, damp)
        vgs4 = _vgs(sizes, "M4P", *args, i4, n["X"] - n["S4"], n["S4"])
        n["G4"] = _settle(n["G4"], n["S4"] + vgs4, vdd, damp)
        vsg1 = _vgs(sizes, "M1P", *args, i1, n["TAIL"] - n["X"])
        b["M3P"] = (i3, n["X"], n["X"], 0.0)
        b["M0"] = (i0, vsg_bp, vdd - n["TAIL"], 0.0)
        b["M4P"] = (i4, vgs4, n["X"] - n["S4"], n["S4"])
        b["M1P"] = (i1, vsg1, n["TAIL"] - n["X"], 0.0)

        # VICM replica: M3R's current lifts M1R's source by RX above X
        i_a = _current(sizes, "MRA", *args, vsg_bp, vdd - n["XS"])
        i_1r = _current(sizes, "MRS", *args, vbn, n["VICM"])
        i_3r = max(i_a - i_1r, 1e-9)
        n["XR"] = _settle(n["XR"], _diode(sizes, "M3R", *args, i_3r, guess=n["XR"]), vdd, damp)
        n["XS"] = _settle(n["XS"], n["XR"] + i_3r * R["RX"], vdd, damp)
        vsg_1r = _vgs(sizes, "M1R", *args, i_1r, n["XS"] - n["VICM"])
        n["VICM"] = _settle(n["VICM"], n["XS"] - vsg_1r, vdd, damp)
        n["TAIL"] = _settle(n["TAIL"], n["VICM"] + vsg1, vdd, damp)
        b["MRA"] = (i_a, vsg_bp, vdd - n["XS"], 0.0)
        b["MRS"] = (i_1r, vbn, n["VICM"], 0.0)
        b["M3R"] = (i_3r, n["XR"], n["XR"], 0.0)
        b["M1R"] = (i_1r, vsg_1r, n["XS"] - n["VICM"], 0.0)

        # CM sense: the M4D current that G4 needs, then the imbalance that
        # the sense must hold for it, then the output CM offset that makes it
        i_t = _current(sizes, "MTA", *args, vbn, n["SA"])
        b["MTA"] = (i_t, vbn, n["SA"], 0.0)
        i_4d = _m4d_current(sizes, args, n["G4"], R["R4D"])
        n["S4D"] = _settle(n["S4D"], i_4d * R["R4D"], vdd, damp)
        b["M4D"] = (i_4d, n["G4"] - n["S4D"], n["G4"] - n["S4D"], n["S4D"])
        vsg_lr = _vgs(sizes, "MLM", *args, i_4d, vdd - n["G4"])
        i_dr = _current(sizes, "MLR", *args, vsg_lr, vsg_lr)
        n["DR"] = _settle(n["DR"], vdd - vsg_lr, vdd, damp)
        b["MLM"] = (i_4d, vsg_lr, vdd - n["G4"], 0.0)
        b["MLR"] = (i_dr, vsg_lr, vsg_lr, 0.0)
        i_ds = max(2 * i_t - i_dr, 0.05 * i_t)
        vsg_ls = _diode(sizes, "MLS", *args, i_ds)
        n["DS"] = _settle(n["DS"], vdd - vsg_ls, vdd, damp)
        b["MLS"] = (i_ds, vsg_ls, vsg_ls, 0.0)
        vgs_s = _vgs(sizes, "MSA2", *args, i_t / 2, n["DR"] - n["SA"], n["SA"])
        n["SA"] = _settle(n["SA"], n["VOCM"] - vgs_s, vdd, damp)
        sense = _look(sizes, "MSA2", *args, n["DR"] - n["SA"], n["SA"], current=i_t / 2)
        gm_sense = sense.gm_s * f["MSA2"]
        cm = (i_t - i_dr) / gm_sense
        cm = min(max(cm, -0.2), 0.2)
        b["MSA2"] = (i_dr / 2, vgs_s, n["DR"] - n["SA"], n["SA"])
        b["MSA1"] = (i_t - i_dr / 2, vgs_s + cm, n["DS"] - n["SA"], n["SA"])
        n["CM_ERR"] = cm

    # the N side carries the P side's point
    for name in SIDE + ("MSA1", "MSA2", "MTA"):
        twin = {"MSA1": "MSB1", "MSA2": "MSB2", "MTA": "MTB"}.get(name, name[:-1] + "N")
        b[twin] = b[name]

    flags = []
    for name, (current, vgs, vds, vsb) in b.items():
        if vds < 0.0 or vds > 1.4:
            flags.append(f"{name}: VDS {vds:.3f} V is off the tables")
    if b["M4P"][0] <= 0.02 * b["M1P"][0] * 1.0001:
        flags.append("M4 starved: M3 takes the whole pair current")
    if b["MLS"][0] <= 0.05 * b["MTA"][0] * 1.0001:
        flags.append("CM sense saturated: the sense cannot supply M4D")
    if abs(n["CM_ERR"]) >= 0.2:
        flags.append("CM sense out of its range: output CM offset held at 0.2 V")
    return OperatingPoint(corner, temp, vdd, n, b, flags)


def _m4d_current(sizes, args, g4, r4d) -> float:
    """Current of the degenerated diode M4D at gate voltage g4, by bisection."""
    lo, hi = 1e-8, 2e-3
    for _ in range(40):
        mid = math.sqrt(lo * hi)
        s = mid * r4d
        if s >= g4:
            hi = mid
            continue
        try:
            vgs = _vgs(sizes, "M4D", *args, mid, g4 - s, s)
        except SizingError:
            hi = mid
            continue
        if s + vgs > g4:
            hi = mid
        else:
            lo = mid
    return math.sqrt(lo * hi)


# -----------------------------------------------------------------------------
# Small signal
# -----------------------------------------------------------------------------
@dataclass
class Figures:
    point: OperatingPoint
    devices: dict                  # name: dict of gm, gds, caps, noise, totals
    a1: float
    a2: float
    a0_db: float
    g1_s: float
    gout_s: float
    cx_f: float
    cl_f: float
    cin_f: float
    cn5_f: float
    beta: float
    gain: float
    ugf_hz: float
    pm_deg: float
    noise_v_rthz: float
    noise_parts: dict              # name: share of the input-referred power
    settle_s: float
    idd_a: float
    cm_error_v: float
    load_factor: float


def device_values(sizes: Sizes, point: OperatingPoint, name: str) -> dict:
    current, vgs, vds, vsb = point.bias[name]
    p = _look(sizes, name, point.corner, point.temp, vds, vsb, current=current)
    # the noise sub-grid spans VDS 0.15 to 1 V: outside it the nearest edge
    # stands in, which in saturation moves the density by a few percent
    edge = min(max(vds, 0.15), 1.0)
    if edge != vds:
        q = _look(sizes, name, point.corner, point.temp, edge, vsb, current=current, noise=True)
        p = replace(p, sid_thermal_a2_hz=q.sid_thermal_a2_hz * p.gm_s / q.gm_s,
                    sid_flicker_a2_hz=q.sid_flicker_a2_hz * (p.gm_s / q.gm_s) ** 2)
    else:
        p = _look(sizes, name, point.corner, point.temp, vds, vsb, current=current, noise=True)
    k = sizes.fingers[name]
    thermal = p.sid_thermal_a2_hz * k if math.isfinite(p.sid_thermal_a2_hz) else math.nan
    flicker = p.sid_flicker_a2_hz * k if math.isfinite(p.sid_flicker_a2_hz) else math.nan
    return {
        "id_a": current, "vgs_v": vgs, "vds_v": vds, "vsb_v": vsb, "gm_id": p.gm_id_per_v,
        "gm_s": p.gm_s * k, "gds_s": p.gds_s * k, "gmb_s": p.gmb_s * k,
        "vdsat_v": abs(p.vdsat_v), "ft_hz": p.ft_hz,
        "cgg_f": p.cgg_f * k, "cgs_f": p.cgs_f * k, "cgd_f": p.cgd_f * k, "cdd_f": p.cdd_f * k,
        "sid_a2_hz": thermal + flicker,
    }


def loop_response(freq, beta, gm1, g1, cx, gm5, gout, cl, cc, pc):
    """Loop gain of the two-node model (X and the output) with the n
    cascode's pole pc (rad/s) on M5's current."""
    s = 2j * math.pi * np.asarray(freq)
    h = 1.0 / (1.0 + s / pc)
    det = (g1 + s * (cx + cc)) * (gout + s * (cl + cc)) - (s * cc) * (s * cc - gm5 * h)
    vo = gm1 * (gm5 * h - s * cc) / det
    return beta * vo


def figures(sizes: Sizes, point: OperatingPoint, params: dict, pm_points: int = 2000) -> Figures:
    d = {name: device_values(sizes, point, name) for name in point.bias}
    m1, m3, m4, m5, m6, m7, m8 = (d[k] for k in ("M1P", "M3P", "M4P", "M5P", "M6P", "M7P", "M8P"))
    r4 = sizes.ohms["R4P"]
    kt = BOLTZMANN * (point.temp + 273.15)

    deg = 1.0 + (m4["gm_s"] + m4["gmb_s"]) * r4
    g1 = m3["gm_s"] + m3["gds_s"] + m1["gds_s"] + m4["gds_s"] / deg
    a1 = m1["gm_s"] / g1
    rout_n = 1 / m6["gds_s"] + 1 / m5["gds_s"] + (m6["gm_s"] + m6["gmb_s"]) / (m6["gds_s"] * m5["gds_s"])
    rout_p = 1 / m7["gds_s"] + 1 / m8["gds_s"] + (m7["gm_s"] + m7["gmb_s"]) / (m7["gds_s"] * m8["gds_s"])
    gout = 1 / rout_n + 1 / rout_p
    a2 = m5["gm_s"] / gout
    a0 = a1 * a2

    csamp, cfb, cload = params["csamp"], params["cfb"], params["cload"]
    cin = m1["cgg_f"]
    beta = cfb / (cfb + csamp + cin)
    gain = csamp / cfb
    cout = m6["cdd_f"] + m7["cdd_f"] + d["MSA1"]["cgg_f"]
    cl = cload + cfb * (csamp + cin) / (cfb + csamp + cin) + cout
    cx = m3["cgg_f"] + m3["cdd_f"] + m1["cdd_f"] + m4["cdd_f"] + m5["cgg_f"]
    cn5 = m5["cdd_f"] + m6["cgs_f"]
    pc = (m6["gm_s"] + m6["gmb_s"]) / max(cn5, 1e-16)

    freq = np.logspace(3, 11, pm_points)
    t = loop_response(freq, beta, m1["gm_s"], g1, cx, m5["gm_s"], gout, cl, sizes.cc_f, pc)
    ugf, pm = crossing(freq, t)

    # noise per side, currents at X; stage 2 reaches X through G1/gm5
    s4 = m4["sid_a2_hz"] / deg ** 2 + 4 * kt / r4 * ((deg - 1) / deg) ** 2
    ref2 = (g1 / m5["gm_s"]) ** 2
    parts = {"M1P": m1["sid_a2_hz"], "M3P": m3["sid_a2_hz"], "M4P": s4,
             "M5P": m5["sid_a2_hz"] * ref2, "M8P": m8["sid_a2_hz"] * ref2}
    total = sum(parts.values())
    vn_ota = math.sqrt(2 * total) / m1["gm_s"]
    vn_in = vn_ota / (beta * gain)

    # settling: class-A slew of one side, then the linear tail to 0.1 %
    i8 = m8["id_a"]
    swing = params["vstep_out"] / 2
    slew = swing * (cl + sizes.cc_f) / i8
    linear = math.log(1000) / (2 * math.pi * ugf) if ugf > 0 else math.inf
    settle = slew + linear

    b = point.bias
    idd = (sizes.ibias_a + b["MB2"][0] + b["MB3"][0] + b["MBQ"][0] + b["M0"][0] + 2 * b["M8P"][0]
           + b["MRA"][0] + b["MLS"][0] + b["MLR"][0] + b["MLM"][0])

    return Figures(point, d, a1, a2, 20 * math.log10(a0), g1, gout, cx, cl, cin, cn5, beta, gain,
                   ugf, pm, vn_in, {k: v / total for k, v in parts.items()}, settle, idd,
                   point.nodes["CM_ERR"], total / m1["sid_a2_hz"])
