# =============================================================================
# netlist.py  ra_cl subcircuit from its sizing record
# =============================================================================
from __future__ import annotations

import json
from dataclasses import asdict
from pathlib import Path

import jinja2

from liagm import kit as kitmod
from liagm.sizing import junctions
from liagm.sizing.circuit import PINS, SizingError

TEMPLATES = Path(__file__).resolve().parent.parent.parent / "templates"

SECTIONS = (
    ("input stage",      ("M0", "M1P", "M1N", "M3P", "M3N", "M2P", "M2N", "M4P", "M4N")),
    ("output stage",     ("M5P", "M5N", "M6P", "M6N", "M7P", "M7N", "M8P", "M8N")),
    ("CM sense",         ("MFP", "MFN", "MFR", "MKP", "MKN", "MKR", "MSA", "MSB", "MTS", "MPA", "MPB", "MCA",
                          "MCB", "MNB", "MNA", "CZ")),
    ("bleed reference",  ("MB4", "M2D")),
    ("bias",             ("MB1", "MB2", "MB3", "MBP", "MBD", "MBQ", "MBN")),
    ("start-up",         ("MSU", "MSK", "MSW")),
    ("VICM replica",     ("MRA", "M3R", "M1R", "MRS")),
)


def read_sizing(folder: Path) -> dict:
    path = Path(folder) / "sizing.json"
    if not path.is_file():
        raise SizingError(f"{path} is missing: run liagm size first")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as err:
        raise SizingError(f"{path} is not JSON: {err}") from None
    for key in ("block", "kit", "devices", "resistors", "capacitors"):
        if key not in record:
            raise SizingError(f"{path} has no {key}")
    return record


def render(folder: Path) -> str:
    record = read_sizing(folder)
    kit = kitmod.get(record["kit"])
    devices = {d["name"]: d for d in record["devices"]}
    listed = [name for _, names in SECTIONS for name in names]
    extra = sorted(set(devices) - set(listed))
    missing = [name for name in listed if name not in devices]
    if extra or missing:
        raise SizingError(f"{folder}/sizing.json: devices not in the template's sections: {extra}, missing: {missing}")
    for d in devices.values():
        kit.check_size(d["device"], d["finger_w_um"], d["l_um"])
        if not isinstance(d["fingers"], int) or d["fingers"] < 1:
            raise SizingError(f"{d['name']}: fingers = {d['fingers']!r} is not a whole count")
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    try:
        diffusion = junctions.drawn({n: d["fingers"] for n, d in devices.items()},
                                    {n: (d["finger_w_um"], d["l_um"]) for n, d in devices.items()}, record["kit"])
    except (ValueError, KeyError) as err:
        raise SizingError(f"{folder}/sizing.json: drawn diffusion: {err}") from None
    devices = {n: dict(d, junction=asdict(diffusion[n])) for n, d in devices.items()}
    sections = [(title, [devices[n] for n in names]) for title, names in SECTIONS]
    return env.get_template(f"{record['block']}.spice.j2").render(
        folder=str(folder), pins=PINS, sections=sections,
        resistors=record["resistors"], capacitors=record["capacitors"])


def write(folder: Path) -> Path:
    record = read_sizing(folder)
    out = Path(folder) / f"{record['block']}.spice"
    out.write_text(render(folder))
    return out
