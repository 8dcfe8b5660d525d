"""liagm command line: one sub-command a step of the flow."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from liagm import cells
from liagm.kit import KitError


def _layout(args) -> None:
    params = cells.sizes(args.cell, args.sizes)
    lib = cells.layout(args.cell, params, kit=args.kit)
    out = Path(args.out or f"build/{args.cell}/{args.cell}.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(out)
    print(f"{args.cell}: wrote {out}")


def _render(args) -> None:
    params = cells.sizes(args.cell, args.sizes)
    text = cells.render(args.cell, params, kit=args.kit)
    out = Path(args.out or f"build/{args.cell}/{args.cell}.spice")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"{args.cell}: wrote {out}")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="liagm", description=__doc__)
    sub = ap.add_subparsers(dest="cmd", required=True)
    for name, fn, what in (("layout", _layout, "draw a cell's GDS"),
                           ("render", _render, "write a cell's SPICE subcircuit")):
        p = sub.add_parser(name, help=what)
        p.add_argument("cell")
        p.add_argument("--out")
        p.add_argument("--sizes", default=cells.SIZES, help="TOML of cell sizes")
        p.add_argument("--kit", default="sky130A")
        p.set_defaults(fn=fn)
    args = ap.parse_args(argv)
    try:
        args.fn(args)
    except (KitError, KeyError, ValueError, OSError) as e:
        print(f"liagm {args.cmd}: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
