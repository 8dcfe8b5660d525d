# =============================================================================
# tables.py  gm/ID tables of the kit's devices and their look-up
# =============================================================================
from __future__ import annotations

import json
import math
import os
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from liagm import kit as kitmod
from liagm import ngspice
from liagm.kit import KitError

FOLDER  = Path("build/tables")
VERSION = 2

# ngspice sets up subcircuit instances in a time that grows faster than
# their count (an .op of 1800 devices took 71 s, of 120 about 1 s), so the
# noise sub-grid is run in parts.
NOISE_DEVICES_PER_RUN = 120

# ngspice reports a pfet's current, threshold and saturation voltage in the
# frame of an nfet (positive when on), so the tables hold magnitudes.
QUANTITIES = {
    "id_a":    "id",
    "gm_s":    "gm",
    "gds_s":   "gds",
    "gmb_s":   "gmbs",
    "vth_v":   "vth",
    "vdsat_v": "vdsat",
    "cgg_f":   "cgg",
    "cgs_f":   "cgs",
    "cgd_f":   "cgd",
    "cdd_f":   "cdd",
}
NOISE = ("gm_id_per_v", "vgs_v", "gm_s", "id_a", "sid_thermal_a2_hz", "sid_flicker_a2_hz")


class TableError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Names and files
# -----------------------------------------------------------------------------
def temp_tag(temp_c: float) -> str:
    return f"m{-round(temp_c)}" if temp_c < 0 else f"{round(temp_c)}"


def table_path(device: str, corner: str, temp_c: float, folder: Path = FOLDER) -> Path:
    return Path(folder) / f"{device}_{corner}_{temp_tag(temp_c)}.npz"


def junction_path(device: str, corner: str, temp_c: float, folder: Path = FOLDER) -> Path:
    return Path(folder) / f"{device}_{corner}_{temp_tag(temp_c)}_junction.npz"


def _instance(k: int, device: kitmod.Device) -> str:
    return f"m.x{k}.m{device.model}"


def _vector(vectors: dict, name: str) -> np.ndarray:
    # ngspice wraps some device parameters as i(@...) or v(@...) in raw files
    for key in (name, f"i({name})", f"v({name})"):
        if key in vectors:
            return vectors[key]
    raise TableError(f"raw data holds no vector {name}")


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
def dc_deck(dev, corner, temp_c, grid, lengths, widths, kit) -> str:
    sign = 1 if dev.polarity == "n" else -1
    vgs = grid.vgs_v(dev)
    lines = [f"gm/ID table {dev.name} {corner} {temp_c} C",
             *kit.model_lines(corner),
             ".option threads=1",
             f".temp {temp_c}",
             "Vgs g 0 0",
             "Vds d 0 0",
             "Vb  b 0 0"]
    saves = ["v(g)", "v(d)"]
    k = 0
    for l in lengths:
        for w in widths:
            lines.append(f"X{k} d g 0 b {dev.model} l={l} w={w} nf=1")
            saves += [f"@{_instance(k, dev)}[{name}]" for name in QUANTITIES.values()]
            k += 1

    lines += [".control", "set filetype=binary"]
    lines += ["save " + " ".join(saves[i:i + 12]) for i in range(0, len(saves), 12)]
    step = sign * grid.vgs_step_v
    for j, vsb in enumerate(grid.vsb_v):
        lines += [f"alter vb dc = {-sign * vsb:.6f}",
                  f"dc vds 0 {sign * grid.vds_v[-1]:.6f} {sign * (grid.vds_v[1] - grid.vds_v[0]):.6f} "
                  f"vgs {sign * vgs[0]:.6f} {sign * vgs[-1]:.6f} {step:.6f}",
                  f"write dc{j}.raw",
                  "destroy all"]
    lines += ["echo dc_done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(dev, corner, temp_c, grid, points, kit) -> str:
    """points: (L, W, vds, vgs) per device, voltages in magnitudes. Each
    drain current passes a 0 V source that drives a 1 ohm CCVS in one
    series chain, so the summary of .noise keeps every device's drain noise
    apart. Three AC runs then drive the gates, the drains and the sources
    in turn for the total capacitances, overlap included."""
    sign = 1 if dev.polarity == "n" else -1
    hz = f"{grid.noise_hz:g}"
    lines = [f"noise table {dev.name} {corner} {temp_c} C",
             *kit.model_lines(corner),
             ".option threads=1",
             f".temp {temp_c}",
             "Vga ga 0 dc 0 ac 1",
             "Vsa s  0 dc 0 ac 0"]

    drains = {}
    for _, _, vds, _ in points:
        drains.setdefault(round(vds, 6), f"da{len(drains)}")
    for vds, node in drains.items():
        lines.append(f"V{node} {node} 0 dc {sign * vds:.6f} ac 0")

    saves = []
    for k, (l, w, vds, vgs) in enumerate(points):
        below = "0" if k == 0 else f"n{k}"
        lines += [f"Vg{k} g{k} ga dc {sign * vgs:.6f}",
                  f"Vm{k} {drains[round(vds, 6)]} d{k} dc 0",
                  f"X{k} d{k} g{k} s 0 {dev.model} l={l} w={w} nf=1",
                  f"H{k} n{k + 1} {below} Vm{k} 1"]
        saves += [f"@{_instance(k, dev)}[{name}]" for name in ("gm", "id", "cgg", "cgs", "cgd", "cdd", "capbd")]

    lines += [".control", "set filetype=binary"]
    lines += ["save " + " ".join(saves[i:i + 12]) for i in range(0, len(saves), 12)]
    lines += ["op", "write op.raw", "destroy all", "delete all",
              f"noise v(n{len(points)}) vga lin 1 {hz} {hz} 1",
              "setplot noise1", "write noise.raw", "destroy all",
              f"ac lin 1 {hz} {hz}", "write ac_gate.raw", "destroy all",
              "alter vga ac = 0"]
    lines += [f"alter v{node} ac = 1" for node in drains.values()]
    lines += [f"ac lin 1 {hz} {hz}", "write ac_drain.raw", "destroy all"]
    lines += [f"alter v{node} ac = 0" for node in drains.values()]
    lines += ["alter vsa ac = 1",
              f"ac lin 1 {hz} {hz}", "write ac_source.raw",
              "echo noise_done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Junction probes: a reference with no drawn diffusion, then one unit of
# each kind, so that the gate-edge sidewall (which the models add at any
# AD) falls out of the difference.
JUNCTION_AREA_UM2 = 10.0
JUNCTION_PERIM_UM = 10.0
JUNCTION_PROBES = (
    ("reference", 0.0,               0.0),
    ("area",      JUNCTION_AREA_UM2, 0.0),
    ("perimeter", 0.0,               JUNCTION_PERIM_UM),
)


def junction_deck(dev, corner, temp_c, grid, kit) -> str:
    """Drain-to-body junction capacitance over the reverse bias, from the
    models' capbd; AD and PD in um2 and um, as the models' scale reads them."""
    sign = 1 if dev.polarity == "n" else -1
    l = grid.lengths(dev)[0]
    w = min(kit.finger_widths_um)
    lines = [f"junction table {dev.name} {corner} {temp_c} C",
             *kit.model_lines(corner),
             ".option threads=1",
             f".temp {temp_c}",
             "Vd d 0 0",
             f"Vg g 0 {dev.vgs_from_v:g}"]
    saves = ["v(d)"]
    for k, (_, ad, pd) in enumerate(JUNCTION_PROBES):
        lines.append(f"X{k} d g 0 0 {dev.model} l={l} w={w} nf=1 ad={ad:g} as=0 pd={pd:g} ps=0")
        saves.append(f"@{_instance(k, dev)}[capbd]")
    # the gate edge alone, one probe per unit finger width
    for j, width in enumerate(kit.finger_widths_um):
        k = len(JUNCTION_PROBES) + j
        lines.append(f"X{k} d g 0 0 {dev.model} l={l} w={width:g} nf=1 ad=0 as=0 pd=0 ps=0")
        saves.append(f"@{_instance(k, dev)}[capbd]")
    step = grid.vds_v[1] - grid.vds_v[0]
    lines += [".control", "set filetype=binary", "save " + " ".join(saves),
              f"dc vd 0 {sign * grid.vds_v[-1]:.6f} {sign * step:.6f}",
              "write junction.raw", "echo junction_done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def build_junction(device: str, corner: str, temp_c: float, folder: Path = FOLDER,
                   kit: str = "sky130A", grid=None, keep_raw: bool = False) -> Path:
    """Area (F/um2), perimeter (F/um) and gate-edge (F per finger of each
    unit width) junction capacitance over the reverse bias of drain to body."""
    kitobj = kitmod.get(kit)
    dev = kitobj.device(device)
    grid = grid or kitobj.grid
    out = junction_path(device, corner, temp_c, folder)
    run = Path(folder) / "run" / out.stem
    ngspice.run(junction_deck(dev, corner, temp_c, grid, kitobj), run, want=("junction_done",))
    raw = ngspice.read_raw(run / "junction.raw")
    sign = 1 if dev.polarity == "n" else -1
    reverse = sign * _vector(raw, "v(d)")
    if np.abs(reverse - np.array(grid.vds_v)).max() > 1e-6:
        raise TableError(f"{dev.name}: sweep axis in junction.raw is not the grid's")
    cap = {name: np.abs(_vector(raw, f"@{_instance(k, dev)}[capbd]"))
           for k, (name, _, _) in enumerate(JUNCTION_PROBES)}
    area = (cap["area"] - cap["reference"]) / JUNCTION_AREA_UM2
    # PD counts the gate edge, which the models take off before the sidewall
    perimeter = (cap["perimeter"] - cap["reference"]) / (JUNCTION_PERIM_UM - min(kitobj.finger_widths_um))
    widths = kitobj.finger_widths_um
    edge = np.array([np.abs(_vector(raw, f"@{_instance(len(JUNCTION_PROBES) + j, dev)}[capbd]"))
                     for j in range(len(widths))])
    if not (np.all(area > 0) and np.all(perimeter >= 0) and np.all(edge > 0)):
        raise TableError(f"{dev.name} {corner} {temp_c:g} C: junction capacitance is not positive")
    if not keep_raw:
        (run / "junction.raw").unlink()
    meta = dict(version=VERSION, kit=kitobj.name, device=dev.name, corner=corner, temp_c=temp_c)
    partial = out.with_suffix(".part.npz")
    np.savez(partial, meta=json.dumps(meta), reverse_v=reverse, area_f_um2=area, perimeter_f_um=perimeter,
             finger_w_um=np.array(widths), gate_edge_f=edge)
    os.replace(partial, out)
    return out


# -----------------------------------------------------------------------------
# Build
# -----------------------------------------------------------------------------
def _peak(ratio: np.ndarray) -> int:
    finite = np.where(np.isfinite(ratio), ratio, -np.inf)
    return int(np.argmax(finite))


def _crossing(ratio: np.ndarray, target: float) -> tuple | None:
    """Step k and fraction t where gm/ID falls through the target, searched
    above the gm/ID peak only: below it, leakage makes gm/ID fall again."""
    for k in range(_peak(ratio), len(ratio) - 1):
        hi, lo = ratio[k], ratio[k + 1]
        if hi >= target >= lo and hi > lo:
            return k, float((hi - target) / (hi - lo))
    return None


def _vgs_at(ratio: np.ndarray, vgs: np.ndarray, target: float) -> float | None:
    found = _crossing(ratio, target)
    if found is None:
        return None
    k, t = found
    return float(vgs[k] + t * (vgs[k + 1] - vgs[k]))


def _noise_points(dev, grid, lengths, widths, dc) -> list:
    vgs = np.array(grid.vgs_v(dev))
    points = []
    for a, l in enumerate(lengths):
        for b, w in enumerate(widths):
            for vds in grid.noise_vds_v:
                c = grid.vds_v.index(vds)
                with np.errstate(divide="ignore", invalid="ignore"):
                    ratio = dc["gm_s"][a, b, 0, :, c] / dc["id_a"][a, b, 0, :, c]
                hi = 0.99 * ratio[_peak(ratio)]
                lo = 1.01 * ratio[-1]
                for target in np.linspace(hi, lo, grid.noise_points):
                    v = _vgs_at(ratio, vgs, target)
                    if v is None:
                        raise TableError(f"{dev.name}: no VGS for gm/ID = {target:.3f} /V "
                                         f"at L = {l} um, W = {w} um, vds = {vds} V")
                    points.append((l, w, vds, round(v, 6)))
    return points


def _noise_run(dev, corner, temp_c, grid, points, kitobj, folder, keep_raw) -> list:
    """Per point: gm, id, thermal and flicker drain noise in A2/Hz, and the
    excess of each AC capacitance over the model's op figure."""
    ngspice.run(noise_deck(dev, corner, temp_c, grid, points, kitobj), folder, want=("noise_done",))
    op = ngspice.read_raw(folder / "op.raw")
    noise = ngspice.read_raw(folder / "noise.raw")
    ac = {name: ngspice.read_raw(folder / f"ac_{name}.raw") for name in ("gate", "drain", "source")}
    omega = 2 * math.pi * grid.noise_hz

    figures = []
    for k in range(len(points)):
        inst = _instance(k, dev)
        at_op = {name: float(_vector(op, f"@{inst}[{name}]")[0])
                 for name in ("gm", "id", "cgg", "cgs", "cgd", "cdd", "capbd")}
        total = float(abs(_vector(noise, f"onoise.{inst}")[0])) ** 2
        flicker = float(abs(_vector(noise, f"onoise.{inst}.1overf")[0])) ** 2
        measured = {"cgg_f": abs(_vector(ac["gate"], f"i(vg{k})")[0].imag) / omega,
                    "cgd_f": abs(_vector(ac["drain"], f"i(vg{k})")[0].imag) / omega,
                    "cgs_f": abs(_vector(ac["source"], f"i(vg{k})")[0].imag) / omega,
                    "cdd_f": abs(_vector(ac["drain"], f"i(vm{k})")[0].imag) / omega}
        # the drain junction, gate edge included, is left to the junction
        # table, which reads it at the device's own reverse bias
        model = {"cgg_f": at_op["cgg"], "cgd_f": -at_op["cgd"], "cgs_f": -at_op["cgs"],
                 "cdd_f": at_op["cdd"] + abs(at_op["capbd"])}
        figure = {name: measured[name] - model[name] for name in measured}
        figure.update(gm=at_op["gm"], id=abs(at_op["id"]), thermal=total - flicker, flicker=flicker)
        figures.append(figure)

    if not keep_raw:
        for name in ("op", "noise", "ac_gate", "ac_drain", "ac_source"):
            (folder / f"{name}.raw").unlink()
    return figures


def build_one(device: str, corner: str, temp_c: float, folder: Path = FOLDER,
              kit: str = "sky130A", grid=None, widths=None, keep_raw: bool = False) -> dict:
    kitobj = kitmod.get(kit)
    dev = kitobj.device(device)
    grid = grid or kitobj.grid
    widths = tuple(widths or kitobj.finger_widths_um)
    lengths = grid.lengths(dev)
    sign = 1 if dev.polarity == "n" else -1
    vgs = grid.vgs_v(dev)
    out = table_path(device, corner, temp_c, folder)
    run = Path(folder) / "run" / out.stem
    started = time.monotonic()

    # DC planes, one per VSB
    ngspice.run(dc_deck(dev, corner, temp_c, grid, lengths, widths, kitobj), run, want=("dc_done",))
    shape = (len(lengths), len(widths), len(grid.vsb_v), len(vgs), len(grid.vds_v))
    dc = {name: np.empty(shape) for name in QUANTITIES}
    for j in range(len(grid.vsb_v)):
        raw = ngspice.read_raw(run / f"dc{j}.raw")
        gate = sign * _vector(raw, "v(g)").reshape(len(vgs), len(grid.vds_v))
        drain = sign * _vector(raw, "v(d)").reshape(len(vgs), len(grid.vds_v))
        if (np.abs(gate[:, 0] - vgs).max() > 1e-6 or np.abs(drain[0, :] - grid.vds_v).max() > 1e-6):
            raise TableError(f"{dev.name}: sweep axes in dc{j}.raw are not the grid's")
        k = 0
        for a in range(len(lengths)):
            for b in range(len(widths)):
                for name, spice in QUANTITIES.items():
                    values = _vector(raw, f"@{_instance(k, dev)}[{spice}]").reshape(len(vgs), len(grid.vds_v))
                    dc[name][a, b, j] = values
                k += 1
        if not keep_raw:
            (run / f"dc{j}.raw").unlink()
    dc["cgs_f"] = -dc["cgs_f"]
    dc["cgd_f"] = -dc["cgd_f"]

    # noise and total capacitances on the sub-grid
    points = _noise_points(dev, grid, lengths, widths, dc)
    count = grid.noise_points
    sub = {name: np.empty((len(lengths), len(widths), len(grid.noise_vds_v), count)) for name in NOISE}
    excess = {}
    per_run = NOISE_DEVICES_PER_RUN // (count * len(grid.noise_vds_v)) * count * len(grid.noise_vds_v)
    for first in range(0, len(points), per_run):
        chunk = points[first:first + per_run]
        figures = _noise_run(dev, corner, temp_c, grid, chunk, kitobj, run / f"noise{first // per_run}", keep_raw)
        for k, ((l, w, vds, v), fig) in enumerate(zip(chunk, figures)):
            a, b = lengths.index(l), widths.index(w)
            c, p = grid.noise_vds_v.index(vds), (first + k) % count
            values = (fig["gm"] / fig["id"], v, fig["gm"], fig["id"], fig["thermal"], fig["flicker"])
            for name, value in zip(NOISE, values):
                sub[name][a, b, c, p] = value
            for name in ("cgg_f", "cgs_f", "cgd_f", "cdd_f"):
                excess.setdefault((a, b, name), []).append(fig[name])

    overlap = {name: np.empty((len(lengths), len(widths))) for name in ("cgg_f", "cgs_f", "cgd_f", "cdd_f")}
    for (a, b, name), values in excess.items():
        overlap[name][a, b] = float(np.median(values))

    # The op capacitances of the models leave out the overlap, so the
    # median excess of the AC figures over them is added at every point.
    # cdd holds no junction: see the junction table.
    for name in overlap:
        dc[name] += overlap[name][:, :, None, None, None]

    meta = dict(version=VERSION, kit=kitobj.name, device=dev.name, model=dev.model,
                polarity=dev.polarity, corner=corner, temp_c=temp_c, noise_hz=grid.noise_hz)
    arrays = {name: dc[name].astype(np.float32) for name in QUANTITIES}
    arrays.update({f"noise_{name}": sub[name] for name in NOISE})
    arrays.update({f"overlap_{name}": overlap[name] for name in overlap})
    Path(folder).mkdir(parents=True, exist_ok=True)
    partial = out.with_suffix(".part.npz")
    np.savez(partial, meta=json.dumps(meta), vgs_v=np.array(vgs), vds_v=np.array(grid.vds_v),
             vsb_v=np.array(grid.vsb_v), l_um=np.array(lengths), finger_w_um=np.array(widths),
             noise_vds_v=np.array(grid.noise_vds_v), **arrays)
    os.replace(partial, out)
    build_junction(device, corner, temp_c, folder, kit, grid, keep_raw)

    return dict(path=out, dc_points=int(np.prod(shape)), noise_points=len(points),
                shape=shape, seconds=time.monotonic() - started)


def build_all(devices, corners, temps, folder: Path = FOLDER, kit: str = "sky130A", jobs: int = 1) -> int:
    kitobj = kitmod.get(kit)
    for device in devices:
        kitobj.device(device)
    for corner in corners:
        if corner not in kitobj.corners:
            raise KitError(f"kit {kitobj.name}: unknown corner {corner!r} (known: {', '.join(kitobj.corners)})")

    work = [(d, c, t, Path(folder), kit) for d in devices for c in corners for t in temps]
    print(f"tables: {len(work)} runs ({len(devices)} devices x {len(corners)} corners x "
          f"{len(temps)} temperatures), {jobs} at a time, one ngspice thread each", flush=True)
    started = time.monotonic()
    failed = 0
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(build_one, *job): job for job in work}
        for future, job in futures.items():
            name = f"{job[0]} {job[1]} {job[2]:g} C"
            try:
                result = future.result()
            except Exception as err:
                failed += 1
                print(f"{name}: FAILED: {type(err).__name__}: {err}", flush=True)
                continue
            nl, nw, nvsb, nvgs, nvds = result["shape"]
            print(f"{name}: {result['dc_points']:,} DC points ({nl} L x {nw} W x {nvsb} VSB x "
                  f"{nvgs} VGS x {nvds} VDS), {result['noise_points']:,} noise points, "
                  f"{result['seconds']:.1f} s", flush=True)
    print(f"tables: {len(work) - failed} of {len(work)} built in {time.monotonic() - started:.0f} s "
          f"wall on {os.cpu_count()} processors", flush=True)
    return 1 if failed else 0


# -----------------------------------------------------------------------------
# Load
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Table:
    meta: dict
    axes: dict
    dc: dict
    noise: dict
    path: Path


def _read_npz(path: str, what: str) -> dict:
    try:
        with np.load(path, allow_pickle=False) as data:
            return {name: data[name] for name in data.files}
    except Exception as err:  # a damaged file can fail in zipfile, numpy or json
        raise TableError(f"{what} {path} can't be read: {type(err).__name__}: {err}") from None


@lru_cache(maxsize=32)
def _load(path: str, stamp: float) -> Table:
    content = _read_npz(path, "table file")

    def need(name):
        if name not in content:
            raise TableError(f"table file {path} has no {name}")
        return content[name]

    try:
        meta = json.loads(str(need("meta")))
    except json.JSONDecodeError:
        raise TableError(f"table file {path}: its meta record is not JSON") from None
    if meta.get("version") != VERSION:
        raise TableError(f"table file {path}: version {meta.get('version')}, expected {VERSION}")
    axes = {name: need(name) for name in ("vgs_v", "vds_v", "vsb_v", "l_um", "finger_w_um", "noise_vds_v")}
    shape = tuple(len(axes[name]) for name in ("l_um", "finger_w_um", "vsb_v", "vgs_v", "vds_v"))
    dc = {name: need(name).astype(float) for name in QUANTITIES}
    noise = {name: need(f"noise_{name}") for name in NOISE}
    for name, values in dc.items():
        if values.shape != shape:
            raise TableError(f"table file {path}: {name} has shape {values.shape}, axes give {shape}")
    for name, values in noise.items():
        if values.shape[:3] != (shape[0], shape[1], len(axes["noise_vds_v"])):
            raise TableError(f"table file {path}: noise_{name} has shape {values.shape}")
    return Table(meta, axes, dc, noise, Path(path))


def load(device: str, corner: str, temp_c: float, folder: Path = FOLDER, kit: str = "sky130A") -> Table:
    path = table_path(device, corner, temp_c, folder)
    if not path.is_file():
        raise TableError(f"{device}: no table for corner {corner} at {temp_c} C ({path} is missing; run make tables)")
    table = _load(str(path), path.stat().st_mtime)
    for key, want in (("kit", kit), ("device", device), ("corner", corner)):
        if table.meta.get(key) != want:
            raise TableError(f"table file {path} holds {key} {table.meta.get(key)!r}, not {want!r}")
    if abs(float(table.meta.get("temp_c", math.nan)) - temp_c) > 1e-9:
        raise TableError(f"table file {path} holds temp_c {table.meta.get('temp_c')}, not {temp_c}")
    return table


# -----------------------------------------------------------------------------
# Look-up
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Point:
    device: str
    gm_id_per_v: float
    vgs_v: float            # signed as the device's
    id_a: float             # magnitude, per finger
    gm_s: float
    gds_s: float
    gmb_s: float
    vth_v: float            # signed as the device's
    vdsat_v: float          # signed as the device's
    cgg_f: float
    cgs_f: float
    cgd_f: float
    cdd_f: float
    ft_hz: float
    sid_thermal_a2_hz: float
    sid_flicker_a2_hz: float

    @property
    def sid_a2_hz(self) -> float:
        return self.sid_thermal_a2_hz + self.sid_flicker_a2_hz


def _bracket(axis: np.ndarray, value: float, device: str, quantity: str, unit: str) -> tuple:
    lo, hi = float(axis[0]), float(axis[-1])
    if not (lo - 1e-9 <= value <= hi + 1e-9):
        raise TableError(f"{device}: {quantity} = {value:g} {unit} is off the table's grid ({lo:g} to {hi:g} {unit})")
    k = int(np.searchsorted(axis, value, side="right")) - 1
    k = min(max(k, 0), len(axis) - 2)
    t = (value - axis[k]) / (axis[k + 1] - axis[k])
    return k, min(max(float(t), 0.0), 1.0)


def _exact(axis: np.ndarray, value: float, device: str, quantity: str) -> int:
    hits = np.flatnonzero(np.abs(axis - value) < 1e-9)
    if len(hits) == 0:
        listed = ", ".join(f"{v:g}" for v in axis)
        raise TableError(f"{device}: {quantity} = {value:g} um is not on the table's grid ({listed} um)")
    return int(hits[0])


def _plane_step(table: Table, a: int, b: int, j: int, c: int, key: str, value: float, device: str) -> tuple:
    """Step k and fraction t along VGS where the plane meets the key."""
    vgs = table.axes["vgs_v"]
    current = table.dc["id_a"][a, b, j, :, c]
    where = f"at vds = {table.axes['vds_v'][c]:g} V, vsb = {table.axes['vsb_v'][j]:g} V"
    if key == "gm_id":
        with np.errstate(divide="ignore", invalid="ignore"):
            ratio = np.where(current > 0, table.dc["gm_s"][a, b, j, :, c] / current, np.nan)
        found = _crossing(ratio, value)
        if found is None:
            top = np.nanmax(ratio) if np.isfinite(ratio).any() else math.nan
            raise TableError(f"{device}: gm/ID = {value:g} /V is outside the table's range "
                             f"({ratio[-1]:.3g} to {top:.3g} /V) {where}")
        return found
    if key == "id":
        for k in range(len(current) - 1):
            lo, hi = current[k], current[k + 1]
            if 0 < lo <= value <= hi and hi > lo:
                return k, float(math.log(value / lo) / math.log(hi / lo))
        raise TableError(f"{device}: ID = {value:g} A per finger is outside the table's range "
                         f"({max(current[0], 0):.3g} to {current[-1]:.3g} A) {where}")
    return _bracket(vgs, value, device, "vgs", "V")


def _on_plane(table: Table, a: int, b: int, j: int, c: int, key: str, value: float, device: str) -> dict:
    vgs = table.axes["vgs_v"]
    k, t = _plane_step(table, a, b, j, c, key, value, device)
    values = {"vgs_v": vgs[k] + t * (vgs[k + 1] - vgs[k])}
    # ID and gds change by decades across a step, so they are interpolated
    # in their logarithm
    for name, series in table.dc.items():
        y0, y1 = series[a, b, j, k, c], series[a, b, j, k + 1, c]
        if name in ("id_a", "gds_s") and y0 > 0 and y1 > 0:
            values[name] = math.exp(math.log(y0) + t * (math.log(y1) - math.log(y0)))
        else:
            values[name] = y0 + t * (y1 - y0)
    if key == "gm_id":
        values["gm_s"] = value * values["id_a"]
    return values


def _noise(table: Table, a: int, b: int, vds: float, gm_id: float, gm: float, device: str) -> tuple:
    """Thermal and flicker drain noise at the point. The sub-grid holds
    VSB = 0, so the density is carried as sid/gm (thermal) and sid/gm2
    (flicker) at the same gm/ID and scaled by the point's own gm."""
    axis = table.axes["noise_vds_v"]
    c, t = _bracket(axis, vds, device, "noise vds", "V")
    result = []
    for name, power in (("sid_thermal_a2_hz", 1), ("sid_flicker_a2_hz", 2)):
        blended = 0.0
        for cc, weight in ((c, 1 - t), (c + 1, t)):
            ratio = table.noise["gm_id_per_v"][a, b, cc]
            density = table.noise[name][a, b, cc] / table.noise["gm_s"][a, b, cc] ** power
            order = np.argsort(ratio)
            if not (ratio.min() <= gm_id <= ratio.max()):
                raise TableError(f"{device}: gm/ID = {gm_id:g} /V is outside the noise sub-grid "
                                 f"({ratio.min():.3g} to {ratio.max():.3g} /V) at vds = {axis[cc]:g} V")
            blended += weight * float(np.interp(gm_id, ratio[order], density[order]))
        result.append(blended * gm ** power)
    return tuple(result)


def lookup(device: str, corner: str, temp: float, L: float, finger_w: float, vds: float, vsb: float,
           gm_id: float | None = None, *, id_a: float | None = None, vgs: float | None = None,
           kit: str = "sky130A", folder: Path = FOLDER, noise: bool = True) -> Point:
    """One finger of a device at gm/ID, or at a drain current per finger
    (id_a), or at a gate voltage (vgs), with the voltages signed as the
    device's own (negative for a pfet). Currents, conductances and
    capacitances come back as magnitudes per finger."""
    try:
        kitobj = kitmod.get(kit)
    except KitError:
        raise TableError(f"{device}: kit = {kit!r} is not a known kit ({', '.join(sorted(kitmod.KITS))})") from None
    if device not in kitobj.devices:
        raise TableError(f"{device}: device = {device!r} is not a device of kit {kit} "
                         f"({', '.join(sorted(kitobj.devices))})")
    dev = kitobj.devices[device]
    if corner not in kitobj.corners:
        raise TableError(f"{device}: corner = {corner!r} is not a corner of kit {kit} ({', '.join(kitobj.corners)})")

    sign = 1 if dev.polarity == "n" else -1
    for quantity, value in (("vds", vds), ("vsb", vsb)):
        if sign * value < -1e-12:
            want = "at least 0" if sign > 0 else "at most 0"
            raise TableError(f"{device}: {quantity} = {value:g} V has the wrong sign for "
                             f"an {dev.polarity}fet (it must be {want})")
    given = [(name, value) for name, value in (("gm_id", gm_id), ("id", id_a), ("vgs", vgs)) if value is not None]
    if len(given) != 1:
        raise TableError(f"{device}: give exactly one of gm_id, id_a and vgs (got {len(given)})")
    key, value = given[0]
    if key == "gm_id" and not value > 0:
        raise TableError(f"{device}: gm/ID = {value!r} /V is not a positive number")
    if key == "id" and not value > 0:
        raise TableError(f"{device}: ID = {value!r} A is not a positive current")
    if key == "vgs":
        if sign * value < -1e-12 and dev.vgs_from_v >= 0:
            raise TableError(f"{device}: vgs = {value:g} V has the wrong sign for an {dev.polarity}fet")
        value = sign * value

    table = load(device, corner, temp, folder, kit)
    if L < float(table.axes["l_um"][0]) - 1e-9:
        raise TableError(f"{device}: L = {L:g} um is below the table's shortest L "
                         f"({table.axes['l_um'][0]:g} um, where the model's bins start)")
    a = _exact(table.axes["l_um"], L, device, "L")
    b = _exact(table.axes["finger_w_um"], finger_w, device, "finger width")
    c, tc = _bracket(table.axes["vds_v"], sign * vds, device, "vds", "V")
    j, tj = _bracket(table.axes["vsb_v"], sign * vsb, device, "vsb", "V")

    blended = {}
    for jj, wj in ((j, 1 - tj), (j + 1, tj)):
        for cc, wc in ((c, 1 - tc), (c + 1, tc)):
            if wj * wc == 0:
                continue
            values = _on_plane(table, a, b, jj, cc, key, value, device)
            for name, item in values.items():
                blended[name] = blended.get(name, 0.0) + wj * wc * item

    ratio = gm_id if key == "gm_id" else blended["gm_s"] / blended["id_a"]
    thermal, flicker = (_noise(table, a, b, sign * vds, ratio, blended["gm_s"], device)
                        if noise else (math.nan, math.nan))
    blended = {name: float(item) for name, item in blended.items()}
    return Point(
        device=device,
        gm_id_per_v=float(ratio),
        vgs_v=sign * blended["vgs_v"],
        id_a=blended["id_a"],
        gm_s=blended["gm_s"],
        gds_s=blended["gds_s"],
        gmb_s=blended["gmb_s"],
        vth_v=sign * blended["vth_v"],
        vdsat_v=sign * blended["vdsat_v"],
        cgg_f=blended["cgg_f"],
        cgs_f=blended["cgs_f"],
        cgd_f=blended["cgd_f"],
        cdd_f=blended["cdd_f"],
        ft_hz=blended["gm_s"] / (2 * math.pi * blended["cgg_f"]),
        sid_thermal_a2_hz=thermal,
        sid_flicker_a2_hz=flicker,
    )


# -----------------------------------------------------------------------------
# Junctions
# -----------------------------------------------------------------------------
@lru_cache(maxsize=64)
def _load_junction(path: str, stamp: float) -> tuple:
    content = _read_npz(path, "junction file")
    for name in ("meta", "reverse_v", "area_f_um2", "perimeter_f_um", "finger_w_um", "gate_edge_f"):
        if name not in content:
            raise TableError(f"junction file {path} has no {name}")
    try:
        meta = json.loads(str(content["meta"]))
    except json.JSONDecodeError:
        raise TableError(f"junction file {path}: its meta record is not JSON") from None
    return (meta, content["reverse_v"], content["area_f_um2"], content["perimeter_f_um"],
            content["finger_w_um"], content["gate_edge_f"])


def junction(device: str, corner: str, temp: float, reverse_v: float, finger_w: float,
             kit: str = "sky130A", folder: Path = FOLDER) -> tuple:
    """Drain or source junction capacitance at a reverse bias to the body:
    (F per um2 of AD, F per um of PD beyond the gate edge, F of the gate
    edge of one finger of that width)."""
    path = junction_path(device, corner, temp, folder)
    if not path.is_file():
        raise TableError(f"{device}: no junction table for corner {corner} at {temp} C "
                         f"({path} is missing; run make tables)")
    meta, axis, area, perimeter, widths, edge = _load_junction(str(path), path.stat().st_mtime)
    for key, want in (("version", VERSION), ("kit", kit), ("device", device), ("corner", corner)):
        if meta.get(key) != want:
            raise TableError(f"junction file {path} holds {key} {meta.get(key)!r}, not {want!r}")
    if abs(float(meta.get("temp_c", math.nan)) - temp) > 1e-9:
        raise TableError(f"junction file {path} holds temp_c {meta.get('temp_c')}, not {temp}")
    b = _exact(widths, finger_w, device, "finger width")
    k, t = _bracket(axis, reverse_v, device, "junction reverse bias", "V")
    return (float(area[k] + t * (area[k + 1] - area[k])),
            float(perimeter[k] + t * (perimeter[k + 1] - perimeter[k])),
            float(edge[b, k] + t * (edge[b, k + 1] - edge[b, k])))
