# =============================================================================
# pex.py  parallel fingers of an extracted netlist merged
# =============================================================================
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path


class PexError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Kit devices
# -----------------------------------------------------------------------------
# MOS subcircuits of sky130 that Magic writes with ad pd as ps w l
MOS = {f"sky130_fd_pr__{name}" for name in (
    "nfet_01v8", "nfet_01v8_lvt", "nfet_03v3_nvt", "nfet_05v0_nvt",
    "nfet_g5v0d10v5", "nfet_g5v0d16v0", "nfet_20v0", "nfet_20v0_nvt",
    "pfet_01v8", "pfet_01v8_lvt", "pfet_01v8_mvt", "pfet_01v8_hvt",
    "pfet_g5v0d10v5", "pfet_g5v0d16v0", "pfet_20v0",
    "special_nfet_01v8", "special_nfet_latch", "special_nfet_pass",
    "special_pfet_01v8_hvt", "special_pfet_latch",
    "esd_nfet_g5v0d10v5", "esd_pfet_g5v0d10v5")} | {"sky130_fd_bs_flash__special_sonosfet_star"}

# Extended-drain devices are not symmetric, so their fingers only merge in
# the same orientation.
ASYMMETRIC = {f"sky130_fd_pr__{name}" for name in (
    "nfet_g5v0d16v0", "nfet_20v0", "nfet_20v0_nvt", "pfet_g5v0d16v0", "pfet_20v0")}

# other kit subcircuits, passed through as extracted
PASSED = re.compile(r"sky130_fd_pr__(res_\w+|cap_mim_m3_[12]|cap_var\w*|diode_\w+|model__parasitic__\w+"
                    r"|npn_\w+|pnp_\w+)", re.I)

# element letters passed through, with their least count of fields
ELEMENTS = {
    "c": 4,
    "r": 4,
    "d": 4,
    "q": 5,
}

GEOMETRY = ("ad", "pd", "as", "ps", "w", "l")

# dot cards that need no reading
CARDS = {".end", ".global"}


# -----------------------------------------------------------------------------
# Lines
# -----------------------------------------------------------------------------
@dataclass
class Line:
    number: int           # first physical line
    raw: list             # physical lines, as read
    text: str             # with continuations joined

    def where(self, source: str) -> str:
        return f"{source}:{self.number}: {self.raw[0].strip()[:100]}"


@dataclass
class Finger:
    line: Line
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    values: dict          # ad pd as ps w l as numbers
    texts: dict           # w l as written


@dataclass
class Group:
    first: Finger
    fingers: list = field(default_factory=list)


def logical_lines(text: str, source: str) -> list:
    lines, last = [], None
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if stripped.startswith("+"):
            if last is None:
                raise PexError(f"{source}:{number}: continuation of no device or card: {stripped[:100]}")
            last.raw.append(raw)
            last.text += " " + stripped[1:].strip()
            continue
        line = Line(number, [raw], stripped)
        lines.append(line)
        # a comment or a blank line ends what a '+' could continue
        last = line if stripped and not stripped.startswith("*") else None
    return lines


# Magic shortens large areas and perimeters (um2, um) with these; a small
# scale such as 2u would mean metres, which ext2spice never writes here.
SCALE = {"k": 1e3, "meg": 1e6}
SCALED = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|k)$", re.I)


def number(text: str, what: str, line: Line, source: str) -> float:
    try:
        value = float(text)
    except ValueError:
        value = None
    if value is not None and math.isfinite(value):
        return value
    m = SCALED.match(text)
    if m:
        return float(m.group(1)) * SCALE[m.group(2).lower()]
    raise PexError(f"{line.where(source)}: {what}={text} is not a plain number") from None


def finger(line: Line, fields: list, source: str) -> Finger:
    split = next((i for i, item in enumerate(fields) if "=" in item), len(fields))
    nodes, params = fields[:split], fields[split:]
    if any(item.startswith("=") or item.endswith("=") or "=" not in item for item in params):
        raise PexError(f"{line.where(source)}: parameters not all NAME=VALUE after the nodes")
    if len(nodes) != 6:
        raise PexError(f"{line.where(source)}: a MOS device needs four nodes and its model,"
                       f" not {len(nodes) - 2} nodes")

    values, texts = {}, {}
    for item in params:
        key, _, value = item.partition("=")
        key = key.lower()
        if key not in GEOMETRY:
            raise PexError(f"{line.where(source)}: parameter {key} is not one Magic writes on a finger"
                           " (ad pd as ps w l)")
        if key in values:
            raise PexError(f"{line.where(source)}: {key} is given twice")
        values[key] = number(value, key, line, source)
        texts[key] = value
    missing = [key for key in GEOMETRY if key not in values]
    if missing:
        raise PexError(f"{line.where(source)}: no {' '.join(missing)} on a MOS device")

    name, drain, gate, src, bulk, model = nodes
    return Finger(line, name, drain, gate, src, bulk, model, values, texts)


# -----------------------------------------------------------------------------
# Merge
# -----------------------------------------------------------------------------
@dataclass
class Merged:
    text: str
    fingers: int
    instances: int


def key(scope: str, f: Finger) -> tuple:
    ends = (f.drain, f.source) if f.model.lower() in ASYMMETRIC else tuple(sorted((f.drain, f.source)))
    return (scope, f.model.lower(), f.values["w"], f.values["l"], f.gate, f.bulk, ends)


def plain(value: float) -> str:
    return f"{value:.12g}"


def merged_line(group: Group) -> str:
    """One instance of a group's fingers, with the per-finger means of
    their diffusion on the first finger's drain side."""
    head = group.first
    n = len(group.fingers)
    if head.drain == head.source:
        # Magic books the whole net's diffusion on a device whose drain and
        # source are one net (a row-end dummy), on top of every other
        # device's share; the device's own strips go with it
        # (tests/test_floorplan.py, a listed miss).
        return (f"{head.name} {head.drain} {head.gate} {head.source} {head.bulk} {head.model}"
                f" ad=0 pd=0 as=0 ps=0 w={head.texts['w']} l={head.texts['l']} m={n} mult={n}")
    if n == 1:
        return "\n".join(head.line.raw)
    total = dict.fromkeys(("ad", "pd", "as", "ps"), 0.0)
    for f in group.fingers:
        swapped = f.drain != head.drain
        total["ad"] += f.values["as" if swapped else "ad"]
        total["pd"] += f.values["ps" if swapped else "pd"]
        total["as"] += f.values["ad" if swapped else "as"]
        total["ps"] += f.values["pd" if swapped else "ps"]
    means = " ".join(f"{k}={plain(total[k] / n)}" for k in ("ad", "pd", "as", "ps"))
    return (f"{head.name} {head.drain} {head.gate} {head.source} {head.bulk} {head.model} {means}"
            f" w={head.texts['w']} l={head.texts['l']} m={n} mult={n}")


def merge(text: str, source: str, command: str) -> Merged:
    """The netlist with exactly parallel fingers merged. Every other line
    is kept as it stands, in its place; a merged instance takes the place
    of its first finger."""
    lines = logical_lines(text, source)
    if not any(line.text and not line.text.startswith("*") for line in lines):
        raise PexError(f"{source}: no netlist in it (empty or comments only)")

    # subcircuits defined here
    defined = {line.text.split()[1].lower() for line in lines
               if line.text.lower().startswith(".subckt") and len(line.text.split()) > 1}

    # read every line
    groups, order = {}, []
    scope, seen_subckt, fingers = None, False, 0
    for line in lines:
        fields = line.text.split()
        if not fields or fields[0].startswith("*"):
            order.append(line)
            continue
        head = fields[0].lower()

        # cards
        if head.startswith("."):
            if head == ".subckt":
                if scope is not None:
                    raise PexError(f"{line.where(source)}: .subckt inside .subckt {scope}")
                if len(fields) < 2:
                    raise PexError(f"{line.where(source)}: .subckt with no name")
                scope, seen_subckt = fields[1], True
            elif head == ".ends":
                if scope is None:
                    raise PexError(f"{line.where(source)}: .ends with no .subckt open")
                scope = None
            elif head not in CARDS:
                raise PexError(f"{line.where(source)}: card {fields[0]} is not one an extracted netlist holds")
            order.append(line)
            continue

        # kit subcircuits
        if head.startswith("x"):
            nodes = next((fields[:i] for i, item in enumerate(fields) if "=" in item), fields)
            model = nodes[-1] if len(nodes) > 1 else ""
            if model.lower() in MOS:
                f = finger(line, fields, source)
                fingers += 1
                k = key(scope or "", f)
                if k not in groups:
                    groups[k] = Group(f)
                    order.append(groups[k])
                groups[k].fingers.append(f)
            elif PASSED.fullmatch(model) or model.lower() in defined:
                order.append(line)
            else:
                raise PexError(f"{line.where(source)}: unknown device {model or '(no model)'}")
            continue

        # passive elements
        least = ELEMENTS.get(head[0])
        if least is None:
            raise PexError(f"{line.where(source)}: unknown device line")
        if len(fields) < least:
            raise PexError(f"{line.where(source)}: {len(fields)} fields, an element of this kind needs {least}")
        order.append(line)

    if scope is not None:
        raise PexError(f"{source}: .subckt {scope} has no .ends")
    if not seen_subckt:
        raise PexError(f"{source}: no .subckt (signoff extract writes one for the cell)")

    # write
    instances = sum(1 for item in order if isinstance(item, Group))
    out = [f"* Generated by `{command}` from {source}",
           f"* MOS fingers: {fingers} in the extraction, {instances} instances here. Exactly parallel"
           " fingers are merged, every other line is as extracted."]
    for item in order:
        out.append(merged_line(item) if isinstance(item, Group) else "\n".join(item.raw))
    return Merged("\n".join(out) + "\n", fingers, instances)


def write(extracted: Path, out: Path, command: str) -> Merged:
    if not extracted.is_file():
        raise PexError(f"{extracted}: no such file")
    result = merge(extracted.read_text(), str(extracted), command)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(result.text)
    return result


# -----------------------------------------------------------------------------
# Wiring capacitance for the schematic benches
# -----------------------------------------------------------------------------
def wiring(text: str, source: str) -> list:
    """The wiring capacitors of a merged or Magic netlist, the untied
    substrate taken as VSS, as SPICE lines for a schematic's subcircuit."""
    out, subckts = [], 0
    for line in logical_lines(text, source):
        fields = line.text.split()
        if fields and fields[0].lower() == ".subckt":
            subckts += 1
            if subckts > 1:
                raise PexError(f"{line.where(source)}: a second .subckt; the wiring is read from a flat extraction")
        if not fields or fields[0][0] not in "Cc":
            continue
        if len(fields) != 4:
            raise PexError(f"{line.where(source)}: a capacitor needs two nodes and a value")
        nodes = ["VSS" if n.lower() == "untied_substrate" else n for n in fields[1:3]]
        farads = number(fields[3], "C", line, source)
        if nodes[0].upper() == nodes[1].upper():
            continue
        out.append(f"{fields[0]} {nodes[0]} {nodes[1]} {farads:.6g}")
    if not out:
        raise PexError(f"{source}: no wiring capacitor in it")
    return out


def nodes_of(netlist: str, block: str) -> set:
    """Upper-cased nodes of one subcircuit: its ports and every element's nodes."""
    head = re.search(rf"^\.subckt\s+{re.escape(block)}\b.*$", netlist, re.M | re.I)
    end = re.search(rf"^\.ends\s+{re.escape(block)}\s*$", netlist, re.M | re.I)
    if head is None or end is None or end.start() < head.end():
        raise PexError(f"no '.subckt {block}' ... '.ends {block}' in the netlist to add the wiring to")
    found = {w.upper() for w in head.group(0).split()[2:] if "=" not in w}
    for line in re.sub(r"\n\+", " ", netlist[head.end():end.start()]).splitlines():
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        nodes = [w for w in words[1:] if "=" not in w]
        found.update(w.upper() for w in (nodes[:-1] if words[0][0] in "Xx" else nodes[:2]))
    return found


def annotate(netlist: str, lines: list, block: str) -> str:
    """The schematic's subcircuit with the wiring capacitors added before its .ends."""
    known = nodes_of(netlist, block)
    missing = sorted({n for line in lines for n in line.split()[1:3] if n.upper() not in known})
    if missing:
        raise PexError(f"wiring on nodes that {block} does not have: {', '.join(missing[:8])}")
    end = re.search(rf"^\.ends\s+{re.escape(block)}\s*$", netlist, re.M | re.I)
    body = "* wiring capacitance back-annotated from the layout\n" + "\n".join(lines) + "\n"
    return netlist[:end.start()] + body + netlist[end.start():]
