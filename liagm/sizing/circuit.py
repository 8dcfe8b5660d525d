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
# raises OUTP. The N side mirrors it. The CM sense drives two sinks into X:
# M4 from G4, slow and accurate, and M4C from G4C, small and fast. G4 carries
# a MOS capacitor behind a resistor, so that the slow path gives way to the
# fast one well below the CM crossover.
#          name    group         drain   gate    source  body    role
ROSTER = (
    ("M0",   "source",     "TAIL", "VBP",  "VDD",  "VDD",  "tail"),
    ("M1P",  "pair",       "XP",   "INP",  "TAIL", "TAIL", "input pair"),
    ("M1N",  "pair",       "XN",   "INN",  "TAIL", "TAIL", "input pair"),
    ("M3P",  "load",       "XP",   "XP",   "VSS",  "VSS",  "diode load"),
    ("M3N",  "load",       "XN",   "XN",   "VSS",  "VSS",  "diode load"),
    ("M4P",  "sink",       "XP",   "G4",   "S4P",  "VSS",  "CM current, slow"),
    ("M4N",  "sink",       "XN",   "G4",   "S4N",  "VSS",  "CM current, slow"),
    ("M4CP", "cm_fast",    "XP",   "G4C",  "S4CP", "VSS",  "CM current, fast"),
    ("M4CN", "cm_fast",    "XN",   "G4C",  "S4CN", "VSS",  "CM current, fast"),
    ("M5P",  "load",       "N5P",  "XP",   "VSS",  "VSS",  "common source"),
    ("M5N",  "load",       "N5N",  "XN",   "VSS",  "VSS",  "common source"),
    ("M6P",  "cascode_n",  "OUTP", "VBNC", "N5P",  "VSS",  "n cascode"),
    ("M6N",  "cascode_n",  "OUTN", "VBNC", "N5N",  "VSS",  "n cascode"),
    ("M7P",  "cascode_p",  "OUTP", "VBPC", "N8P",  "VDD",  "p cascode"),
    ("M7N",  "cascode_p",  "OUTN", "VBPC", "N8N",  "VDD",  "p cascode"),
    ("M8P",  "source",     "N8P",  "VBP",  "VDD",  "VDD",  "p source"),
    ("M8N",  "source",     "N8N",  "VBP",  "VDD",  "VDD",  "p source"),
    ("MSA1", "sense",      "DS",   "SNSP", "SA",   "VSS",  "CM sense"),
    ("MSA2", "sense",      "DR",   "VOCM", "SA",   "VSS",  "CM sense, slow half"),
    ("MSA3", "sense",      "DF",   "VOCM", "SA",   "VSS",  "CM sense, fast half"),
    ("MSB1", "sense",      "DS",   "SNSN", "SB",   "VSS",  "CM sense"),
    ("MSB2", "sense",      "DR",   "VOCM", "SB",   "VSS",  "CM sense, slow half"),
    ("MSB3", "sense",      "DF",   "VOCM", "SB",   "VSS",  "CM sense, fast half"),
    ("MTA",  "bias_n",     "SA",   "IBIAS", "VSS", "VSS",  "sense tail"),
    ("MTB",  "bias_n",     "SB",   "IBIAS", "VSS", "VSS",  "sense tail"),
    ("MLS",  "sense_load", "DS",   "DS",   "VDD",  "VDD",  "sense load"),
    ("MLR",  "sense_load", "DR",   "DR",   "VDD",  "VDD",  "slow sense load"),
    ("MLM",  "sense_load", "G4",   "DR",   "VDD",  "VDD",  "slow sense mirror"),
    ("M4D",  "cm_ref",     "G4",   "G4",   "S4D",  "VSS",  "slow CM diode"),
    ("MLRF", "sense_fast", "DF",   "DF",   "VDD",  "VDD",  "fast sense load"),
    ("MLF",  "sense_fast", "G4C",  "DF",   "VDD",  "VDD",  "fast sense mirror"),
    ("M4CD", "cm_fast",    "G4C",  "G4C",  "S4CD", "VSS",  "fast CM diode"),
    ("CG4",  "cap",        "VSS",  "G4R",  "VSS",  "VSS",  "G4 capacitor"),
    ("MB1",  "bias_n",     "IBIAS", "IBIAS", "VSS", "VSS", "bias diode"),
    ("MB2",  "bias_n",     "VBP",  "IBIAS", "VSS", "VSS",  "bias sink"),
    ("MB3",  "bias_n",     "VBPC", "IBIAS", "VSS", "VSS",  "bias sink"),
    ("MBP",  "source",     "VBP",  "VBP",  "VDD",  "VDD",  "VBP diode"),
    ("MBD",  "cascode_p",  "VBPC", "VBPC", "NRP",  "VDD",  "VBPC diode"),
    ("MBQ",  "source",     "VBNC", "VBP",  "VDD",  "VDD",  "bias source"),
    ("MBN",  "cascode_n",  "VBNC", "VBNC", "NRN",  "VSS",  "VBNC diode"),
    ("MSU",  "startup_n",  "VBP",  "SU",   "VSS",  "VSS",  "start-up pull-down"),
    ("MSK",  "startup_n",  "SU",   "VBNC", "VSS",  "VSS",  "start-up release"),
    ("MSW",  "startup_p",  "SU",   "VBNC", "VDD",  "VDD",  "start-up pull-up"),
    ("MRA",  "source",     "XS",   "VBP",  "VDD",  "VDD",  "replica source"),
    ("M3R",  "load",       "XR",   "XR",   "VSS",  "VSS",  "replica load"),
    ("M1R",  "pair",       "VICM", "VICM", "XS",   "XS",   "replica pair"),
    ("MRS",  "bias_n",     "VICM", "IBIAS", "VSS", "VSS",  "replica sink"),
)

# Devices with no saturated DC point to size by current or to compare: the
# MOS capacitor and the start-up devices, off or in triode once VBP is up.
UNBIASED = {
    "CG4": "MOS capacitor",
    "MSU": "start-up pull-down, off at the operating point",
    "MSK": "start-up release, in triode at the operating point",
    "MSW": "start-up pull-up, below threshold at the operating point",
}

#             name    plus    minus   role
RESISTORS = (
    ("R4P",  "S4P",  "VSS",  "M4P degeneration"),
    ("R4N",  "S4N",  "VSS",  "M4N degeneration"),
    ("R4CP", "S4CP", "VSS",  "M4CP degeneration"),
    ("R4CN", "S4CN", "VSS",  "M4CN degeneration"),
    ("R4D",  "S4D",  "VSS",  "M4D degeneration"),
    ("R4CD", "S4CD", "VSS",  "M4CD degeneration"),
    ("RCG",  "G4",   "G4R",  "G4 capacitor series"),
    ("RBP",  "VDD",  "NRP",  "VBPC level"),
    ("RBN",  "NRN",  "VSS",  "VBNC level"),
    ("RX",   "XS",   "XR",   "VICM level"),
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
    cm_cap_f: float = 0.0          # MOS capacitor on G4
    junctions: dict = field(default_factory=dict)   # device name: layout.mos.Diffusion per finger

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
         "N5": 0.18, "N8": vdd - 0.18, "OUT": vdd / 2, "IBIAS": 0.6, "G4C": 0.75, "S4C": 0.05,
         "DF": vdd - 0.5, "I_V": 1.0}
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

        # stage 1: M4 and M4C together sink what M3 leaves of the pair current
        i3 = _current(sizes, "M3P", *args, n["X"], n["X"])
        i0 = _current(sizes, "M0", *args, vsg_bp, vdd - n["TAIL"])
        i1 = i0 / 2
        need = max(i1 - i3, 0.02 * i1)
        vsg1 = _vgs(sizes, "M1P", *args, i1, n["TAIL"] - n["X"])
        b["M3P"] = (i3, n["X"], n["X"], 0.0)
        b["M0"] = (i0, vsg_bp, vdd - n["TAIL"], 0.0)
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

        # CM sense: the VOCM side's current splits evenly into DR (slow) and
        # DF (fast); each half is mirrored into its diode and from there into
        # its sink. Both chains are near proportional to the VOCM side's
        # current, so each pass scales it by what the sinks lack.
        i_t = _current(sizes, "MTA", *args, vbn, n["SA"])
        b["MTA"] = (i_t, vbn, n["SA"], 0.0)
        half = n["I_V"] * i_t / 2
        i4, i_m, vsg_r, g4, s4d = _chain(sizes, args, vdd, half, n, ("MLR", "MLM", "M4D", "M4P"),
                                         ("DR", "G4", "S4"), R["R4D"], R["R4P"])
        i4c, i_mf, vsg_f, g4c, s4cd = _chain(sizes, args, vdd, half, n, ("MLRF", "MLF", "M4CD", "M4CP"),
                                             ("DF", "G4C", "S4C"), R["R4CD"], R["R4CP"])
        n["DR"] = _settle(n["DR"], vdd - vsg_r, vdd, damp)
        n["DF"] = _settle(n["DF"], vdd - vsg_f, vdd, damp)
        n["G4"] = _settle(n["G4"], g4, vdd, damp)
        n["G4C"] = _settle(n["G4C"], g4c, vdd, damp)
        n["S4"] = _settle(n["S4"], i4 * R["R4P"], vdd, damp)
        n["S4C"] = _settle(n["S4C"], i4c * R["R4CP"], vdd, damp)
        scale = min(max(n["I_V"] * need / (i4 + i4c), 0.02), 1.98)
        n["I_V"] = damp * n["I_V"] + (1.0 - damp) * scale
        b["MLR"] = (half, vsg_r, vsg_r, 0.0)
        b["MLM"] = (i_m, vsg_r, vdd - g4, 0.0)
        b["M4D"] = (i_m, g4 - s4d, g4 - s4d, s4d)
        b["M4P"] = (i4, g4 - n["S4"], n["X"] - n["S4"], n["S4"])
        b["MLRF"] = (half, vsg_f, vsg_f, 0.0)
        b["MLF"] = (i_mf, vsg_f, vdd - g4c, 0.0)
        b["M4CD"] = (i_mf, g4c - s4cd, g4c - s4cd, s4cd)
        b["M4CP"] = (i4c, g4c - n["S4C"], n["X"] - n["S4C"], n["S4C"])

        i_s = max(2 * i_t - 2 * half, 0.02 * i_t)
        vsg_ls = _diode(sizes, "MLS", *args, i_s)
        n["DS"] = _settle(n["DS"], vdd - vsg_ls, vdd, damp)
        b["MLS"] = (i_s, vsg_ls, vsg_ls, 0.0)
        vgs_s = _vgs(sizes, "MSA1", *args, i_t / 2, n["DS"] - n["SA"], n["SA"])
        n["SA"] = _settle(n["SA"], n["VOCM"] - vgs_s, vdd, damp)
        sense = _look(sizes, "MSA1", *args, n["DS"] - n["SA"], n["SA"], current=i_t / 2)
        gm_sense = sense.gm_s * f["MSA1"]
        cm = min(max(-(2 * half - i_t) / gm_sense, -0.2), 0.2)
        b["MSA1"] = (i_s / 2, vgs_s + cm, n["DS"] - n["SA"], n["SA"])
        b["MSA2"] = (half / 2, vgs_s, n["DR"] - n["SA"], n["SA"])
        b["MSA3"] = (half / 2, vgs_s, n["DF"] - n["SA"], n["SA"])
        n["CM_ERR"] = cm

    # start-up: once VBNC is up, MSK holds SU near VSS and MSW leaks a little
    n["SU"] = 0.0
    n["I_STARTUP"] = _current(sizes, "MSW", *args, vdd - n["VBNC"], vdd)

    # the N side carries the P side's point
    twins = {"MSA1": "MSB1", "MSA2": "MSB2", "MSA3": "MSB3", "MTA": "MTB", "M4CP": "M4CN"}
    for name in SIDE + tuple(twins):
        b[twins.get(name, name[:-1] + "N")] = b[name]

    flags = []
    for name, (current, vgs, vds, vsb) in b.items():
        if vds < 0.0 or vds > 1.4:
            flags.append(f"{name}: VDS {vds:.3f} V is off the tables")
    if n["I_V"] >= 1.98 or n["I_V"] <= 0.02:
        flags.append("CM sense saturated: the sinks cannot take what M3 leaves of the pair current")
    if abs(n["CM_ERR"]) >= 0.2:
        flags.append("CM sense out of its range: output CM offset held at 0.2 V")
    return OperatingPoint(corner, temp, vdd, n, b, flags)


def _chain(sizes, args, vdd, current, n, names, nodes, r_diode, r_sink):
    """One CM path at a VOCM-side current: load diode, mirror, degenerated
    diode and the sink that copies it. The sink's current is the diode's
    times the unit ratio at equal bias, with the VDS difference eased by
    the degeneration."""
    load, mirror, diode, sink = names
    drain, gate, source = nodes
    vsg = _diode(sizes, load, *args, current, guess=vdd - n[drain])
    i_m = _current(sizes, mirror, *args, vsg, vdd - n[gate])
    s_d = i_m * r_diode
    ref = _look(sizes, diode, *args, n[gate] - s_d, s_d, current=i_m)
    vgs = abs(ref.vgs_v)
    unit_d = _current(sizes, diode, *args, vgs, n[gate] - s_d, s_d) / sizes.fingers[diode]
    same = _current(sizes, sink, *args, vgs, n[gate] - s_d, s_d) / sizes.fingers[sink]
    own = _current(sizes, sink, *args, vgs, n["X"] - n[source], s_d) / sizes.fingers[sink]
    ratio = sizes.fingers[sink] * same / (sizes.fingers[diode] * unit_d)
    ease = 1.0 + (own / same - 1.0) / (1.0 + ref.gm_id_per_v * s_d)
    return i_m * ratio * ease, i_m, vsg, s_d + vgs, s_d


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
    cm_ugf_hz: float = math.nan
    cm_pm_deg: float = math.nan
    cm_gain_db: float = math.nan
    cm_poles_hz: dict = field(default_factory=dict)   # DR, DF, G4, G4C
    cm_ugf_held_hz: float = math.nan                   # summing-node CM held
    cm_pm_held_deg: float = math.nan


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
    cdb, csb = _junction(sizes, name, point, vds + vsb, vsb)
    thermal = p.sid_thermal_a2_hz * k if math.isfinite(p.sid_thermal_a2_hz) else math.nan
    flicker = p.sid_flicker_a2_hz * k if math.isfinite(p.sid_flicker_a2_hz) else math.nan
    return {
        "id_a": current, "vgs_v": vgs, "vds_v": vds, "vsb_v": vsb, "gm_id": p.gm_id_per_v,
        "gm_s": p.gm_s * k, "gds_s": p.gds_s * k, "gmb_s": p.gmb_s * k,
        "vdsat_v": abs(p.vdsat_v), "ft_hz": p.ft_hz,
        "cgg_f": p.cgg_f * k, "cgs_f": p.cgs_f * k, "cgd_f": p.cgd_f * k, "cdd_f": p.cdd_f * k,
        "cdb_f": cdb * k, "csb_f": csb * k,
        "sid_a2_hz": thermal + flicker,
    }


def _junction(sizes: Sizes, name: str, point: OperatingPoint, drain_v: float, source_v: float) -> tuple:
    """Drain and source junction capacitance per finger at their reverse
    bias: the gate edge, which the models add at any AD, and the area and
    the rest of the perimeter of the drawn diffusion."""
    g = sizes.group(name)
    shape = sizes.junctions.get(name)
    if shape is None:
        drawn = ((0.0, 0.0, drain_v), (0.0, 0.0, source_v))
    else:
        drawn = ((shape.ad_um2, shape.pd_um, drain_v), (shape.as_um2, shape.ps_um, source_v))
    out = []
    for area, perimeter, reverse in drawn:
        try:
            ca, cp, edge = tables.junction(g.device, point.corner, point.temp, min(max(reverse, 0.0), 1.4),
                                           g.finger_w_um, kit=sizes.kit, folder=sizes.folder)
        except TableError as err:
            raise SizingError(f"{name} at {point.corner}/{point.temp:g} C: {err}") from None
        out.append(edge + area * ca + max(perimeter - g.finger_w_um, 0.0) * cp)
    return tuple(out)


def x_to_output(s, g1, cx, gm5, gout, cl, cc, pc):
    """Output voltage per unit current into X in the two-node model (X and
    the output), with the n cascode's pole pc (rad/s) on M5's current."""
    h = 1.0 / (1.0 + s / pc)
    det = (g1 + s * (cx + cc)) * (gout + s * (cl + cc)) - (s * cc) * (s * cc - gm5 * h)
    return (gm5 * h - s * cc) / det


def cascode_admittance(s, gm_cascode, gds_cascode, gds_below, c_between):
    """Admittance into a cascode's drain, the node under it holding the
    lower device's gds and c_between. Above that node's pole the cascode's
    boost fades and the output sees c_between divided by its gain."""
    z_below = 1.0 / (gds_below + s * c_between)
    return 1.0 / (1.0 / gds_cascode + z_below * (1.0 + gm_cascode / gds_cascode))


def loop_response(freq, beta, gm1, g1, cx, gm5, gout, cl, cc, pc):
    """Loop gain of the two-node model."""
    s = 2j * math.pi * np.asarray(freq)
    return beta * gm1 * x_to_output(s, g1, cx, gm5, gout, cl, cc, pc)


def figures(sizes: Sizes, point: OperatingPoint, params: dict, pm_points: int = 2000) -> Figures:
    d = {name: device_values(sizes, point, name) for name in point.bias}
    m1, m3, m4, m5, m6, m7, m8 = (d[k] for k in ("M1P", "M3P", "M4P", "M5P", "M6P", "M7P", "M8P"))
    r4 = sizes.ohms["R4P"]
    kt = BOLTZMANN * (point.temp + 273.15)

    deg = 1.0 + (m4["gm_s"] + m4["gmb_s"]) * r4
    m4c = d["M4CP"]
    r4c = sizes.ohms["R4CP"]
    deg_c = 1.0 + (m4c["gm_s"] + m4c["gmb_s"]) * r4c
    g1 = m3["gm_s"] + m3["gds_s"] + m1["gds_s"] + m4["gds_s"] / deg + m4c["gds_s"] / deg_c
    a1 = m1["gm_s"] / g1
    rout_n = 1 / m6["gds_s"] + 1 / m5["gds_s"] + (m6["gm_s"] + m6["gmb_s"]) / (m6["gds_s"] * m5["gds_s"])
    rout_p = 1 / m7["gds_s"] + 1 / m8["gds_s"] + (m7["gm_s"] + m7["gmb_s"]) / (m7["gds_s"] * m8["gds_s"])
    gout = 1 / rout_n + 1 / rout_p
    a2 = m5["gm_s"] / gout
    a0 = a1 * a2

    csamp, cfb, cload = params["csamp"], params["cfb"], params["cload"]
    freq = np.logspace(3, 11, pm_points)
    s = 2j * math.pi * freq
    # Miller: the pair's cgd sees X swing A1 times the input, and M5's cgd
    # sees N5 swing gm5/gm6 times X
    cin = m1["cgg_f"] + a1 * m1["cgd_f"]
    n5_gain = m5["gm_s"] / (m6["gm_s"] + m6["gmb_s"])
    beta = cfb / (cfb + csamp + cin)
    gain = csamp / cfb
    cout = m6["cdd_f"] + m7["cdd_f"] + m6["cdb_f"] + m7["cdb_f"] + d["MSA1"]["cgg_f"]
    cl = cload + cfb * (csamp + cin) / (cfb + csamp + cin) + cout
    cx = (m3["cgg_f"] + m3["cdd_f"] + m1["cdd_f"] + m4["cdd_f"] + m4c["cdd_f"] + m5["cgg_f"]
          + m1["cdb_f"] + m3["cdb_f"] + m4["cdb_f"] + m4c["cdb_f"] + n5_gain * m5["cgd_f"])
    cn5 = m5["cdd_f"] + m6["cgs_f"] + m5["cdb_f"] + m6["csb_f"]
    cn8 = m8["cdd_f"] + m7["cgs_f"] + m8["cdb_f"] + m7["csb_f"]
    pc = (m6["gm_s"] + m6["gmb_s"]) / max(cn5, 1e-16)

    # output conductance over frequency, each cascode's lower node in it
    y_out = (cascode_admittance(s, m6["gm_s"] + m6["gmb_s"], m6["gds_s"], m5["gds_s"], cn5)
             + cascode_admittance(s, m7["gm_s"] + m7["gmb_s"], m7["gds_s"], m8["gds_s"], cn8))
    t = loop_response(freq, beta, m1["gm_s"], g1, cx, m5["gm_s"], y_out, cl, sizes.cc_f, pc)
    ugf, pm = crossing(freq, t)
    # the summing nodes' CM moves the pair's gates and TAIL together, so
    # only cgd loads the CM divider
    beta_cm = cfb / (cfb + csamp + m1["cgd_f"])
    t_cm, poles = cm_loop(sizes, d, freq, g1, cx, m5["gm_s"], y_out, cl, pc, beta_cm)
    cm_ugf, cm_pm = crossing(freq, t_cm)
    t_held, _ = cm_loop(sizes, d, freq, g1, cx, m5["gm_s"], y_out, cl, pc, beta_cm, second_path=False)
    cm_ugf_held, cm_pm_held = crossing(freq, t_held)

    # noise per side, currents at X; stage 2 reaches X through G1/gm5
    s4 = m4["sid_a2_hz"] / deg ** 2 + 4 * kt / r4 * ((deg - 1) / deg) ** 2
    ref2 = (g1 / m5["gm_s"]) ** 2
    s4c = m4c["sid_a2_hz"] / deg_c ** 2 + 4 * kt / r4c * ((deg_c - 1) / deg_c) ** 2
    parts = {"M1P": m1["sid_a2_hz"], "M3P": m3["sid_a2_hz"], "M4P": s4, "M4CP": s4c,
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
           + b["MRA"][0] + b["MLS"][0] + b["MLR"][0] + b["MLRF"][0] + b["MLM"][0] + b["MLF"][0]
           + point.nodes["I_STARTUP"])

    return Figures(point, d, a1, a2, 20 * math.log10(a0), g1, gout, cx, cl, cin, cn5, beta, gain,
                   ugf, pm, vn_in, {k: v / total for k, v in parts.items()}, settle, idd,
                   point.nodes["CM_ERR"], total / m1["sid_a2_hz"], cm_ugf, cm_pm,
                   20 * math.log10(abs(t_cm[0])), poles, cm_ugf_held, cm_pm_held)


def cm_loop(sizes: Sizes, d: dict, freq, g1, cx, gm5, gout, cl, pc, beta, second_path: bool = True):
    """CM loop gain broken at the outputs: the sense's two halves, each a
    load pole, a mirror and a degenerated diode driving its sink, summed
    into X, then the same X-to-output path as the differential loop. The
    summing nodes float, so the CM load is the differential one, and their
    CM follows the outputs by beta: TAIL follows it, and the current that
    M0's gds and drain capacitance then lose is taken from X. That second
    path has the opposite sign. Without it the loop is the one seen with
    the summing-node CM held."""
    s = 2j * math.pi * np.asarray(freq)
    gs = d["MSA1"]["gm_s"]

    # The sense's source node SA: MSA1 drives it through gm and cgs, the
    # VOCM side takes its current from it, and the node holds the tail's
    # drain and every source junction. At DC the equal sides give gs/2.
    a1, a2, a3, tail_n = (d[k] for k in ("MSA1", "MSA2", "MSA3", "MTA"))
    g_own = a1["gm_s"] + a1["gmb_s"]
    g_vocm = a2["gm_s"] + a2["gmb_s"] + a3["gm_s"] + a3["gmb_s"]
    c_sa = (a2["cgs_f"] + a3["cgs_f"] + a1["csb_f"] + a2["csb_f"] + a3["csb_f"]
            + tail_n["cdd_f"] + tail_n["cdb_f"])
    source = g_vocm * (gs + s * a1["cgs_f"]) / (g_own + g_vocm + s * (a1["cgs_f"] + c_sa)) / (gs / 2)

    def half(load, mirror, diode, sink, r_diode, r_sink, extra_c, extra_y):
        ld, mr, dd, sk = d[load], d[mirror], d[diode], d[sink]
        c_load = (ld["cgg_f"] + mr["cgg_f"] + ld["cdd_f"] + ld["cdb_f"]
                  + 2 * (d["MSA2"]["cdd_f"] + d["MSA2"]["cdb_f"]))
        p_load = ld["gm_s"] / c_load
        g_diode = dd["gm_s"] / (1 + (dd["gm_s"] + dd["gmb_s"]) * r_diode) + dd["gds_s"] + mr["gds_s"]
        c_gate = 2 * sk["cgg_f"] + dd["cgg_f"] + mr["cdd_f"] + mr["cdb_f"] + dd["cdb_f"] + extra_c
        g_sink = sk["gm_s"] / (1 + (sk["gm_s"] + sk["gmb_s"]) * r_sink)
        copy = (mr["gm_s"] / ld["gm_s"]) / (1 + s / p_load)
        gate = 1.0 / (g_diode + s * c_gate + extra_y)
        return (gs / 2) * copy * gate * g_sink, p_load, g_diode, c_gate

    c_cap, r_cap = sizes.cm_cap_f, sizes.ohms["RCG"]
    y_cap = s * c_cap / (1 + s * r_cap * c_cap)
    slow, p_dr, g_g4, c_g4 = half("MLR", "MLM", "M4D", "M4P", sizes.ohms["R4D"], sizes.ohms["R4P"], 0.0, y_cap)
    fast, p_df, g_g4c, c_g4c = half("MLRF", "MLF", "M4CD", "M4CP", sizes.ohms["R4CD"], sizes.ohms["R4CP"], 0.0, 0.0)
    p_g4, p_g4c = g_g4 / (c_g4 + c_cap), g_g4c / c_g4c
    m0 = d["M0"]
    tail = beta * (m0["gds_s"] + s * (m0["cdd_f"] + m0["cdb_f"])) / 2 if second_path else 0.0
    t = (source * (slow + fast) - tail) * x_to_output(s, g1, cx, gm5, gout, cl, sizes.cc_f, pc)
    poles = {"DR": p_dr / (2 * math.pi), "DF": p_df / (2 * math.pi),
             "G4": p_g4 / (2 * math.pi), "G4C": p_g4c / (2 * math.pi)}
    return t, poles
