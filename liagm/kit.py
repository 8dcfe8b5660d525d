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
    "nwell.1": 0.84,       # nwell width
    "nwell.2a": 1.27,      # nwell spacing
    "poly.1a": 0.15,       # poly width
    "poly.2": 0.21,        # poly spacing
    "poly.4": 0.075,       # poly spacing to diff
    "poly.5": 0.055,       # poly spacing to tap
    "poly.7": 0.25,        # diff extension past a gate
    "poly.8": 0.13,        # poly end-cap past diff
    "licon.1": 0.17,       # licon size (square)
    "licon.2": 0.17,       # licon spacing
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
    "lvtn.1a": 0.38,       # lvtn width
    "lvtn.4b": 0.18,       # lvtn enclosure of gate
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
    "m3.6": 0.24,          # met3 area
    "via3.1": 0.2,         # via3 size
    "via3.2": 0.2,         # via3 spacing
    "via3.4": 0.06,        # met3 enclosure of via3
    "via3.5": 0.09,        # met3 enclosure of via3, one direction
    "m4.1": 0.3,           # met4 width
    "m4.2": 0.3,           # met4 spacing
    "m4.3": 0.065,         # met4 enclosure of via3
    "m4.4a": 0.24,         # met4 area
}


@dataclass(frozen=True)
class Device:
    name: str            # the kit's short name, e.g. pfet_01v8_lvt
    model: str           # subcircuit name in the models
    polarity: str        # "n" or "p"
    l_min_um: float
    w_min_um: float
    markers: tuple       # extra layers over the gate: lvtn, hvi, ...
    drawn: bool          # the layout primitives can draw it today


SKY130A_DEVICES = {
    d.name: d
    for d in (
        Device("nfet_01v8_lvt", "sky130_fd_pr__nfet_01v8_lvt", "n", 0.15, 0.42, ("lvtn",), True),
        # The project keeps pfet_01v8_lvt at L >= 0.35 um: the model's gm/ID
        # curve has kinks at shorter lengths (plan, risks).
        Device("pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt", "p", 0.35, 0.42, ("lvtn",), True),
        # Thick-oxide native follower of the CM sense; its markers are not drawn yet.
        Device("nfet_03v3_nvt", "sky130_fd_pr__nfet_03v3_nvt", "n", 0.5, 0.42, ("hvi",), False),
    )
}

# The only finger widths the layout draws; tables are made per width.
SKY130A_FINGER_WIDTHS_UM = (1.0, 2.0, 4.0)

SKY130A_CORNERS = ("tt", "ss", "ff", "sf", "fs")


@dataclass(frozen=True)
class Kit:
    name: str
    layers: dict
    rules: dict
    devices: dict
    finger_widths_um: tuple
    corners: tuple
    model_lib: str       # combined model library, relative to PDK_ROOT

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

    def model_lines(self, corner: str) -> list[str]:
        """The .param and .include lines of the corner's section of the
        combined library, read from that file now, with absolute paths:
        including the files directly loads ten times faster than .lib."""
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
    ),
}


def get(name: str = "sky130A") -> Kit:
    try:
        return KITS[name]
    except KeyError:
        raise KitError(f"unknown kit {name!r} (known: {', '.join(sorted(KITS))})") from None
