# =============================================================================
# spec.py  design targets of a block, read and checked
# =============================================================================
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from liagm import kit as kitmod
from liagm.kit import KitError
from liagm.limits import read_toml as _read_toml


class SpecError(ValueError):
    pass


def read_toml(path: Path, what: str, error=SpecError) -> dict:
    return _read_toml(path, what, error)


GROUPS  = ("pair", "source", "load", "sink", "cm_sink", "cascode_n", "cascode_p", "bias_n", "follower", "sense", "fold_p",
           "fold_n", "startup_n", "startup_p", "cap")
TARGETS = ("a0", "ugf", "pm", "noise", "settle", "idd", "cm_error", "cm_pm")
VARIABLES = ("pair_ua", "stage2_ua", "cc_pf", "ibias_ua")
CHOICES = {
    "load_share":    float,
    "bleed_share":   float,
    "vsd_pair_v":    float,
    "vds_m5_v":      float,
    "vsd_m8_v":      float,
    "deg_m2_v":      float,
    "deg_m4_v":      float,
    "bleed_ua":      float,
    "sense_tail_ua": float,
    "fold_ua":       float,
    "zero_pf":       float,
    "zero_ohms":     float,
    "follow_ua":     float,
    "follow_ratio":  int,
    "avg_kohms":     float,
    "replica_pair":  int,
    "replica_load":  int,
    "branch_ua":     float,
    "res_w_um":      float,
    "pm_points":     int,
}


@dataclass(frozen=True)
class Group:
    name: str
    device: str
    l_um: float
    finger_w_um: float
    gm_id: float


@dataclass(frozen=True)
class Target:
    name: str
    row: str
    aim: float
    unit: str
    limit_min: float | None
    limit_max: float | None


@dataclass(frozen=True)
class Variable:
    name: str
    start: float
    low: float
    high: float

    def clip(self, value: float) -> float:
        return min(max(value, self.low), self.high)


@dataclass(frozen=True)
class Spec:
    path: Path
    name: str
    kit: str
    topology: str
    limits: Path
    targets: dict
    variables: dict
    choice: dict
    groups: dict


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------
def _number(table: dict, key: str, where: str, kind=float) -> float:
    if key not in table:
        raise SpecError(f"{where}.{key} is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(f"{where}.{key} = {value!r} is not a number")
    if kind is int and not float(value).is_integer():
        raise SpecError(f"{where}.{key} = {value!r} is not a whole number")
    if not math.isfinite(value):
        raise SpecError(f"{where}.{key} = {value!r} is not finite")
    return kind(value)


def _text(table: dict, key: str, where: str) -> str:
    if key not in table:
        raise SpecError(f"{where}.{key} is missing")
    if not isinstance(table[key], str) or not table[key]:
        raise SpecError(f"{where}.{key} = {table[key]!r} is not a name")
    return table[key]


def _section(table: dict, key: str, where: str) -> dict:
    if key not in table:
        raise SpecError(f"{where}: section [{key}] is missing")
    if not isinstance(table[key], dict):
        raise SpecError(f"{where}: {key} is not a section")
    return table[key]


def _limits(path: Path, where: str) -> dict:
    if not path.is_file():
        raise SpecError(f"{where}: block.limits names {path}, which is missing")
    data = read_toml(path, f"{where}: limits file")
    return {row["name"]: row for row in data.get("spec", []) if "name" in row}


def load(path: Path | str, root: Path | None = None) -> Spec:
    path = Path(path)
    where = str(path)
    data = read_toml(path, "spec file")

    block = _section(data, "block", where)
    name = _text(block, "name", f"{where}: block")
    kit = _text(block, "kit", f"{where}: block")
    topology = _text(block, "topology", f"{where}: block")
    if topology != "pmos_gm_loaded":
        raise SpecError(f"{where}: block.topology = {topology!r} is not one the sizing knows (pmos_gm_loaded)")
    try:
        kitobj = kitmod.get(kit)
    except KitError as err:
        raise SpecError(f"{where}: block.kit: {err}") from None
    limits = Path(_text(block, "limits", f"{where}: block"))
    if not limits.is_absolute():
        limits = (root or Path.cwd()) / limits
    rows = _limits(limits, where)

    # targets, each against its row
    section = _section(data, "target", where)
    targets = {}
    for key in TARGETS:
        t = _section(section, key, f"{where}: target")
        at = f"{where}: target.{key}"
        row = _text(t, "row", at)
        if row not in rows:
            raise SpecError(f"{at}.row = {row!r} is not a row of {limits}")
        if rows[row].get("stretch"):
            raise SpecError(f"{at}.row = {row!r} is a stretch row, not a binding one")
        aim = _number(t, "aim", at)
        low, high = rows[row].get("min"), rows[row].get("max")
        if low is not None and high is not None:
            if abs(aim) > min(high, -low):
                raise SpecError(f"{at}.aim = {aim:g} lies outside row {row} ({low:g} to {high:g})")
        elif low is not None and aim < low:
            raise SpecError(f"{at}.aim = {aim:g} is below row {row}'s min {low:g}")
        elif high is not None and aim > high:
            raise SpecError(f"{at}.aim = {aim:g} is above row {row}'s max {high:g}")
        targets[key] = Target(key, row, aim, _text(t, "unit", at), low, high)

    section = _section(data, "variable", where)
    variables = {}
    for key in VARIABLES:
        at = f"{where}: variable.{key}"
        v = _section(section, key, f"{where}: variable")
        start, low, high = (_number(v, k, at) for k in ("start", "min", "max"))
        if not low <= start <= high:
            raise SpecError(f"{at}: start {start:g} is outside min {low:g} and max {high:g}")
        variables[key] = Variable(key, start, low, high)

    section = _section(data, "choice", where)
    choice = {key: _number(section, key, f"{where}: choice", kind) for key, kind in CHOICES.items()}
    for key, value in choice.items():
        if value <= 0:
            raise SpecError(f"{where}: choice.{key} = {value!r} must be above zero")
    for key in ("load_share", "bleed_share"):
        if choice[key] >= 1:
            raise SpecError(f"{where}: choice.{key} = {choice[key]!r} must be below 1")

    section = _section(data, "group", where)
    groups = {}
    for key in GROUPS:
        g = _section(section, key, f"{where}: group")
        at = f"{where}: group.{key}"
        device = _text(g, "device", at)
        l_um, w_um, gm_id = (_number(g, k, at) for k in ("l_um", "finger_w_um", "gm_id"))
        try:
            dev = kitobj.check_size(device, w_um, l_um)
        except KitError as err:
            raise SpecError(f"{at}: {err}") from None
        if l_um not in kitobj.grid.lengths(dev):
            raise SpecError(f"{at}.l_um = {l_um:g} is not on the tables' L grid of {device}")
        if gm_id <= 0:
            raise SpecError(f"{at}.gm_id = {gm_id:g} must be above zero")
        groups[key] = Group(key, device, l_um, w_um, gm_id)

    return Spec(path, name, kit, topology, limits, targets, variables, choice, groups)
