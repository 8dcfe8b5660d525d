# =============================================================================
# step_size.py  settling and output CM excursion against step size
# =============================================================================
from __future__ import annotations

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from liagm import ngspice
from liagm.bench import measure, post, run

POINTS = (("ss", 125.0, 1.08), ("ff", 125.0, 1.08), ("tt", 27.0, 1.2))
STEPS  = (0.8, 0.4, 0.2, 0.1)


# The step post reads the stack margin at +-vstep_out/2 from liagm dc's
# record, which holds the specification's step only, so the settling is
# measured here from the waveform with the post's own rules.
def one(job) -> tuple:
    netlist, folder, step, point = job
    corner, temp, vdd = point
    ngspice.run(run.deck("step", netlist, corner, temp, vdd, {"vstep_out": step}), folder, init=run.SPICEINIT)
    raw = ngspice.read_raw(folder / "step.raw")
    time = raw["time"].real
    vod = (raw["v(outp)"] - raw["v(outn)"]).real
    cm = (raw["v(outp)"] + raw["v(outn)"]).real / 2
    (rise_at, _), (fall_at, _) = post.edges(time, raw["v(vd)"].real)[-2:]
    rise = measure.settle_time(time, vod, rise_at, fall_at, step)
    fall = measure.settle_time(time, vod, fall_at, time[-1], -step)
    rest = cm[time < rise_at][-1]
    during = time >= rise_at
    return point, step, rise, fall, cm[during].min() - rest, cm[during].max() - rest


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python benches/probes/step_size.py")
    ap.add_argument("netlist")
    ap.add_argument("out", help="folder for the runs")
    ap.add_argument("--jobs", type=int, default=1)
    args = ap.parse_args(argv)

    netlist = Path(args.netlist).resolve()
    jobs = [(netlist, Path(args.out) / f"{c}_{t:g}_{v:g}_{s:g}", s, (c, t, v)) for (c, t, v) in POINTS for s in STEPS]
    print("point              step V  rise ns  fall ns  CM dip mV  CM peak mV")
    with ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        for (corner, temp, vdd), step, rise, fall, dip, peak in pool.map(one, jobs):
            where = f"{corner}/{temp:g} C/{vdd:g} V"
            print(f"{where:<17}  {step:6.2f}  {rise * 1e9:7.2f}  {fall * 1e9:7.2f}  {dip * 1e3:9.1f}  "
                  f"{peak * 1e3:10.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
