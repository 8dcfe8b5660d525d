# =============================================================================
# cli.py  liagm command line
# =============================================================================
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from liagm import cells, kit, ngspice
from liagm.kit import KitError


# -----------------------------------------------------------------------------
# Steps
# -----------------------------------------------------------------------------
def _layout(args) -> int:
    params = cells.sizes(args.cell, args.sizes)
    lib = cells.layout(args.cell, params, kit=args.kit)
    out = Path(args.out or f"build/{args.cell}/{args.cell}.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(out)
    print(f"{args.cell}: wrote {out}")
    return 0


def _render(args) -> int:
    if (Path(args.cell) / "sizing.json").is_file() or "/" in args.cell:
        from liagm.sizing import netlist
        out = netlist.write(Path(args.cell))
        print(f"{args.cell}: wrote {out}")
        return 0
    params = cells.sizes(args.cell, args.sizes)
    text = cells.render(args.cell, params, kit=args.kit)
    out = Path(args.out or f"build/{args.cell}/{args.cell}.spice")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"{args.cell}: wrote {out}")
    return 0


def _check_layout(args) -> int:
    # klayout is imported here so that the other steps run without it
    from liagm.layout import check
    gates = tuple(args.gates.split(","))
    result = check.check_pair(args.gds, args.cell, gates=gates, kit=args.kit)
    print(check.report(result))
    return 0 if result.passed else 1


def _tables(args) -> int:
    from liagm import tables
    temps = [float(t) for t in args.temps.split(",")]
    temps = [int(t) if t.is_integer() else t for t in temps]
    return tables.build_all(args.devices.split(","), args.corners.split(","), temps,
                            folder=Path(args.out), kit=args.kit, jobs=args.jobs)


def _lookup(args) -> int:
    from liagm import tables
    point = tables.lookup(args.device, args.corner, args.temp, args.l, args.w, args.vds, args.vsb,
                          args.gm_id, kit=args.kit, folder=Path(args.tables), noise=not args.no_noise)
    for name, value in vars(point).items():
        if name != "device":
            print(f"{name} = {value:.6g}")
    print(f"sid_a2_hz = {point.sid_a2_hz:.6g}")
    return 0


def _size(args) -> int:
    from liagm.sizing import size, spec
    loaded = spec.load(args.spec)
    out = Path(args.out or f"build/{loaded.name}")
    command = "liagm " + " ".join(args.argv)
    return size.size(loaded, out, Path(args.tables), args.vdd, args.beta, args.cload, command,
                     jobs=args.jobs, known=Path(args.known))


def _opcheck(args) -> int:
    from liagm.sizing import opcheck
    result = opcheck.opcheck(Path(args.folder), Path(args.tables), known=Path(args.known))
    print(result["text"])
    return 0 if result["passed"] else 1


def _dc(args) -> int:
    from liagm.sizing import opcheck
    print(opcheck.dc_points(Path(args.folder), jobs=args.jobs)["text"])
    return 0


def _vicm(args) -> int:
    from liagm.bench import vicm
    folder = Path(args.folder)
    result = vicm.study(folder, jobs=args.jobs, samples=args.samples)
    text = vicm.report(result, command="liagm " + " ".join(args.argv))
    (folder / "vicm_tolerance.md").write_text(text)
    print(text, end="")
    return 0


def _startup(args) -> int:
    from liagm.bench import startup
    folder = Path(args.folder)
    result = startup.study(folder, jobs=args.jobs)
    text = startup.report(result, command="liagm " + " ".join(args.argv))
    (folder / "startup.md").write_text(text)
    print(text, end="")
    return 0 if result["passed"] else 1


def _cmswing(args) -> int:
    from liagm.bench import cmswing
    folder = Path(args.folder)
    command = " ".join(["liagm cmswing", args.folder, "--csv", args.csv]
                       + (["--png", args.png] if args.png else []) + (["--before", args.before] if args.before else []))
    rows = cmswing.sweep(folder / "ra_cl.spice", folder / "cmswing", jobs=args.jobs)
    cmswing.write_csv(rows, Path(args.csv), command, args.note or "")
    print(f"cmswing: wrote {args.csv}")
    if args.png:
        before = cmswing.read_csv(Path(args.before)) if args.before else None
        cmswing.plot(rows, Path(args.png), before)
        print(f"cmswing: wrote {args.png}")
    return 0


def _capacitance(text: str) -> float:
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    value = text.strip().lower()
    if len(value) > 1 and value.endswith("f") and value[-2] in scale:
        value = value[:-1]
    try:
        if value and value[-1] in scale:
            return float(value[:-1]) * scale[value[-1]]
        return float(value)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a capacitance (for example 1p or 1e-12)") from None


def _sim(args) -> int:
    deck = Path(args.deck).read_text()
    text = ngspice.deck_with_models(deck, args.corner, args.include, kit=args.kit)
    folder = Path(args.folder or f"build/sim/{Path(args.deck).stem}_{args.corner}")
    figures = ngspice.run(text, folder, want=tuple(args.want or ()))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


# -----------------------------------------------------------------------------
# Entry
# -----------------------------------------------------------------------------
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="liagm")
    sub = ap.add_subparsers(dest="cmd", required=True)
    for name, fn, what in (("layout", _layout, "draw a cell's GDS"),
                           ("render", _render, "write a cell's SPICE subcircuit")):
        p = sub.add_parser(name, help=what)
        p.add_argument("cell")
        p.add_argument("--out")
        p.add_argument("--sizes", default=cells.SIZES, help="TOML of cell sizes")
        p.add_argument("--kit", default="sky130A")
        p.set_defaults(fn=fn)

    known = "tests/cases/op_known_misses.toml"
    p = sub.add_parser("size", help="first-pass sizing of a block, then render, DC at the PVT points and opcheck")
    p.add_argument("spec")
    p.add_argument("--vdd", type=float, default=1.2, help="V, the supply of the design point")
    p.add_argument("--beta", type=float, help="feedback factor without Cin, checked against the specification")
    p.add_argument("--cload", type=_capacitance, help="load per output, e.g. 1p")
    p.add_argument("--out", help="build folder (default build/NAME)")
    p.add_argument("--tables", default="build/tables")
    p.add_argument("--known", default=known, help="known .op misses")
    p.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    p.set_defaults(fn=_size)

    p = sub.add_parser("opcheck", help="predicted gm and ID against one ngspice .op at tt")
    p.add_argument("folder")
    p.add_argument("--tables", default="build/tables")
    p.add_argument("--known", default=known, help="known .op misses")
    p.set_defaults(fn=_opcheck)

    p = sub.add_parser("dc", help="the rendered block's .op at every PVT point of its specification")
    p.add_argument("folder")
    p.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    p.set_defaults(fn=_dc)

    p = sub.add_parser("vicm", help="input CM window and tolerance around VICM, ol and step at its ends")
    p.add_argument("folder")
    p.add_argument("--samples", type=int, default=40, help="mismatch samples for the replica's offset")
    p.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    p.set_defaults(fn=_vicm)

    p = sub.add_parser("startup", help="power-up from 0 V and CM kick at five PVT points")
    p.add_argument("folder")
    p.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    p.set_defaults(fn=_startup)

    p = sub.add_parser("cmswing", help="CM loop and output CM error against the held differential output")
    p.add_argument("folder")
    p.add_argument("--csv", required=True, help="the table it writes")
    p.add_argument("--png", help="the plot it writes")
    p.add_argument("--before", help="an earlier table, dashed in the plot")
    p.add_argument("--note", help="a line for the table's head, such as the commit of the netlist")
    p.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    p.set_defaults(fn=_cmswing)

    p = sub.add_parser("check-layout", help="guard ring and centroid of an input pair")
    p.add_argument("gds")
    p.add_argument("cell")
    p.add_argument("--gates", default="INP,INN", help="gate nets of the two halves")
    p.add_argument("--kit", default="sky130A")
    p.set_defaults(fn=_check_layout)

    p = sub.add_parser("tables", help="build gm/ID tables, one ngspice run per device, corner and temperature")
    p.add_argument("--kit", default="sky130A")
    p.add_argument("--devices", default="nfet_01v8_lvt,pfet_01v8_lvt,nfet_03v3_nvt")
    p.add_argument("--corners", default="tt,ss,ff")
    temps = ",".join(f"{t:g}" for t in kit.get().grid.temps_c)
    p.add_argument("--temps", default=temps, help="in C; write --temps=-40,27 when the list starts with a minus")
    p.add_argument("--out", default="build/tables")
    p.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    p.set_defaults(fn=_tables)

    p = sub.add_parser("lookup", help="one finger of a device at gm/ID from the tables")
    p.add_argument("device")
    p.add_argument("--corner", default="tt")
    p.add_argument("--temp", type=float, default=27)
    p.add_argument("--l", type=float, required=True, help="um")
    p.add_argument("--w", type=float, required=True, help="finger width, um")
    p.add_argument("--vds", type=float, required=True, help="V, negative for a pfet")
    p.add_argument("--vsb", type=float, default=0.0, help="V, negative for a pfet")
    p.add_argument("--gm-id", type=float, required=True, help="1/V")
    p.add_argument("--no-noise", action="store_true")
    p.add_argument("--tables", default="build/tables")
    p.add_argument("--kit", default="sky130A")
    p.set_defaults(fn=_lookup)

    p = sub.add_parser("sim", help="run one ngspice deck at a corner")
    p.add_argument("deck")
    p.add_argument("--corner", default="tt")
    p.add_argument("--include", action="append", default=[], help="netlist to include")
    p.add_argument("--want", action="append", help="figure the deck must print")
    p.add_argument("--folder", help="run folder (default build/sim/DECK_CORNER)")
    p.add_argument("--kit", default="sky130A")
    p.set_defaults(fn=_sim)

    args = ap.parse_args(argv)
    args.argv = list(sys.argv[1:] if argv is None else argv)
    try:
        return args.fn(args)
    except (KitError, KeyError, ValueError, OSError, RuntimeError) as e:
        print(f"liagm {args.cmd}: error: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
