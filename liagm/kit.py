# =============================================================================
# kit.py  sky130A layers, rules, devices and model files
# =============================================================================
from __future__ import annotations

import os
import re
from dataclasses import dataclass
from pathlib import Path


class KitError(ValueError):
    """An unknown kit, device, rule or corner, or a size outside a device's limits."""


# GDS layer map (layer, datatype), from the kit's own layer table.
SKY130A_LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "hvi": (75, 20),
    "li": (67, 20),
    "li_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "capm": (89, 44),
    "poly_res": (66, 13),
    "rpm": (86, 20),
    "hvntm": (125, 20),
    "lvnative": (81, 60),
}

# Design rules in um (areas in um2), each under the name the kit's rule table
# gives it. Only the rules the generators draw to are here.
SKY130A_RULES = {
    "grid": 0.005,
    "difftap.1": 0.15,     # diff/tap width
    "difftap.3": 0.27,     # diff/tap spacing
    "difftap.8": 0.18,     # nwell enclosure of p+ diff
    "difftap.9": 0.34,     # n+ diff spacing to nwell
    "difftap.10": 0.18,    # nwell enclosure of n+ tap
    "difftap.11": 0.13,    # p+ tap spacing to nwell
    "lu.3": 15.0,          # p+ diff distance to the nearest n+ tap, at most
    "nwell.1": 0.84,       # nwell width
    "nwell.2a": 1.27,      # nwell spacing
    "poly.1a": 0.15,       # poly width
    "poly.2": 0.21,        # poly spacing
    "poly.4": 0.075,       # poly spacing to diff
    "poly.5": 0.055,       # poly spacing to tap
    "poly.7": 0.25,        # diff extension past a gate
    "poly.8": 0.13,        # poly end-cap past diff
    "poly.9": 0.48,        # poly resistor spacing to poly, diff and tap
    "licon.1": 0.17,       # licon size (square)
    "licon.1b": 0.19,      # licon width in a poly resistor head
    "licon.1c": 2.0,       # licon length in a poly resistor head
    "licon.2": 0.17,       # licon spacing
    "licon.2c": 0.51,      # slotted licon spacing along their long edges
    "licon.5a": 0.04,      # diff enclosure of licon
    "licon.5c": 0.06,      # diff enclosure of licon, one direction
    "licon.7": 0.12,       # tap enclosure of licon, one direction
    "licon.8": 0.05,       # poly enclosure of licon
    "licon.8a": 0.08,      # poly enclosure of licon, one direction
    "licon.9": 0.11,       # poly licon spacing to psdm
    "licon.11": 0.055,     # diff licon spacing to gate
    "licon.14": 0.19,      # poly licon spacing to diff
    "licon.15": 0.1,       # npc enclosure of poly licon
    "npc.1": 0.27,         # npc width
    "npc.4": 0.09,         # npc spacing to gate
    "nsd.5a": 0.125,       # nsdm/psdm enclosure of diff and tap
    "nsd.1": 0.38,         # nsdm/psdm width
    "nsd.2": 0.38,         # nsdm/psdm spacing
    "lvtn.1a": 0.38,       # lvtn width
    "lvtn.4b": 0.18,       # lvtn enclosure of gate
    "hvi.1": 0.6,          # hvi width
    "hvi.2a": 0.7,         # hvi spacing
    "hvdifftap.14": 0.29,  # diff width inside hvi
    "hvdifftap.22": 0.18,  # hvi enclosure of diff and tap
    "hvdifftap.23": 0.18,  # diff and tap outside hvi spacing to hvi
    "hvntm.1": 0.7,        # hvntm width
    "hvntm.3": 0.185,      # hvntm enclosure of n+ diff inside hvi
    "hvntm.6a": 0.185,     # hvntm spacing to p+ tap
    "hvpoly.13": 0.5,      # gate length inside hvi
    "rpm.1a": 1.27,        # rpm width
    "rpm.1g": 1,           # licons per head, 0.35 um resistor
    "rpm.1h": 1,           # licons per head, 0.69 um resistor
    "rpm.1i": 2,           # licons per head, 1.41 um resistor
    "rpm.1j": 4,           # licons per head, 2.85 um resistor
    "rpm.1k": 8,           # licons per head, 5.73 um resistor
    "rpm.2": 0.84,         # rpm spacing
    "rpm.3": 0.2,          # rpm enclosure of the resistor poly
    "rpm.4": 0.11,         # psdm enclosure of the resistor poly
    "rpm.5": 0.095,        # npc enclosure of the resistor poly (also its maximum, npc.5)
    "rpm.7": 0.2,          # rpm spacing to other poly
    "li.1": 0.17,          # li width
    "li.3": 0.17,          # li spacing
    "li.5": 0.08,          # li enclosure of licon, one direction
    "li.6": 0.0561,        # li area
    "ct.1": 0.17,          # mcon size
    "ct.2": 0.19,          # mcon spacing
    "m1.1": 0.14,          # met1 width
    "m1.2": 0.14,          # met1 spacing
    "m1.4": 0.03,          # met1 enclosure of mcon
    "m1.5": 0.06,          # met1 enclosure of mcon, one direction
    "m1.6": 0.083,         # met1 area
    "via.1a": 0.15,        # via size
    "via.2": 0.17,         # via spacing
    "via.4a": 0.055,       # met1 enclosure of via
    "via.5a": 0.085,       # met1 enclosure of via, one direction
    "m2.1": 0.14,          # met2 width
    "m2.2": 0.14,          # met2 spacing
    "m2.4": 0.055,         # met2 enclosure of via
    "m2.5": 0.085,         # met2 enclosure of via, one direction
    "m2.6": 0.0676,        # met2 area
    "via2.1a": 0.2,        # via2 size
    "via2.2": 0.2,         # via2 spacing
    "via2.4": 0.04,        # met2 enclosure of via2
    "via2.5": 0.085,       # met2 enclosure of via2, one direction
    "m3.1": 0.3,           # met3 width
    "m3.2": 0.3,           # met3 spacing
    "m3.4": 0.065,         # met3 enclosure of via2
    "m3.3cd": 0.4,         # met3 spacing to met3 wider than 3 um
    "m3.6": 0.24,          # met3 area
    "via3.1": 0.2,         # via3 size
    "via3.2": 0.2,         # via3 spacing
    "via3.4": 0.06,        # met3 enclosure of via3
    "via3.5": 0.09,        # met3 enclosure of via3, one direction
    "m4.1": 0.3,           # met4 width
    "m4.2": 0.3,           # met4 spacing
    "m4.3": 0.065,         # met4 enclosure of via3
    "m4.4a": 0.24,         # met4 area
    "m4.5ab": 0.4,         # met4 spacing to met4 wider than 3 um
    "capm.1": 1.0,         # capm width
    "capm.2a": 0.84,       # capm spacing
    "capm.2b": 1.2,        # bottom plate spacing to other met3
    "capm.3": 0.14,        # met3 enclosure of capm
    "capm.4": 0.14,        # capm enclosure of via3
    "capm.5": 0.14,        # capm spacing to via3
    "capm.6": 20.0,        # longest capm side over its shortest
}


@dataclass(frozen=True)
class Device:
    name: str            # the kit's short name, e.g. pfet_01v8_lvt
    model: str           # subcircuit name in the models
    polarity: str        # "n" or "p"
    l_min_um: float
    l_max_um: float      # longest L the models cover
    w_min_um: float
    vgs_from_v: float    # first VGS of its table
    markers: tuple       # extra layers over the diffusion: lvtn, hvi, ...
    drawn: bool          # the layout primitives can draw it today


# The project keeps pfet_01v8_lvt at L >= 0.35 um, which is also where the
# model's bins start. nfet_03v3_nvt is binned only from 0.5 to 0.908 um.
# Magic reads a gate as nfet_03v3_nvt where diff, poly and nsdm lie under
# lvtn, hvi and the native marker (areaid.lvNative) together, and hvntm
# covers its n+ diffusion.
SKY130A_DEVICES = {
    d.name: d
    for d in (
        #      name             model                          pol  Lmin  Lmax  Wmin  VGS0  markers   drawn
        Device("nfet_01v8_lvt", "sky130_fd_pr__nfet_01v8_lvt", "n", 0.15, 20.0, 0.42,  0.0, ("lvtn",), True),
        Device("pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt", "p", 0.35, 20.0, 0.42,  0.0, ("lvtn",), True),
        Device("nfet_03v3_nvt", "sky130_fd_pr__nfet_03v3_nvt", "n", 0.5,  0.9,  0.42, -0.3,
               ("lvtn", "hvi", "hvntm", "lvnative"), True),
    )
}

# The only finger widths the layout draws; tables are made per width.
SKY130A_FINGER_WIDTHS_UM = (1.0, 2.0, 4.0)

SKY130A_CORNERS = ("tt", "ss", "ff", "sf", "fs")


# -----------------------------------------------------------------------------
# Passives
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Resistor:
    name: str
    model: str
    sheet_ohm: float     # body, per square
    head_ohm: float      # head resistance times width, ohm um
    head_dw_um: float    # head width over the body's
    body_dl_um: float    # body length over the drawn
    body_dw_um: float    # body width over the drawn
    narrow_um: float     # below this width the body narrows further
    narrow_k: float      # by this much per um below it
    widths_um: tuple     # drawn widths the kit offers
    l_min_um: float
    plate_f_um2: float   # plate to substrate, per um2 of body
    plate_dl_um: float   # plate length over the drawn

    def w_eff_um(self, w_um: float) -> float:
        return w_um + self.body_dw_um - self.narrow_k * max(self.narrow_um - w_um, 0.0)

    def length_um(self, ohms: float, w_um: float) -> float:
        """Drawn length for a resistance at nominal sheet values."""
        weff = self.w_eff_um(w_um)
        body = ohms - self.head_ohm / (weff + self.head_dw_um)
        return body * weff / self.sheet_ohm - self.body_dl_um

    def ohms(self, w_um: float, l_um: float, sheet: float | None = None, head: float = 1.0,
             dw_um: float = 0.0) -> float:
        """Resistance as drawn, at the nominal sheet and heads unless a
        corner's sheet, head factor and width shift are given."""
        weff = self.w_eff_um(w_um) + dw_um
        body = self.sheet_ohm if sheet is None else sheet
        return head * self.head_ohm / (weff + self.head_dw_um) + body * (l_um + self.body_dl_um) / weff

    def geometry(self, ohms: float) -> tuple:
        """Narrowest width of the kit's list whose length is at least twice
        the width and above the minimum, and that length."""
        for w in self.widths_um:
            l = self.length_um(ohms, w)
            if l >= max(self.l_min_um, 2 * w):
                return w, round(l, 3)
        w = self.widths_um[-1]
        return w, round(max(self.length_um(ohms, w), self.l_min_um), 3)

    def plate_f(self, w_um: float, l_um: float) -> float:
        """Capacitance of the whole body to the substrate, both ends."""
        return self.plate_f_um2 * self.w_eff_um(w_um) * (l_um + self.plate_dl_um)


@dataclass(frozen=True)
class Capacitor:
    name: str
    model: str
    f_per_um2: float     # nominal area capacitance
    dw_um: float         # edge growth on each side length

    def side_um(self, farads: float) -> float:
        """Side of a square plate for a capacitance at nominal values."""
        return (farads / self.f_per_um2) ** 0.5 - self.dw_um

    def farads(self, w_um: float, l_um: float, f_per_um2: float | None = None, dw_um: float | None = None) -> float:
        area = self.f_per_um2 if f_per_um2 is None else f_per_um2
        grow = self.dw_um if dw_um is None else dw_um
        return area * (w_um + grow) * (l_um + grow)


# Values of the models' nominal parameter files (res_high_po body 325 ohm/sq,
# heads 345.8 ohm um, plate 0.106 fF/um2 over the length plus 2.08 um; MIM
# 2 fF/um2 grown by 0.15 um).
SKY130A_RESISTOR = Resistor("res_high_po", "sky130_fd_pr__res_high_po", 325.0, 345.8312, 0.1558, 0.247,
                            -0.001, 0.69, 0.0672, (0.35, 0.69, 1.41, 2.85, 5.73), 0.5, 1.06e-16, 2.08)
SKY130A_MIM = Capacitor("cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_1", 2e-15, 0.15)

# Resistor and capacitor corner files of the models, by their name in a
# specification (res = "high", cap = "low").
SKY130A_RESCAP = {"nom": "nom", "typical": "nom", "high": "high", "low": "low"}

# What the corner files of the models do to the passives: res_high_po's body
# sheet (ohm/sq) and head factor by resistor corner, its body width by
# process corner (sw_polycd, which widens the poly of ss and narrows that of
# ff), and the MIM's area capacitance (F/um2) and edge growth (um) by
# capacitor corner.
#                      sheet  head
SKY130A_RES_CORNERS = {"nom":  (325.0, 1.0),
                       "high": (370.0, 1.125),
                       "low":  (277.0, 0.875)}
SKY130A_POLY_DW_UM  = {"tt": 0.0, "ss": 0.011, "ff": -0.011, "sf": 0.0, "fs": 0.0}
#                      area      edge
SKY130A_CAP_CORNERS = {"nom":  (2.0e-15,  0.15),
                       "high": (2.23e-15, 0.245),
                       "low":  (1.77e-15, 0.055)}


# -----------------------------------------------------------------------------
# Table grid
# -----------------------------------------------------------------------------
def axis(start: float, step: float, count: int) -> tuple:
    return tuple(round(start + k * step, 6) for k in range(count))


@dataclass(frozen=True)
class Grid:
    vgs_step_v: float
    vgs_to_v: float
    vds_v: tuple
    vsb_v: tuple
    l_um: tuple
    temps_c: tuple
    noise_vds_v: tuple
    noise_points: int
    noise_hz: float

    def vgs_v(self, device: Device) -> tuple:
        count = round((self.vgs_to_v - device.vgs_from_v) / self.vgs_step_v) + 1
        return axis(device.vgs_from_v, self.vgs_step_v, count)

    def lengths(self, device: Device) -> tuple:
        return tuple(l for l in self.l_um if device.l_min_um - 1e-9 <= l <= device.l_max_um + 1e-9)


# One L list for every device, so that an nfet look-up in a pfet table lands
# on the pfet grid wherever the pfet model has a bin.
SKY130A_GRID = Grid(
    vgs_step_v   = 0.025,
    vgs_to_v     = 1.4,
    vds_v        = axis(0.0, 0.025, 57),
    vsb_v        = axis(0.0, 0.165, 9),
    l_um         = (0.15, 0.18, 0.25, 0.35, 0.5, 0.7, 0.9, 1.2, 1.6, 2.0),
    temps_c      = (-40, 27, 125),
    noise_vds_v  = (0.15, 1.0),
    noise_points = 30,
    noise_hz     = 1e6,
)


@dataclass(frozen=True)
class Kit:
    name: str
    layers: dict
    rules: dict
    devices: dict
    finger_widths_um: tuple
    corners: tuple
    model_lib: str       # combined model library, relative to PDK_ROOT
    grid: Grid
    resistor: Resistor
    mim: Capacitor
    rescap: dict
    res_corners: dict    # res corner: body sheet and head factor of the resistor
    poly_dw_um: dict     # process corner: shift of the resistor's body width
    cap_corners: dict    # cap corner: area capacitance and edge growth of the MIM

    def layer(self, name: str) -> tuple:
        try:
            return self.layers[name]
        except KeyError:
            raise KitError(f"kit {self.name}: no layer named {name!r}") from None

    def rule(self, name: str) -> float:
        try:
            return self.rules[name]
        except KeyError:
            raise KitError(f"kit {self.name}: no design rule named {name!r}") from None

    def device(self, name: str) -> Device:
        try:
            return self.devices[name]
        except KeyError:
            known = ", ".join(sorted(self.devices))
            raise KitError(f"kit {self.name}: unknown device {name!r} (known: {known})") from None

    def check_size(self, device: str, w_um: float, l_um: float) -> Device:
        """The device, after its finger width and length are held to the kit's limits."""
        dev = self.device(device)
        if l_um < dev.l_min_um - 1e-9:
            raise KitError(f"{dev.name}: L = {l_um} um is below its minimum {dev.l_min_um} um")
        if w_um < dev.w_min_um - 1e-9:
            raise KitError(f"{dev.name}: W = {w_um} um is below its minimum {dev.w_min_um} um")
        if not any(abs(w_um - f) < 1e-9 for f in self.finger_widths_um):
            widths = ", ".join(f"{f:g}" for f in self.finger_widths_um)
            raise KitError(f"{dev.name}: finger width {w_um} um is not a unit finger width ({widths} um)")
        return dev

    def model_lib_path(self) -> Path:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set: the kit's models can't be found")
        path = Path(root) / self.model_lib
        if not path.is_file():
            raise KitError(f"kit {self.name}: model library {path} not found")
        return path

    def model_lines(self, corner: str, res: str = "nom", cap: str = "nom") -> list[str]:
        """The .param and .include lines of the corner's section of the
        combined library, read from that file now, with absolute paths:
        including the files directly loads ten times faster than .lib.
        res and cap swap the section's nominal resistor and capacitor files."""
        for kind, value in (("res", res), ("cap", cap)):
            if value not in self.rescap:
                raise KitError(f"kit {self.name}: unknown {kind} corner {value!r} (known: {', '.join(self.rescap)})")
        res, cap = self.rescap[res], self.rescap[cap]
        if corner not in self.corners:
            raise KitError(f"kit {self.name}: unknown corner {corner!r} (known: {', '.join(self.corners)})")
        lib = self.model_lib_path()
        lines, inside = [], False
        for raw in lib.read_text().splitlines():
            line = raw.strip()
            if re.fullmatch(rf"\.lib\s+{corner}", line, re.I):
                inside = True
            elif inside and re.match(r"\.endl\b", line, re.I):
                break
            elif inside and line.lower().startswith(".include"):
                name = line.split(None, 1)[1].strip().strip("'\"")
                name = name.replace("parameters_res_nom", f"parameters_res_{res}")
                name = name.replace("parameters_cap_nom", f"parameters_cap_{cap}")
                if (res, cap) != ("nom", "nom"):
                    name = name.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
                lines.append(f".include {lib.parent / name}")
            elif inside and line.lower().startswith(".param"):
                lines.append(line)
        if not inside or not lines:
            raise KitError(f"kit {self.name}: no section {corner!r} in {lib}")
        return lines


KITS = {
    "sky130A": Kit(
        name="sky130A",
        layers=SKY130A_LAYERS,
        rules=SKY130A_RULES,
        devices=SKY130A_DEVICES,
        finger_widths_um=SKY130A_FINGER_WIDTHS_UM,
        corners=SKY130A_CORNERS,
        model_lib="sky130A/libs.tech/combined/sky130.lib.spice",
        grid=SKY130A_GRID,
        resistor=SKY130A_RESISTOR,
        mim=SKY130A_MIM,
        rescap=SKY130A_RESCAP,
        res_corners=SKY130A_RES_CORNERS,
        poly_dw_um=SKY130A_POLY_DW_UM,
        cap_corners=SKY130A_CAP_CORNERS,
    ),
}


def get(name: str = "sky130A") -> Kit:
    try:
        return KITS[name]
    except KeyError:
        raise KitError(f"unknown kit {name!r} (known: {', '.join(sorted(KITS))})") from None
