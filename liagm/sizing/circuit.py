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
# raises OUTP. The N side mirrors it. X sinks through the bleed M2, a fixed
# share of the pair's current mirrored from VBP, and through the CM sink M4,
# which takes the rest. Native followers shift SNSP, SNSN and VOCM down by
# one VGS, RAP and RAN take the mean of the first two at CMS, and the CM
# amplifier compares CMS with the shifted VOCM and drives G4, whose resistor
# and capacitor to VSS set the zero of its integrator.
#          name    group         drain   gate    source  body    role
ROSTER = (
    ("M0",   "source",     "TAIL", "VBP",  "VDD",  "VDD",  "tail"),
    ("M1P",  "pair",       "XP",   "INP",  "TAIL", "TAIL", "input pair"),
    ("M1N",  "pair",       "XN",   "INN",  "TAIL", "TAIL", "input pair"),
    ("M3P",  "load",       "XP",   "XP",   "VSS",  "VSS",  "diode load"),
    ("M3N",  "load",       "XN",   "XN",   "VSS",  "VSS",  "diode load"),
    ("M2P",  "sink",       "XP",   "G2",   "S2P",  "VSS",  "bleed"),
    ("M2N",  "sink",       "XN",   "G2",   "S2N",  "VSS",  "bleed"),
    ("M4P",  "cm_sink",    "XP",   "G4",   "S4P",  "VSS",  "CM sink"),
    ("M4N",  "cm_sink",    "XN",   "G4",   "S4N",  "VSS",  "CM sink"),
    ("M5P",  "load",       "N5P",  "XP",   "VSS",  "VSS",  "common source"),
    ("M5N",  "load",       "N5N",  "XN",   "VSS",  "VSS",  "common source"),
    ("M6P",  "cascode_n",  "OUTP", "VBNC", "N5P",  "VSS",  "n cascode"),
    ("M6N",  "cascode_n",  "OUTN", "VBNC", "N5N",  "VSS",  "n cascode"),
    ("M7P",  "cascode_p",  "OUTP", "VBPC", "N8P",  "VDD",  "p cascode"),
    ("M7N",  "cascode_p",  "OUTN", "VBPC", "N8N",  "VDD",  "p cascode"),
    ("M8P",  "source",     "N8P",  "VBP",  "VDD",  "VDD",  "p source"),
    ("M8N",  "source",     "N8N",  "VBP",  "VDD",  "VDD",  "p source"),
    ("MFP",  "follower",   "VDD",  "SNSP", "FP",   "VSS",  "sense follower"),
    ("MFN",  "follower",   "VDD",  "SNSN", "FN",   "VSS",  "sense follower"),
    ("MFR",  "follower",   "VDD",  "VOCM", "FR",   "VSS",  "reference follower"),
    ("MKP",  "bias_n",     "FP",   "IBIAS", "VSS", "VSS",  "follower sink"),
    ("MKN",  "bias_n",     "FN",   "IBIAS", "VSS", "VSS",  "follower sink"),
    ("MKR",  "bias_n",     "FR",   "IBIAS", "VSS", "VSS",  "follower sink"),
    ("MSA",  "sense",      "FA",   "CMS",  "SS",   "VSS",  "CM amplifier, output mean"),
    ("MSB",  "sense",      "FB",   "FR",   "SS",   "VSS",  "CM amplifier, reference"),
    ("MTS",  "bias_n",     "SS",   "IBIAS", "VSS", "VSS",  "CM amplifier tail"),
    ("MPA",  "source",     "FA",   "VBP",  "VDD",  "VDD",  "folding source"),
    ("MPB",  "source",     "FB",   "VBP",  "VDD",  "VDD",  "folding source"),
    ("MCA",  "fold_p",     "G4",   "VBPC", "FA",   "VDD",  "folding cascode"),
    ("MCB",  "fold_p",     "DB",   "VBPC", "FB",   "VDD",  "folding cascode"),
    ("MNB",  "fold_n",     "DB",   "DB",   "VSS",  "VSS",  "folding mirror diode"),
    ("MNA",  "fold_n",     "G4",   "DB",   "VSS",  "VSS",  "folding mirror"),
    ("CZ",   "cap",        "VSS",  "GZ",   "VSS",  "VSS",  "G4 zero capacitor"),
    ("MB4",  "source",     "G2",   "VBP",  "VDD",  "VDD",  "bleed reference"),
    ("M2D",  "sink",       "G2",   "G2",   "S2D",  "VSS",  "bleed diode"),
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
    "CZ":  "MOS capacitor",
    "MSU": "start-up pull-down, off at the operating point",
    "MSK": "start-up release, in triode at the operating point",
    "MSW": "start-up pull-up, below threshold at the operating point",
}

#             name    plus    minus   role
RESISTORS = (
    ("R2P",  "S2P",  "VSS",  "M2P degeneration"),
    ("R2N",  "S2N",  "VSS",  "M2N degeneration"),
    ("R2D",  "S2D",  "VSS",  "M2D degeneration"),
    ("R4P",  "S4P",  "VSS",  "M4P degeneration"),
    ("R4N",  "S4N",  "VSS",  "M4N degeneration"),
    ("RZ",   "G4",   "GZ",   "G4 zero"),
    ("RAP",  "FP",   "CMS",  "output mean, P side"),
    ("RAN",  "FN",   "CMS",  "output mean, N side"),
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
SIDE = ("M1P", "M2P", "M3P", "M4P", "M5P", "M6P", "M7P", "M8P", "MFP", "MKP")

# the output stack of each side
STACK = ("M5P", "M6P", "M7P", "M8P", "M5N", "M6N", "M7N", "M8N")


@dataclass
class Sizes:
    fingers: dict                  # device name: finger count
    ohms: dict                     # resistor name: resistance
    cc_f: float
    ibias_a: float
    groups: dict                   # group name: spec.Group
    folder: Path = Path("build/tables")
    kit: str = "sky130A"
    avg_plate_f: float = 0.0       # averaging resistor's plate to the substrate, at each end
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
    """Node voltages and branch currents of ra_cl in closed loop, from table
    look-ups. Each pass walks the bias, stage 2, the bleed, stage 1, the
    VICM replica, the followers and the CM amplifier in turn. The CM
    amplifier's gain holds the output CM at VOCM but for its own systematic
    offset, and M4 takes whatever the pair leaves after M3 and the bleed."""
    f, R = sizes.fingers, sizes.ohms
    n = {"VDD": vdd, "VOCM": vdd / 2, "X": 0.55, "XR": 0.55, "XS": 0.75, "TAIL": 0.8, "VICM": 0.3,
         "G2": 0.75, "S2": 0.2, "S2D": 0.2, "G4": 0.6, "S4": 0.05, "SS": vdd / 2 - 0.2, "FA": vdd - 0.3,
         "FP": vdd / 2 - 0.1, "FR": vdd / 2 - 0.1,
         "DB": 0.5, "VBP": vdd - 0.6, "VBPC": vdd - 0.9, "VBNC": 0.8, "NRP": vdd - 0.18, "NRN": 0.18,
         "N5": 0.18, "N8": vdd - 0.18, "OUT": vdd / 2, "IBIAS": 0.6}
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
        side = output_side(sizes, args, vdd, vsg_bp, n["VBPC"], n["VBNC"], n["OUT"], n["N5"], n["N8"])
        n["N8"] = _settle(n["N8"], side["N8"], vdd, damp)
        n["N5"] = _settle(n["N5"], side["N5"], vdd, damp)
        n["X"] = _settle(n["X"], side["X"], vdd, damp)
        b.update(side["bias"])

        # bleed: MB4's share of VBP into the degenerated diode M2D, mirrored
        # into M2P
        i_leg = _current(sizes, "MB4", *args, vsg_bp, vdd - n["G2"])
        i2, g2, s2d = _mirror(sizes, args, i_leg, ("M2D", "M2P"), n["G2"], n["X"], R["R2D"], R["R2P"])
        n["G2"] = _settle(n["G2"], g2, vdd, damp)
        n["S2D"] = _settle(n["S2D"], s2d, vdd, damp)
        n["S2"] = _settle(n["S2"], i2 * R["R2P"], vdd, damp)
        b["MB4"] = (i_leg, vsg_bp, vdd - n["G2"], 0.0)
        b["M2D"] = (i_leg, n["G2"] - s2d, n["G2"] - s2d, s2d)
        b["M2P"] = (i2, n["G2"] - n["S2"], n["X"] - n["S2"], n["S2"])

        # stage 1: M4 takes what M3 and the bleed leave of the pair current
        i3 = _current(sizes, "M3P", *args, n["X"], n["X"])
        i0 = _current(sizes, "M0", *args, vsg_bp, vdd - n["TAIL"])
        i1 = i0 / 2
        i4 = max(i1 - i3 - i2, 0.02 * i1)
        vsg1 = _vgs(sizes, "M1P", *args, i1, n["TAIL"] - n["X"])
        n["S4"] = _settle(n["S4"], i4 * R["R4P"], vdd, damp)
        vgs4 = _vgs(sizes, "M4P", *args, i4, n["X"] - n["S4"], n["S4"])
        n["G4"] = _settle(n["G4"], n["S4"] + vgs4, vdd, damp)
        n["I4_NEED"] = i1 - i3 - i2
        b["M3P"] = (i3, n["X"], n["X"], 0.0)
        b["M0"] = (i0, vsg_bp, vdd - n["TAIL"], 0.0)
        b["M1P"] = (i1, vsg1, n["TAIL"] - n["X"], 0.0)
        b["M4P"] = (i4, vgs4, n["X"] - n["S4"], n["S4"])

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

        # followers: SNSP, SNSN and VOCM each one VGS down; CMS is the mean
        # of FP and FN, and the reference follower runs at their density
        i_k = _current(sizes, "MKP", *args, vbn, n["FP"])
        vgs_f = _vgs(sizes, "MFP", *args, i_k, vdd - n["FP"], n["FP"])
        i_kr = _current(sizes, "MKR", *args, vbn, n["FR"])
        vgs_fr = _vgs(sizes, "MFR", *args, i_kr, vdd - n["FR"], n["FR"])
        n["FP"] = _settle(n["FP"], n["OUT"] - vgs_f, vdd, damp)
        n["FR"] = _settle(n["FR"], n["VOCM"] - vgs_fr, vdd, damp)
        b["MKP"] = (i_k, vbn, n["FP"], 0.0)
        b["MFP"] = (i_k, vgs_f, vdd - n["FP"], n["FP"])
        b["MKR"] = (i_kr, vbn, n["FR"], 0.0)
        b["MFR"] = (i_kr, vgs_fr, vdd - n["FR"], n["FR"])

        # CM amplifier, folded: each folding source carries half the tail
        # through its native and the rest down its cascode. The output side
        # MNA sits at G4 and its diode MNB at DB, so the mirror's VDS differs
        # and the natives' currents part to balance it: that split, over the
        # natives' gm, is the amplifier's offset. The followers' VGS
        # difference adds to it at the outputs.
        i_t = _current(sizes, "MTS", *args, vbn, n["SS"])
        i_p = _current(sizes, "MPA", *args, vsg_bp, vdd - n["FA"])
        i_f = max(i_p - i_t / 2, 0.02 * i_p)
        vsg_c = _vgs(sizes, "MCA", *args, i_f, max(n["FA"] - n["G4"], 0.0), vdd - n["FA"])
        n["FA"] = _settle(n["FA"], n["VBPC"] + vsg_c, vdd, damp)
        n["DB"] = _settle(n["DB"], _diode(sizes, "MNB", *args, i_f, guess=n["DB"]), vdd, damp)
        ratio = (_current(sizes, "MNA", *args, n["DB"], n["G4"]) / f["MNA"]) / (
            _current(sizes, "MNB", *args, n["DB"], n["DB"]) / f["MNB"]) * f["MNA"] / f["MNB"]
        split = (1.0 - ratio) / (1.0 + ratio) * i_f
        sense = _look(sizes, "MSA", *args, n["FA"] - n["SS"], n["SS"], current=i_t / 2)
        vgs_s = abs(sense.vgs_v)
        offset = 2 * split / (sense.gm_s * f["MSA"])
        cm = min(max(offset + vgs_f - vgs_fr, -0.2), 0.2)
        n["CMS"] = n["FR"] + offset
        n["SS"] = _settle(n["SS"], n["FR"] - vgs_s, vdd, damp)
        b["MTS"] = (i_t, vbn, n["SS"], 0.0)
        b["MSA"] = (i_t / 2 + split, vgs_s + offset, n["FA"] - n["SS"], n["SS"])
        b["MSB"] = (i_t / 2 - split, vgs_s, n["FA"] - n["SS"], n["SS"])
        b["MPA"] = (i_p, vsg_bp, vdd - n["FA"], 0.0)
        b["MCA"] = (i_f - split, vsg_c, n["FA"] - n["G4"], vdd - n["FA"])
        b["MCB"] = (i_f + split, vsg_c, n["FA"] - n["DB"], vdd - n["FA"])
        b["MNB"] = (i_f + split, n["DB"], n["DB"], 0.0)
        b["MNA"] = (i_f - split, n["DB"], n["G4"], 0.0)
        n["CM_ERR"] = cm

    # start-up: once VBNC is up, MSK holds SU near VSS and MSW leaks a little
    n["SU"] = 0.0
    n["I_STARTUP"] = _current(sizes, "MSW", *args, vdd - n["VBNC"], vdd)

    # the N side carries the P side's point
    b["MPB"] = b["MPA"]
    for name in SIDE:
        b[name[:-1] + "N"] = b[name]

    flags = []
    for name, (current, vgs, vds, vsb) in b.items():
        if vds < 0.0 or vds > 1.4:
            flags.append(f"{name}: VDS {vds:.3f} V is off the tables")
    if n["I4_NEED"] < 0.02 * b["M1P"][0]:
        flags.append("CM sink starved: the bleed takes all that M3 leaves of the pair current")
    if abs(n["CM_ERR"]) >= 0.2:
        flags.append("CM amplifier out of its range: output CM offset held at 0.2 V")
    return OperatingPoint(corner, temp, vdd, n, b, flags)


def output_side(sizes: Sizes, args, vdd: float, vsg_bp: float, vbpc: float, vbnc: float, out: float,
                n5: float, n8: float, suffix: str = "P") -> dict:
    """The output stack of one side with its output at out: M8 sets the
    branch current, M7 and M6 take their sources from their gate biases,
    and X is M5's gate voltage at that current."""
    m5, m6, m7, m8 = (f"M{k}{suffix}" for k in (5, 6, 7, 8))
    for _ in range(4):
        i8 = _current(sizes, m8, *args, vsg_bp, vdd - n8)
        vsg7 = _vgs(sizes, m7, *args, i8, max(n8 - out, 0.0), vdd - n8)
        n8 = vbpc + vsg7
        vgs6 = _vgs(sizes, m6, *args, i8, max(out - n5, 0.0), n5)
        n5 = vbnc - vgs6
    vgs5 = _vgs(sizes, m5, *args, i8, n5)
    bias = {m8: (i8, vsg_bp, vdd - n8, 0.0), m7: (i8, vsg7, n8 - out, vdd - n8),
            m6: (i8, vgs6, out - n5, n5), m5: (i8, vgs5, n5, 0.0)}
    return {"N8": n8, "N5": n5, "X": vgs5, "bias": bias}


def at_swing(sizes: Sizes, point: OperatingPoint, swing: float) -> OperatingPoint:
    """The point with the differential output held at 2 swing: each output
    stack at its own output, the rest as at rest."""
    n, b = dict(point.nodes), dict(point.bias)
    args = (point.corner, point.temp)
    vsg_bp = point.vdd - n["VBP"]
    for suffix, out in (("P", n["OUT"] + swing), ("N", n["OUT"] - swing)):
        side = output_side(sizes, args, point.vdd, vsg_bp, n["VBPC"], n["VBNC"], out, n["N5"], n["N8"], suffix)
        b.update(side["bias"])
        n[f"OUT{suffix}"], n[f"N8{suffix}"], n[f"N5{suffix}"] = out, side["N8"], side["N5"]
    return OperatingPoint(point.corner, point.temp, point.vdd, n, b, list(point.flags))


def _mirror(sizes, args, current, names, gate, drain, r_diode, r_sink):
    """A degenerated mirror at a reference current: the sink's current is
    the diode's times the finger ratio at equal bias, with the VDS
    difference eased by the degeneration. Returns the sink's current, the
    gate voltage and the diode's source voltage."""
    diode, sink = names
    s_d = current * r_diode
    ref = _look(sizes, diode, *args, gate - s_d, s_d, current=current)
    vgs = abs(ref.vgs_v)
    unit_d = _current(sizes, diode, *args, vgs, gate - s_d, s_d) / sizes.fingers[diode]
    same = _current(sizes, sink, *args, vgs, gate - s_d, s_d) / sizes.fingers[sink]
    own = _current(sizes, sink, *args, vgs, max(drain - s_d, 0.0), s_d) / sizes.fingers[sink]
    ratio = sizes.fingers[sink] * same / (sizes.fingers[diode] * unit_d)
    ease = 1.0 + (own / same - 1.0) / (1.0 + ref.gm_id_per_v * s_d)
    return current * ratio * ease, s_d + vgs, s_d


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
    cm_poles_hz: dict = field(default_factory=dict)   # CMS, FA, DB, G4 and the zero
    cm_ugf_held_hz: float = math.nan                   # summing-node CM held
    cm_pm_held_deg: float = math.nan
    cm_ends: dict = field(default_factory=dict)        # output held at the step's end: vod_v, gain_db, ugf_hz, pm_deg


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


def _output_path(sizes: Sizes, d: dict, s, suffix: str = "P") -> tuple:
    """Output admittance, load and cascode pole of one side: the stack's
    cascodes over frequency and the sense follower's gate, whose source
    follows it."""
    m5, m6, m7, m8, mf = (d[f"M{k}{suffix}"] for k in (5, 6, 7, 8, "F"))
    cn5 = m5["cdd_f"] + m6["cgs_f"] + m5["cdb_f"] + m6["csb_f"]
    cn8 = m8["cdd_f"] + m7["cgs_f"] + m8["cdb_f"] + m7["csb_f"]
    pc = (m6["gm_s"] + m6["gmb_s"]) / max(cn5, 1e-16)
    y_out = (cascode_admittance(s, m6["gm_s"] + m6["gmb_s"], m6["gds_s"], m5["gds_s"], cn5)
             + cascode_admittance(s, m7["gm_s"] + m7["gmb_s"], m7["gds_s"], m8["gds_s"], cn8))
    g_f = mf["gm_s"] + mf["gmb_s"] + mf["gds_s"] + d[f"MK{suffix}"]["gds_s"] + 1 / sizes.ohms["RAP"]
    follow = mf["gm_s"] / g_f
    cout = m6["cdd_f"] + m7["cdd_f"] + m6["cdb_f"] + m7["cdb_f"] + mf["cgg_f"] - mf["cgs_f"] * follow
    return y_out, cout, cn5, pc


def figures(sizes: Sizes, point: OperatingPoint, params: dict, pm_points: int = 2000) -> Figures:
    d = {name: device_values(sizes, point, name) for name in point.bias}
    m1, m2, m3, m4, m5, m6, m7, m8 = (d[k] for k in ("M1P", "M2P", "M3P", "M4P", "M5P", "M6P", "M7P", "M8P"))
    r2, r4 = sizes.ohms["R2P"], sizes.ohms["R4P"]
    kt = BOLTZMANN * (point.temp + 273.15)

    deg2 = 1.0 + (m2["gm_s"] + m2["gmb_s"]) * r2
    deg4 = 1.0 + (m4["gm_s"] + m4["gmb_s"]) * r4
    g1 = m3["gm_s"] + m3["gds_s"] + m1["gds_s"] + m2["gds_s"] / deg2 + m4["gds_s"] / deg4
    a1 = m1["gm_s"] / g1
    rout_n = 1 / m6["gds_s"] + 1 / m5["gds_s"] + (m6["gm_s"] + m6["gmb_s"]) / (m6["gds_s"] * m5["gds_s"])
    rout_p = 1 / m7["gds_s"] + 1 / m8["gds_s"] + (m7["gm_s"] + m7["gmb_s"]) / (m7["gds_s"] * m8["gds_s"])
    gout = 1 / rout_n + 1 / rout_p
    a2 = m5["gm_s"] / gout
    a0 = a1 * a2

    csamp, cfb, cload = params["csamp"], params["cfb"], params["cload"]
    freq = np.logspace(1, 11, pm_points)
    s = 2j * math.pi * freq
    # Miller: the pair's cgd sees X swing A1 times the input, and M5's cgd
    # sees N5 swing gm5/gm6 times X
    cin = m1["cgg_f"] + a1 * m1["cgd_f"]
    n5_gain = m5["gm_s"] / (m6["gm_s"] + m6["gmb_s"])
    beta = cfb / (cfb + csamp + cin)
    gain = csamp / cfb
    y_out, cout, cn5, pc = _output_path(sizes, d, s)
    cl = cload + cfb * (csamp + cin) / (cfb + csamp + cin) + cout
    cx = (m3["cgg_f"] + m3["cdd_f"] + m1["cdd_f"] + m2["cdd_f"] + m4["cdd_f"] + m5["cgg_f"]
          + m1["cdb_f"] + m3["cdb_f"] + m2["cdb_f"] + m4["cdb_f"] + n5_gain * m5["cgd_f"])

    t = loop_response(freq, beta, m1["gm_s"], g1, cx, m5["gm_s"], y_out, cl, sizes.cc_f, pc)
    ugf, pm = crossing(freq, t)
    # the summing nodes' CM moves the pair's gates and TAIL together, so
    # only cgd loads the CM divider
    beta_cm = cfb / (cfb + csamp + m1["cgd_f"])
    cl_cm = cload + cfb * (csamp + m1["cgd_f"]) / (cfb + csamp + m1["cgd_f"]) + cout
    loop = dict(freq=freq, g1=g1, cx=cx, cl=cl_cm, beta=beta_cm)
    t_cm, poles = cm_loop(sizes, d, point, y_out=y_out, pc=pc, **loop)
    cm_ugf, cm_pm = crossing(freq, t_cm)
    t_held, _ = cm_loop(sizes, d, point, y_out=y_out, pc=pc, second_path=False, **loop)
    cm_ugf_held, cm_pm_held = crossing(freq, t_held)

    # the CM loop with the output held at the step's ends, each stack at its
    # own output
    swing = params["vstep_out"] / 4
    ends = at_swing(sizes, point, swing)
    e = d | {k: device_values(sizes, ends, k) for k in STACK}
    paths = [_output_path(sizes, e, s, side) for side in ("P", "N")]
    t_ends, _ = cm_loop(sizes, e, point, y_out=[p[0] for p in paths], pc=[p[3] for p in paths], **loop)
    ugf_ends, pm_ends = crossing(freq, t_ends)
    cm_ends = {"vod_v": 2 * swing, "gain_db": 20 * math.log10(abs(t_ends[0])), "ugf_hz": ugf_ends,
                "pm_deg": pm_ends}

    # noise per side, currents at X; stage 2 reaches X through G1/gm5. The
    # sense followers' noise reaches CMS as a mean, a CM signal.
    s2 = m2["sid_a2_hz"] / deg2 ** 2 + 4 * kt / r2 * ((deg2 - 1) / deg2) ** 2
    s4 = m4["sid_a2_hz"] / deg4 ** 2 + 4 * kt / r4 * ((deg4 - 1) / deg4) ** 2
    ref2 = (g1 / m5["gm_s"]) ** 2
    parts = {"M1P": m1["sid_a2_hz"], "M3P": m3["sid_a2_hz"], "M2P": s2, "M4P": s4,
             "M5P": m5["sid_a2_hz"] * ref2, "M8P": m8["sid_a2_hz"] * ref2}
    total = sum(parts.values())
    vn_ota = math.sqrt(2 * total) / m1["gm_s"]
    vn_in = vn_ota / (beta * gain)

    # settling: class-A slew of one side, then the linear tail to 0.1 %
    i8 = m8["id_a"]
    swing_out = params["vstep_out"] / 2
    slew = swing_out * (cl + sizes.cc_f) / i8
    linear = math.log(1000) / (2 * math.pi * ugf) if ugf > 0 else math.inf
    settle = slew + linear

    b = point.bias
    idd = (sizes.ibias_a + b["MB2"][0] + b["MB3"][0] + b["MBQ"][0] + b["M0"][0] + 2 * b["M8P"][0]
           + b["MRA"][0] + b["MB4"][0] + b["MPA"][0] + b["MPB"][0] + 2 * b["MKP"][0] + b["MKR"][0]
           + point.nodes["I_STARTUP"])

    return Figures(point, d, a1, a2, 20 * math.log10(a0), g1, gout, cx, cl, cin, cn5, beta, gain,
                   ugf, pm, vn_in, {k: v / total for k, v in parts.items()}, settle, idd,
                   point.nodes["CM_ERR"], total / m1["sid_a2_hz"], cm_ugf, cm_pm,
                   20 * math.log10(abs(t_cm[0])), poles, cm_ugf_held, cm_pm_held, cm_ends)


def zero_capacitance(sizes: Sizes, point: OperatingPoint) -> float:
    """The MOS capacitor CZ at G4's level, read as its gate capacitance with
    drain and source at VSS."""
    g4 = point.nodes["G4"]
    p = _look(sizes, "CZ", point.corner, point.temp, 0.025, 0.0, vgs=min(max(g4, 0.0), 1.4))
    return p.cgg_f * sizes.fingers["CZ"]


def cm_loop(sizes: Sizes, d: dict, point: OperatingPoint, freq, g1, cx, cl, beta, y_out, pc,
            second_path: bool = True):
    """CM loop gain broken at the outputs. The followers and the averaging
    pair hand the outputs' mean to CMS, the CM amplifier turns it into a current out of
    G4 (half straight through MCA, half through MCB and the mirror MNB-MNA),
    G4's load is the amplifier's output conductance, its capacitance and
    RZ in series with CZ, and M4 turns G4 into current at X. From X the
    same two-node model as the differential loop reaches the outputs; y_out
    and pc may be a pair, one per side, whose responses are averaged. The
    summing nodes float, so their CM follows the outputs by beta: TAIL
    follows it, and the current that M0's gds and drain capacitance then
    lose is taken from X, with the opposite sign. Without that second path
    the loop is the one seen with the summing-node CM held."""
    s = 2j * math.pi * np.asarray(freq)
    sa, sb, ca, cb, na, nb, pa, m4, m0 = (d[k] for k in ("MSA", "MSB", "MCA", "MCB", "MNA", "MNB", "MPA",
                                                        "M4P", "M0"))
    mf, mk, r_avg = d["MFP"], d["MKP"], sizes.ohms["RAP"]

    # followers and the mean: each follower's source node FP drives its
    # resistor into CMS, which holds half of the native's gate (its common
    # source follows it half way) and the resistors' plates
    c_cms = sa["cgg_f"] - sa["cgs_f"] / 2 + 2 * sizes.avg_plate_f
    c_half = c_cms / 2
    c_fp = mf["csb_f"] + mk["cdd_f"] + mk["cdb_f"] + sizes.avg_plate_f
    g_f = mf["gm_s"] + mf["gmb_s"] + mf["gds_s"] + mk["gds_s"]
    y_branch = s * c_half / (1 + s * r_avg * c_half)
    follow = (mf["gm_s"] + s * mf["cgs_f"]) / (g_f + s * (c_fp + mf["cgs_f"]) + y_branch)
    mean = follow / (1 + s * r_avg * c_half)

    # folding nodes and the mirror
    c_fa = pa["cdd_f"] + pa["cdb_f"] + ca["cgs_f"] + ca["csb_f"] + sa["cdd_f"] + sa["cdb_f"]
    p_fa = (ca["gm_s"] + ca["gmb_s"]) / c_fa
    c_fb = pa["cdd_f"] + pa["cdb_f"] + cb["cgs_f"] + cb["csb_f"] + sb["cdd_f"] + sb["cdb_f"]
    p_fb = (cb["gm_s"] + cb["gmb_s"]) / c_fb
    c_db = nb["cgg_f"] + na["cgg_f"] + nb["cdd_f"] + nb["cdb_f"] + cb["cdd_f"] + cb["cdb_f"]
    p_db = nb["gm_s"] / c_db
    amp = sa["gm_s"] / 2 * (1 / (1 + s / p_fa) + 1 / ((1 + s / p_fb) * (1 + s / p_db)))

    # G4
    c_z = zero_capacitance(sizes, point)
    r_z = sizes.ohms["RZ"]
    g_out = na["gds_s"] + ca["gds_s"] * pa["gds_s"] / (ca["gm_s"] + ca["gmb_s"])
    # M4's source follows its gate by gm R4 / (1 + gm R4), so cgs counts for the rest
    sink_follow = m4["gm_s"] * sizes.ohms["R4P"] / (1 + m4["gm_s"] * sizes.ohms["R4P"])
    c_g4 = (na["cdd_f"] + na["cdb_f"] + ca["cdd_f"] + ca["cdb_f"]
            + 2 * (m4["cgg_f"] - m4["cgs_f"] * sink_follow))
    y_g4 = g_out + s * c_g4 + s * c_z / (1 + s * r_z * c_z)
    g4 = m4["gm_s"] / (1 + (m4["gm_s"] + m4["gmb_s"]) * sizes.ohms["R4P"])

    tail = beta * (m0["gds_s"] + s * (m0["cdd_f"] + m0["cdb_f"])) / 2 if second_path else 0.0
    outs = list(zip(y_out, pc)) if isinstance(y_out, list) else [(y_out, pc)]
    x_out = sum(x_to_output(s, g1, cx, d["M5P"]["gm_s"], y, cl, sizes.cc_f, p) for y, p in outs) / len(outs)
    t = (mean * amp / y_g4 * g4 - tail) * x_out
    poles = {"FP": g_f / (c_fp + mf["cgs_f"]) / (2 * math.pi), "CMS": 1 / (r_avg * c_half) / (2 * math.pi),
             "FA": p_fa / (2 * math.pi),
             "DB": p_db / (2 * math.pi), "G4": 1 / (r_z * c_g4) / (2 * math.pi),
             "zero": 1 / (r_z * c_z) / (2 * math.pi)}
    return t, poles
