# =============================================================================
# class_ab.py  cross-coupled class-AB pull-up added to ra_cl
# =============================================================================
from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

from liagm.sizing import refine

ROOT   = Path(__file__).resolve().parent.parent.parent
LIMITS = ROOT / "signoff" / "ra_cl.limits.toml"

# -----------------------------------------------------------------------------
# Netlist edit
# -----------------------------------------------------------------------------
# M9 copies M5 of the other side at 1/m5 of its fingers, M10 mirrors it into
# M11, which pushes into the output (or into N8, under M7). M8 gives up the
# current M11 carries at rest, so that M5 still sinks its design current.
PULL_UP = """
* class-AB pull-up
XM9P  NAP  XN   VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2.0 L={l5} nf=1 m={m9} mult={m9}
XM9N  NAN  XP   VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2.0 L={l5} nf=1 m={m9} mult={m9}
XM10P NAP  NAP  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2.0 L=0.5 nf=1 m={m10} mult={m10}
XM10N NAN  NAN  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2.0 L=0.5 nf=1 m={m10} mult={m10}
XM11P {dp} NAP  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2.0 L=0.5 nf=1 m={m11} mult={m11}
XM11N {dn} NAN  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2.0 L=0.5 nf=1 m={m11} mult={m11}
.ends ra_cl"""


def fingers(text: str, name: str) -> tuple[int, str]:
    found = re.search(rf"^X{name} .* L=(\S+) nf=1 m=(\d+) ", text, re.M)
    if not found:
        raise SystemExit(f"class_ab: no device X{name} in the netlist")
    return int(found.group(2)), found.group(1)


def with_pull_up(text: str, m9: int, m10: int, m11: int, into: str) -> tuple[str, dict]:
    m5, l5 = fingers(text, "M5P")
    m8, _ = fingers(text, "M8P")
    share = (m9 / m5) * (m11 / m10)
    kept = round(m8 * (1 - share))
    text = re.sub(r"^(XM8[PN] .* )m=\d+ mult=\d+", lambda m: f"{m.group(1)}m={kept} mult={kept}", text, flags=re.M)
    nodes = {"output": ("OUTP", "OUTN"), "n8": ("N8P", "N8N")}[into]
    text = text.replace(".ends ra_cl", PULL_UP.format(l5=l5, m9=m9, m10=m10, m11=m11, dp=nodes[0], dn=nodes[1]))
    return text, {"m5": m5, "m8": m8, "m8_kept": kept, "share_at_rest": round(share, 4)}


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python benches/probes/class_ab.py")
    ap.add_argument("netlist", help="a rendered ra_cl netlist with its dc.json beside it")
    ap.add_argument("out", help="folder for the changed netlist and its runs")
    ap.add_argument("--m9", type=int, default=5)
    ap.add_argument("--m10", type=int, default=2)
    ap.add_argument("--m11", type=int, default=4)
    ap.add_argument("--into", choices=("output", "n8"), default="output")
    ap.add_argument("--jobs", type=int, default=1)
    args = ap.parse_args(argv)

    source = Path(args.netlist)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    text, sizes = with_pull_up(source.read_text(), args.m9, args.m10, args.m11, args.into)
    (out / "ra_cl.spice").write_text(text)
    dc = source.parent / "dc.json"
    if not dc.is_file():
        raise SystemExit(f"class_ab: {dc} is missing: the step's stack margin reads it")
    (out / "dc.json").write_text(dc.read_text())

    defs = refine.rows(LIMITS)
    figures = refine.measure(out / "ra_cl.spice", out / "runs", runs=refine.runs_of(defs), jobs=args.jobs)
    found = refine.worst(figures, defs)
    for name, value in sizes.items():
        print(f"{name} = {value:g}")
    for name, f in found.items():
        print(f"{name} = {f['value']:.4g}    # at {f['at']}")
    (out / "worst.json").write_text(json.dumps({"sizes": sizes, "worst": found}, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
