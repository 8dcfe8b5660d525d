# Refine of ra_cl

## 1. Method

The first pass ("First-pass sizing of ra_cl") solves ra_cl from hand equations and the
gm/ID tables, and lands near the design, not on it. The refine moves a
handful of knobs from there and judges each move by the project's own
benches on the rendered netlist. `liagm refine specs/ra_cl.toml --out
specs/ra_cl.refined.json` (`make refine`) runs it; the knobs, their bounds,
the start, the margin and the count of evaluations are in the `[refine]`
section of specs/ra_cl.toml.

An evaluation sizes the circuit at the knobs' values with the first pass's
equations but none of its updates (`first_pass.run` with no passes),
writes sizing.json, renders the netlist, runs `liagm dc` at the 27 points
(which the step bench's stack margin reads), and then runs the ol, loop,
noise and step benches at the six points below, and ol and loop again with
the servo holding the differential output at -0.4 and +0.4 V for rows
cm_pm_swing and cm_error_swing, 48 runs of one ngspice thread each. Each
binding row is read as its worst value over those runs (idd at 1.2 V
only).

| point | chosen for |
|---|---|
| ff/125 °C/1.08 V | a0, ugf and noise, least in the first pass and on the benches |
| ss/125 °C/1.08 V | settle, cm_pm and cm_error |
| tt/125 °C/1.08 V | settle, the stack's headroom at the step's peak |
| ff/125 °C/1.2 V | idd |
| ss/-40 °C/1.32 V | pm, the fastest loop |
| ss/-40 °C/1.08 V | headroom of the pair and the tail |

The optimiser is scipy's COBYLA, on the knobs scaled to 0 to 1 within their
bounds, with a first step of a quarter of each span. It has no random
draw, so the same spec file and tables give the same sequence of
evaluations. It minimises a merit:

    merit = idd / 1.5 mA + 10 x (sum of shortfalls)

A row's shortfall from its aim is its distance past the limit moved by
10 % of the limit towards the safe side (a0 66 dB, ugf 110 MHz, pm 66°,
cm_pm and cm_pm_swing 49.5°, cm_error and cm_error_swing ±22.5 mV, noise
10.8 nV/√Hz, settle 13.5 ns, idd 1.35 mA), as a fraction of that aim. Its
shortfall from the limit itself is counted again with a weight of 10. A
row that the start meets is held: its shortfall from its limit moved by
1 % counts with a weight of 100, so that the refine does not trade it for
a row it can't reach. The best evaluation is the one of least merit. A point that
the first pass can't size or a bench can't run counts as missing every row
and the optimiser steps away from it.

## 2. The refined point

The point in specs/ra_cl.refined.json was written by `liagm refine
specs/ra_cl.toml --out specs/ra_cl.refined.json --jobs 6` (the command its
first line names) in the working tree of this change, on 8 processors
that a CI run shared. It used 40 evaluations of 40 in 1650 s, and
evaluation 39 had the least merit (58.9, from 70.3 at the start). An
earlier run of the same refine with 8 jobs and another output file wrote
the same 40 evaluations, figure for figure, in 1514 s. The rows the start met, and which the
refine therefore held, were pm, cm_pm, cm_error, noise, idd, cm_pm_swing
and cm_error_swing. The knobs, their bounds, the start and the refined
values are listed below. Besides the knobs, M3 and M5 (group load) went
from L 0.5 to 0.35 um by hand before the refine, which lifted pm at
ss/-40 °C/1.32 V by about 9° at equal crossover ("Design review of
liagm", section 8, row 94).

| knob | bounds | start | refined |
|---|---|---|---|
| variable.pair_ua (uA, each half) | 350 to 520 | 440 | 447.5 |
| variable.stage2_ua (uA, each side) | 150 to 240 | 178 | 183.3 |
| variable.cc_pf (pF) | 0.05 to 0.40 | 0.18 | 0.197 |
| choice.load_share | 0.10 to 0.22 | 0.143 | 0.1495 |
| choice.vsd_m8_v (V) | 0.13 to 0.22 | 0.175 | 0.1726 |
| choice.zero_ohms (Ω) | 7000 to 13000 | 10000 | 10025 |
| choice.zero_pf (pF) | 7 to 13 | 9.6 | 11.53 |
| group.pair.gm_id (1/V) | 9 to 12 | 11.0 | 11.76 |

No knob ended at a bound. The worst figures over the refine's points at
the start and at the refined point are listed below, from the same run
(the `worst` of evaluations 0 and 39 in the file). `liagm refine-check
specs/ra_cl.refined.json build/ra_cl --jobs 8` ran the same benches on the
netlist that `make ra_cl` then built from the file, and every figure agreed
to the last printed digit.

| row | start | refined | worst at (refined) | limit |
|---|---|---|---|---|
| a0 | 58.20 dB | 58.32 dB | ff/125 °C/1.08 V | ≥ 60 dB |
| ugf | 93.24 MHz | 89.84 MHz | ff/125 °C/1.08 V | ≥ 100 MHz |
| pm | 60.24° | 60.44° | ss/-40 °C/1.32 V | ≥ 60° |
| cm_pm | 46.16° | 47.58° | ss/-40 °C/1.32 V | ≥ 45° |
| cm_error | -3.74 mV | -4.32 mV | ss/125 °C/1.08 V | ±25 mV |
| noise | 11.81 nV/√Hz | 11.88 nV/√Hz | ff/125 °C/1.08 V | ≤ 12 nV/√Hz |
| settle | 21.21 ns | 19.64 ns | ff/125 °C/1.08 V | ≤ 15 ns |
| idd | 1.438 mA | 1.471 mA | ff/125 °C/1.2 V | ≤ 1.5 mA |
| cm_pm_swing | 46.39° | 47.82° | ss/-40 °C/1.32 V, +0.4 V | ≥ 45° |
| cm_error_swing | -7.08 mV | -7.66 mV | ss/125 °C/1.08 V, +0.4 V | ±25 mV |

The refine bought 1.6 ns of settling, 1.4° of CM margin and 0.1 dB of gain
with 33 uA of supply current and 3.4 MHz of crossover. The merit fell
slowly after evaluation 15 (59.3) and the last ten evaluations moved the
knobs by less than 0.1 % of their spans, so a longer count would not have
found much more near this point.

## 3. Rows at the 27 points

The refine reads six points; the sign-off reads all of them. The table
below gives each row's worst figure on the schematic of the refined design
from `signoff run signoff/ra_cl.toml --only spec` in the working tree of
this change (8 processors, 405 s), beside the design of commit fc37b15
before the refine (the same command, "Benches of ra_cl", section 3.1 at
that commit).

| row | refined | where | points outside | fc37b15 | points outside | limit |
|---|---|---|---|---|---|---|
| a0 | 58.32 dB | ff/125 °C/1.08 V | 1 of 27 | 57.15 dB | 2 of 27 | ≥ 60 dB |
| ugf | 89.84 MHz | ff/125 °C/1.08 V | 3 of 27 | 88.26 MHz | 3 of 27 | ≥ 100 MHz |
| pm | 60.44° | ss/-40 °C/1.32 V | 0 | 56.63° | 9 of 27 | ≥ 60° |
| cm_pm | 47.58° | ss/-40 °C/1.32 V | 0 | 48.84° | 0 | ≥ 45° |
| cm_error | -4.32 mV | ss/125 °C/1.08 V | 0 | -5.44 mV | 0 | ±25 mV |
| noise | 11.88 nV/√Hz | ff/125 °C/1.08 V | 0 | 13.07 nV/√Hz | 4 of 27 | ≤ 12 nV/√Hz |
| settle | 19.64 ns | ff/125 °C/1.08 V | 7 of 27 | 24.83 ns | 12 of 27 | ≤ 15 ns |
| idd | 1.471 mA | ff/125 °C/1.2 V | 0 | 1.485 mA | 0 | ≤ 1.5 mA |
| a0_mc | 65.44 dB | sample 31 | 0 | 64.95 dB | 0 | ≥ 60 dB |
| cm_error_mc | -14.84 mV | sample 6 | 0 | -14.93 mV | 0 | ±25 mV |
| settle_mc | 19.96 ns | sample 18 | 12 of 40 | 19.12 ns | 2 of 40 | ≤ 15 ns |
| cm_pm_swing | 47.82° | ss/-40 °C/1.32 V, -0.4 V | 0 | 51.33° | 0 | ≥ 45° |
| cm_error_swing | -7.66 mV | ss/125 °C/1.08 V, -0.4 V | 0 | -8.81 mV | 0 | ±25 mV |

Rows pm and noise are now met at every point, and a0, ugf and settle miss
at fewer points. settle_mc got worse. At tt/27 °C/1.2 V the nominal design
settles in 12.11 ns (11.85 ns before), but the samples split into two
groups, 28 between 11.65 and 13.86 ns and 12 between 17.05 and 19.96 ns,
with no order in their CM offsets (cm_error_mc of the slow ones runs from
-13.3 to +14.5 mV). The error's slow tail at that point sits near the
0.4 mV band, so a sample's offsets decide whether it leaves the band again
(section 6). The refine ran no mismatch, so it could not see this. The
CM margins fell by 1.3° at rest and 3.5° at the step's ends and are still
met. The stretch rows moved as follows: swing 0.622 Vpp at least (0.571
before), offset σ 1.20 mV (1.42), psrr 70.24 dB at least (70.89).

## 4. Noise and current against the plan's budget

The plan's hand estimate ("liagm — architecture and design plan", section
2.4) put the pair at 0.8 mA in all, stage 2 at about 0.5 mA and the CM
sense, VICM replica and bias at 0.1 mA, about 1.4 mA, with noise 11.2 to
11.6 nV/√Hz at 125 °C before the tail, cascodes and CM loop were added, and
settling as 3 to 4 ns of slewing plus ln(1000)/(2π f_c) at f_c of 110 to
120 MHz. The table below sets that estimate beside the first pass's
prediction at the refined point (the `liagm size ... --refined` run of
section 2, its "Predicted figures" table) and the benches (section 3's
run), each at its worst point.

| figure | plan (section 2.4) | first pass at the refined point | benches | worst point (benches) |
|---|---|---|---|---|
| noise | 11.2 to 11.6 nV/√Hz (stage 1 alone) | 12.39 nV/√Hz | 11.88 nV/√Hz | ff/125 °C/1.08 V |
| idd | about 1.4 mA | 1.469 mA | 1.471 mA | ff/125 °C/1.2 V |
| settle | about 14 to 15 ns | 16.45 ns | 19.64 ns | ff/125 °C/1.08 V |

The first pass puts noise 4 % above the bench and idd within 0.2 %. Its
settling estimate is linear settling plus class-A slewing and has no CM
tail, so it reads 3.2 ns short at the worst point; at tt/27 °C/1.2 V the
bench's 12.11 ns is close to a linear estimate (section 6).

The supply current at ff/125 °C/1.2 V splits as listed below, from the
.op of `liagm dc build/ra_cl` at that point (build/ra_cl/dc/ff_125_1.2,
run by the `liagm size` of section 2), with the current at tt/27 °C/1.2 V
beside it.

| branch | devices | ff/125 °C/1.2 V (uA) | tt/27 °C/1.2 V (uA) |
|---|---|---|---|
| input pair | M0 | 987.9 | 888.4 |
| output stage | M8P, M8N | 387.2 | 361.5 |
| CM sense | MFP, MFN, MFR, MPA, MPB | 31.4 | 29.6 |
| bias branches | MBP (as MB2), MBD (as MB3), MBQ | 31.9 | 29.6 |
| VICM replica | MRA | 15.3 | 13.9 |
| bleed reference | MB4 | 8.4 | 7.6 |
| start-up | MSW | 1.0 | 0.05 |
| IBIAS, drawn from VDD | | 10.0 | 10.0 |
| total | | 1473.2 | 1340.7 |

The pair takes two thirds, as the plan has it, and stage 2 a quarter,
less than the plan's 0.5 mA. The bias and sense overhead is 88 uA, and
IBIAS 10 uA more, against the plan's 100 uA. The worst point carries 10 % more than tt/27 °C/1.2 V:
the pfet mirrors of VBP give M0 987.9 uA at ff/125 °C against 888.4 uA at
tt/27 °C, because MB2 and MBP run at other drain voltages than the
references they copy (MB2 10.48 uA for IBIAS's 10 uA). Holding the
current over temperature is worth about 130 uA at the worst point, which
is the idd that settling and crossover lack.

## 5. Attempts at the open rows

The plan lists three ways out for noise against power ("liagm — architecture
and design plan", section 14): a resistive bleed beside a small CM device,
a class-AB pull-up, and a longer pair L. Each was run once from the
refined point at the refine's six points, the first and third by `liagm
refine specs/ra_cl.toml --from specs/ra_cl.refined.json --count 1 --jobs 2
--set NAME=VALUE --out build/attempts/NAME.json`, the class-AB pull-up by
`python benches/probes/class_ab.py build/ra_cl/ra_cl.spice
build/attempts/class_ab_output --into output --jobs 2` (and `--into n8`),
in the working tree of this change. The probe adds to the built netlist
an nfet copy of the other side's M5 (5 fingers against M5's 78), a pfet
diode (2 fingers, L 0.5 um) and a pfet mirror of it (4 fingers) that
pushes into the output, or into N8 under M7, and takes M8 down from 286
to 249 fingers so that M5 still sinks its design current at rest. Its
stack margin reads the refined design's dc.json, not its own. The worst
figures are listed below.

| attempt | a0 (dB) | ugf (MHz) | pm (°) | cm_pm (°) | noise (nV/√Hz) | settle (ns) | idd (mA) |
|---|---|---|---|---|---|---|---|
| refined point | 58.32 | 89.84 | 60.44 | 47.58 | 11.88 | 19.64 | 1.471 |
| bleed, choice.deg_m2_v = 0.30 V (0.20) | 58.26 | 89.20 | 60.33 | 48.92 | 11.63 | 23.72 | 1.472 |
| bleed, choice.deg_m2_v = 0.35 V | 58.20 | 88.34 | 60.27 | 47.30 | 11.61 | 23.02 | 1.472 |
| class-AB pull-up into the output | 51.07 | 101.2 | 57.66 | 52.63 | 11.98 | 18.63 | 1.527 |
| class-AB pull-up into N8 | 58.61 | 92.51 | 56.06 | 50.01 | 11.70 | 19.79 | 1.490 |
| pair L 0.5 um (0.35) | 60.17 | 88.96 | 59.09 | 47.48 | 13.56 | 21.90 | 1.464 |

A more resistive bleed does what the plan expected of it for noise, 0.25
to 0.27 nV/√Hz less, and costs 3.4 to 4.1 ns of settling, while cm_error
at the step's ends grows to -8.6 and -11.5 mV; the cause of the slower
step was not isolated. The pull-up into the output shortens settling by
1 ns and raises the crossover above 100 MHz, but its drain conductance
sits on the output with no cascode and a0 falls by 7 dB, and it costs
56 uA, over row idd. Into N8 the mirror has M8's 0.17 V of VSD; on the
refine's first start, where that VSD was 0.19 V, the mirror's current
peaked at 48 uA in a step, in triode. Here it shortens nothing and gives
up 4.4° of pm. A pair at L 0.5 um meets a0 at the refine's points, and
noise rises by 1.7 nV/√Hz instead of falling. At the same density the
longer pair is wider; whether its input capacitance or its flicker noise
costs more was not separated. None of the three reaches settle, and each
gives up a row that the refined point meets.

## 6. Settling

The table below gives the settling and the output CM's excursion for
steps of 0.8, 0.4, 0.2 and 0.1 V at three points, from `python
benches/probes/step_size.py build/ra_cl/ra_cl.spice build/attempts/step_size
--jobs 4` on the refined design. The probe runs the step deck with
`vstep_out` overridden and measures with the post's rules (0.1 % of the
final value, last exit).

| point | step (V) | rise (ns) | fall (ns) | CM dip (mV) | CM peak (mV) |
|---|---|---|---|---|---|
| ss/125 °C/1.08 V | 0.8 | 19.55 | 19.41 | -128.2 | +35.8 |
| ss/125 °C/1.08 V | 0.4 | 10.80 | 10.80 | -40.6 | +10.1 |
| ss/125 °C/1.08 V | 0.1 | 9.33 | 9.33 | -2.7 | +0.6 |
| ff/125 °C/1.08 V | 0.8 | 19.64 | 19.59 | -97.1 | +27.7 |
| ff/125 °C/1.08 V | 0.4 | 9.65 | 9.64 | -26.7 | +7.1 |
| ff/125 °C/1.08 V | 0.1 | 6.19 | 6.19 | -1.7 | +0.4 |
| tt/27 °C/1.2 V | 0.8 | 12.11 | 12.08 | -151.9 | +51.6 |
| tt/27 °C/1.2 V | 0.4 | 8.38 | 8.38 | -49.5 | +14.3 |
| tt/27 °C/1.2 V | 0.1 | 7.51 | 7.51 | -3.2 | +0.8 |

Small steps settle in 6 to 9.5 ns at the hot points, well inside 15 ns, so
the loop's crossover and margin are not what row settle misses on. The
full step slews. The diode load takes the whole steered tail current, so
the falling side's M5 carries several times its current while the rising
side has only M8's, and the output CM dips by 100 to 150 mV. The CM loop,
whose integrator and zero (RZ with CZ, near 1.4 MHz) are slower than the
differential loop, returns it with an overshoot and a tail of tens of
nanoseconds. While it does, the high side's stack at 1.08 V has little
headroom, the differential gain moves with the CM, and the differential
output follows the CM's tail by about a millivolt, against a band of
0.4 mV. At tt/27 °C/1.2 V the same tail sits just inside the
band, which is why mismatch splits row settle_mc into samples near 12 ns
and samples near 18 to 20 ns (section 3).

What would close it is a smaller CM dip or a faster CM return. The first
needs the rising side to pull harder without loading the output
(section 5), the second a CM loop with more margin near its crossover
than the sense followers and the 50 kΩ mean leave ("Design review of
liagm", section 8, rows 96 to 98).

## 7. Refine against the layout's wiring

Sections 2 to 6 describe the refine on the schematic netlist, whose point
(specs/ra_cl.refined.json as committed at 011780d) lost its CM loop once
the layout's wiring was added ("Layout of ra_cl", section 5). The present
point was written by `liagm refine specs/ra_cl.toml --out
specs/ra_cl.refined.json --jobs 6` on 8 processors, with the spec file's
`refine.wiring` naming specs/ra_cl.wiring.spice: every evaluation's
netlist gets the 513 wiring capacitors (11.8 pF in all) that `liagm wiring
build/ra_cl/ra_cl.pex.spice --out specs/ra_cl.wiring.spice` took from the
merged extraction of the first layout, drawn at the point of issue 11.
`liagm refine-check` adds the same file, named in the record. Two knobs
were added, the folding current of the CM amplifier (choice.fold_ua) and
its averaging resistors (choice.avg_kohms), and the zero's bounds were
widened to 3 to 13 kOhm and 7 to 30 pF. The start moved the CM amplifier by
hand from the point of issue 11: folding current 5 to 20 uA, RZ 10.0 to 7.0
kOhm, CZ 11.5 to 13 pF, averaging resistors 50 to 25 kOhm.

The run used 40 evaluations in 1712 s, and evaluation 28 had the least
merit (132.9, from 436.1 at the start). The only row the start met, and so
the only row held, was cm_error. The knobs went as listed below.

| knob | bounds | start | refined |
|---|---|---|---|
| variable.pair_ua (uA) | 350 to 520 | 447.5 | 473.5 |
| variable.stage2_ua (uA) | 150 to 240 | 183.3 | 190.4 |
| variable.cc_pf (pF) | 0.05 to 0.40 | 0.197 | 0.287 |
| choice.load_share | 0.10 to 0.22 | 0.150 | 0.189 |
| choice.vsd_m8_v (V) | 0.13 to 0.22 | 0.173 | 0.167 |
| choice.zero_ohms (kOhm) | 3 to 13 | 7.0 | 8.48 |
| choice.zero_pf (pF) | 7 to 30 | 13.0 | 19.18 |
| group.pair.gm_id (1/V) | 9 to 12 | 11.76 | 11.73 |
| choice.fold_ua (uA) | 8 to 30 | 20.0 | 19.25 |
| choice.avg_kohms (kOhm) | 15 to 60 | 25.0 | 23.16 |

The worst figures at the refine's six points on the netlist with the
wiring are compared below with those of the point of issue 11 on the same
netlist (`liagm refine specs/ra_cl.toml --count 1 --from` that point's
record, a scratch run) and with its figures on the schematic alone.

| row | issue 11, schematic | issue 11, with wiring | refined, with wiring | limit |
|---|---|---|---|---|
| a0 (dB) | 58.32 | 58.32 | 57.20 | ≥ 60 |
| ugf (MHz) | 89.84 | 71.58 | 61.92 | ≥ 100 |
| pm (°) | 60.44 | 56.83 | 64.14 | ≥ 60 |
| cm_pm (°) | 47.58 | 7.42 | 49.74 | ≥ 45 |
| cm_error (mV) | -4.32 | -4.32 | -13.34 | ±25 |
| noise (nV/√Hz) | 11.88 | 13.06 | 13.64 | ≤ 12 |
| settle (ns) | 19.64 | 60 | 22.80 | ≤ 15 |
| idd (mA) | 1.471 | 1.471 | 1.574 | ≤ 1.5 |
| cm_pm_swing (°) | 47.82 | 7.58 | 48.65 | ≥ 45 |
| cm_error_swing (mV) | -7.66 | -7.66 | -24.98 | ±25 |

The refine bought back the CM loop and settling with current and
crossover. A larger Cc and load share gave pm its margin and the folding
current the CM loop's, but the crossover fell to 62 MHz and idd rose past
its row by 74 uA, most of it in the pair. Noise rose with the wiring on
the inputs and X nodes. The CM error at the step's end sits at its limit:
the larger folding current lowers the CM amplifier's gain. No point of the
40 met idd together with cm_pm. The wiring file was taken from the layout
at the earlier point, and the layout at the refined point differs a little
in its rows, so the sign-off figures on the new extraction differ from
those above ("Layout of ra_cl", section 3).

## 8. Limits

The refine reads six points and the rows at rest and at the step's ends.
It runs no mismatch, so rows a0_mc, cm_error_mc and settle_mc are seen
only by the sign-off, and it holds no VICM window: on the refined design
the input CM window at ss/-40 °C/1.08 V is -42.3 to +75.9 mV, narrower
than the replica's 3σ offset of 52.0 mV, so `make vicm-tolerance`
finds no tolerance ("Benches of ra_cl", section 5). Its knobs are
continuous; device lengths, which lie on the tables' grid, were moved by
hand (group load). The pair's density stops at 12 /V, where the pfet
table's noise sub-grid ends at ff/125 °C. The refine of section 7 sees the
wiring of one earlier layout as fixed capacitors, not the layout that its
own point draws.
