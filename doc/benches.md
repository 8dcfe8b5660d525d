# Benches of ra_cl

## 1. Benches

Every binding row of ra_cl is measured by one of five plain ngspice decks in
benches/. Each deck holds the closed-loop gain-2 network of the
specification and includes benches/operating_point.inc, which holds what
every bench shares. The same decks serve `signoff run`, `signoff sim` and
the project's own runner (liagm/bench/run.py), which the tests and
`make vicm-tolerance` use.

The network of each deck is listed below. The corner's params (`cload`,
`csamp`, `cfb`, `vstep_out`) and `vdd` come from the specification and are
never restated in a deck.

| element | connection | value |
|---|---|---|
| Vdiff | differential input source VD | per bench |
| Esp, Esn | SRCP, SRCN at CMREF ± VD/2 | ideal |
| Csp, Csn | SRCP to INP, SRCN to INN | csamp |
| Cfp, Cfn | OUTP to INN, OUTN to INP | cfb |
| Clp, Cln | OUTP and OUTN to ground | cload |
| Xdut | ra_cl, SNSP and SNSN joined to OUTP and OUTN outside the block | sized netlist |

V(OUTP,OUTN) follows +csamp/cfb times V(VD). The shared include holds the
supply, the bias reference and the DC network, listed below.

| element | purpose | value |
|---|---|---|
| Vdd | supply | vdd |
| Ibias | bias reference, drawn from VDD so that row idd counts it | 10 uA, equal to sizing.json's ibias_a (tested) |
| Vocm | output CM reference | vdd/2 |
| Ecm, Vdvicm | input CM reference CMREF = V(VICM) + dvicm, VICM unloaded | dvicm = 0 unless set |
| Gfbp, Gfbn | INP and INN to their references | 10 pS each (100 GΩ), noiseless |
| Eerr, Gserv, Cserv, Rserv | differential servo: integrator on V(OUTP,OUTN) - vtarget | 1 S into 1 MF, 100 kΩ leak |
| Bfbp, Bfbn | servo correction, ± 0.1 V per side at most (tanh) | |

No inductor ties the outputs to the inputs, so the input CM sits at VICM
and only the differential DC loop is closed by the servo. The servo's own
loop through the OTA is about 4e-6 at 10 Hz, the lowest measurement, and the
input nodes' corner lies near 0.9 Hz. The conductances still turn the
differential loop gain's phase at 10 Hz by +4.5° (with a 10 F integrator the
servo's loop was 0.34 there and added 2.4°); no figure moved with that
change. With 1 pS (1 TΩ) the first .op at
tt/27 °C/1.2 V fell back on a transient .op and ended with the outputs near
VDD; with 10 pS Newton's method converged directly.

The decks and what each prints are listed below. Every deck also prints
vicm_v, vin_cm_v and vout_cm_v, the operating point it relies on.

| deck | analysis | prints |
|---|---|---|
| ol.sp | .op; AC sweep 10 Hz to 10 GHz, 50 points a decade, from VD, then from VDD, then from a current into VICM | a0_db (at 10 Hz), idd_ma, vocm_err_mv, vos_mv, psrr_db (at 1 kHz), zvicm_kohm (at 100 kHz) |
| loop.sp | four AC sweeps, 10 Hz to 10 GHz, 50 points a decade | ugf_mhz, pm_deg, cm_ugf_mhz, cm_pm_deg |
| noise.sp | .noise of V(OUTP,OUTN) referred to Vdiff, 10 points a decade | vn_nv at 1 MHz, gain |
| step.sp | transient to 181 ns, 20 ps largest step, reltol 1e-4 | tsettle_ns, tsettle_rise_ns, tsettle_fall_ns, window_ns, vin_cm_swing_mv, stack_margin_mv |
| swing.sp | DC sweep of vtarget from -1.4 to +1.4 V in 10 mV steps | vpp_diff |
| powerup.sp | transient from 0 V, VDD and IBIAS ramped in tramp (1 us or 10 ns), 20 us | cm_err_end_mv, vicm_err_end_mv, cm_late_pp_mv, stuck (section 2.5) |
| kick.sp | transient at the operating point, 50 uA into each output for 2 ns, 1 us | cm_peak_mv, cm_decay_ns, cm_late_pp_mv (section 2.5) |

The loop, step and swing decks write binary waveform files into their run
folder, and `python -m liagm.bench.post KIND` prints their figures
(signoff/ra_cl.toml names it as each bench's `post`). powerup.sp and
kick.sp are run by `liagm startup build/ra_cl` (`make startup`, part of
`make test`) at five points, tt/27 °C/1.2 V, ss/-40 °C/1.08 V,
ss/-40 °C/1.32 V, ff/125 °C/1.08 V and ff/125 °C/1.32 V. The command
writes build/ra_cl/startup.md and exits non-zero when a run fails to hold
or gives no figures, so `make test` stops there.

## 2. Measurement rules

### 2.1 Loop gain

loop.sp breaks nothing. A series voltage probe Vz (plus on the load side)
and a shunt current probe Iz into the load side sit on each output, between
the output pin and all it drives: cload, cfb and the sense pin. Four AC runs
inject in turn a differential voltage, a differential current, a CM voltage
and a CM current. For each mode, with half differences for the differential
mode and means for the CM mode,

    Tv = -v(pin) / v(load side)
    Ti = -i_r / (1 + i_r),   i_r = -i(Vz), the current the driver gives
    T  = (Tv Ti - 1) / (Tv + Ti + 2)

which is the true loop gain of the break (Middlebrook's double injection,
in the form of "Striving for Small-Signal Stability", IEEE Circuits and
Devices Magazine, 2001). The CM loop stays closed in the
differential runs and the differential loop in the CM runs.

The phase is unwrapped from the lowest frequency and started between -270°
and +90°, so that a loop with positive feedback at 10 Hz starts near -180°
and can only read a small or negative margin. The crossover is the first
downward crossing of |T| = 1, interpolated on log frequency, and the margin
is 180° plus the phase at the worst of the downward crossings, so a loop
that rises above 1 again at a resonance is judged there too. A loop that
never reaches 1 prints ugf_mhz = 0 and a margin of 0. A loop still above 1
at 10 GHz prints 10000 MHz and the margin there. A run is voided only when
ngspice fails or a waveform file is missing or garbled.

### 2.2 Settling

The source moves the output to -vstep_out/2 at 1 to 6 ns, steps it to
+vstep_out/2 at 61 ns and back at 121 ns, each edge 10 ps long. Each edge
has a 60 ns window, four times row settle's 15 ns. The final value is the
mean of the last 5 ns of the window, and the settling time runs from the
step instant to the last exit from a band around it. The band is 0.1 % of
the final value, as row settle words it: 0.4 mV for the ±0.4 V ends of the
0.8 V step, half the 0.8 mV that 0.1 % of the step would give. An output
that moves less than half the step, is still outside the band at the
window's end, or still drifts (the means of the last two 5 ns spans differ by
more than a tenth of the band) prints the whole window (60 ns). tsettle_ns
is the worse edge. The edges are found from the source's own waveform.

stack_margin_mv is the least VDS - Vdsat of M5 to M8 of both sides while
the output sits at either end of the step, from the rising edge to the
run's end. The deck writes the supply and the stacks' inner nodes (N5P,
N5N, N8P, N8N) beside the outputs, and each device's Vdsat comes from the
.op that `liagm dc` ran at the same point with the output held at that
end (build/ra_cl/dc.json, `--dc`). The post therefore needs dc.json of the
netlist it measures, and it fails when the file, the point or the end is
missing. The figure is printed beside the row's, not held to a limit.

### 2.3 Swing

The servo holds V(OUTP,OUTN) at vtarget while vtarget is swept. The
incremental gain is the step in V(OUTP,OUTN) over the step in V(INP,INN),
and vpp_diff is the output range around its peak over which it stays
within 6 dB of the peak, each end interpolated. Steps where the output moves
less than 1e-3 of its largest step, or the input less than 1e-6 of its own
largest step, count as zero gain: they are the clamped servo at the ends of
the sweep and its rounding.

### 2.4 Open-loop figures

a0_db is |V(OUTP,OUTN)/V(INP,INN)| at 10 Hz at the OTA's own pins, which
the feedback network does not enter. psrr_db is that gain at 1 kHz over the
OTA's own supply gain at 1 kHz, V(OUTP,OUTN) - A·V(INP,INN) per volt on VDD.
vos_mv is V(INP,INN) at the .op, where the servo holds V(OUTP,OUTN) at
zero. zvicm_kohm is |V(VICM)| at 100 kHz for a 1 A AC current into the
VICM pin (Ivicm, zero at DC), with every other AC source off. vocm_err_mv is the output CM less V(VOCM), and idd_ma the current
drawn from Vdd. Without mismatch the two halves are equal, so vos_mv is 0
and psrr_db near 260 dB; rows offset and psrr are read under mismatch.

### 2.5 Power-up and kick

powerup.sp starts from an all-zero state. VDD rises from 0 V in tramp,
IBIAS rises with it and VOCM follows VDD/2. The parent keeps its reset
switches closed while the supply comes up, so a CM-only conductance of
1 mS holds the mean of INP and INN at VICM and leaves their difference free.
It opens at 15 us, and the summing nodes float for the last 5 us of the
20 us run. The figures are read after the release. The output CM and VICM
are averaged over the last 100 ns and compared with the ol bench at the same
point, and cm_late_pp_mv is the output CM's peak-to-peak over the last
2 us. A run holds when both errors are within 25 mV, the late peak-to-peak
is at most 1 mV and no watched node (VBP, VBPC, VBNC, XP, XN, TAIL, G2, G4,
SU, VICM, OUTP, OUTN) ends within 50 mV of a rail that its .op value is
not that close to.

kick.sp drives 50 uA into each output for 2 ns. The final CM is the mean
of the last 5 % of the window after the pulse, cm_decay_ns runs from the
pulse's end until the CM stays within 10 % of its peak deviation from that
final value, and cm_late_pp_mv is the peak-to-peak over the last quarter of
the window. A run holds when the decay is at most 100 ns and the late
peak-to-peak at most 1 mV, so a sustained oscillation fails. The rules are
product code (liagm/bench/startup.py) with their own tests
(tests/test_startup.py).

## 3. Figures of the present design

### 3.1 Rows at the 27 points

The table below gives each row's worst figure on the schematic, where it
falls and its margin to the limit. It comes from `signoff run
signoff/ra_cl.toml --only spec`, run on eight processors in the working
tree of issue 24's change, on the netlist that `make ra_cl` renders
(first-pass sizing, junctions drawn): 27 points per binding row (9 for
idd, at 1.2 V), the same 27 points with the differential output held at
-0.4 and +0.4 V for the swing rows (54 values), and 40 mismatch samples at
tt/27 °C/1.2 V for the mismatch rows. The figures are those of
build/signoff/ra_cl/spec/values.csv; the spec check took 424 s. The
`.ci/run` of a clean clone of commit bb1c00a (empty HOME, two cores, 2315 s)
wrote the same values.csv line for line and ended on `SIGNOFF OPEN ra_cl
(not signed off): 4 passed; open: spec; not applicable: lock, lef, rebuilt,
goals` (that clone had no lock beside it to compare). The last
column gives the design of commit 71d0503, before the change, from the
same command with the same lock (the issue's own figures for the three
new rows).

| row | figure | worst | where | limit | margin | range over the points | at 71d0503 |
|---|---|---|---|---|---|---|---|
| a0 | ol.a0_db | 57.15 dB | ff/125 °C/1.08 V | ≥ 60 | -2.85 dB | 57.15 to 70.28 | 56.90, 1 point under |
| ugf | loop.ugf_mhz | 88.26 MHz | ff/125 °C/1.08 V | ≥ 100 | -11.74 MHz | 88.26 to 156.70 | 85.87, 3 under |
| pm | loop.pm_deg | 56.63° | ss/-40 °C/1.32 V | ≥ 60 | -3.37° | 56.63 to 68.33 | 57.98, 5 under |
| cm_pm | loop.cm_pm_deg | 48.84° | ss/125 °C/1.08 V | ≥ 45 | 3.84° | 48.84 to 56.11 | 48.49 |
| cm_error | ol.vocm_err_mv | -5.44 mV | ss/125 °C/1.08 V | ±25 | 19.56 mV | -5.44 to -0.95 | +19.35 |
| noise | noise.vn_nv | 13.07 nV/√Hz | ff/125 °C/1.08 V | ≤ 12 | -1.07 nV/√Hz | 7.01 to 13.07 | 12.95, 3 over |
| settle | step.tsettle_ns | 24.83 ns | ss/125 °C/1.08 V | ≤ 15 | -9.83 ns | 9.25 to 24.83 | 60 (window), 13 over |
| idd | ol.idd_ma | 1.485 mA | ff/125 °C/1.2 V | ≤ 1.5 | 0.015 mA | 1.223 to 1.485 | 1.472 |
| a0_mc | ol.a0_db | 64.95 dB | sample 31 | ≥ 60 | 4.95 dB | 64.95 to 66.33 | 65.25 |
| cm_error_mc | ol.vocm_err_mv | -14.93 mV | sample 6 | ±25 | 10.07 mV | -14.93 to +14.58 | -18.65 |
| settle_mc | step.tsettle_ns | 19.12 ns | sample 2 | ≤ 15 | -4.12 ns | 10.44 to 19.12 | 33 of 40 over |
| cm_pm_swing | loop.cm_pm_deg | 51.33° | ss/-40 °C/1.32 V, -0.4 V | ≥ 45 | 6.33° | 51.33 to 66.41 | -40.8, 44 of 54 under |
| cm_error_swing | ol.vocm_err_mv | -8.81 mV | ss/125 °C/1.08 V, -0.4 V | ±25 | 16.19 mV | -8.81 to -5.06 | -103 to +106, 46 of 54 out |
| swing (stretch) | swing.vpp_diff | 0.571 Vpp | ss/125 °C/1.08 V | ≥ 1.0 | -0.429 Vpp | 0.571 to 1.225 | 0.377 |
| offset (stretch) | ol.vos_mv | σ 1.42 mV | 40 samples | ≤ 1 | -0.42 mV | | σ 1.49 |
| psrr (stretch) | ol.psrr_db | 70.89 dB | sample 40 | ≥ 60 | 10.89 dB | 70.89 to 113.29 | 68.90 |

Rows a0, ugf, pm and noise still miss on the schematic, near where the
first pass put them ("First-pass sizing of ra_cl", section 4). a0 misses
at ff/125 °C/1.08 V and 1.2 V (59.89 dB), ugf at ff/125 °C/1.08 V and
1.2 V (95.38 MHz) and tt/125 °C/1.08 V (98.45 MHz), pm at nine points
between 56.63 and 59.71° (tt/-40 °C/1.2 and 1.32 V, ss/-40 °C at all
three supplies, ss/27 °C/1.2 and 1.32 V, ss/125 °C/1.2 and 1.32 V), and
noise at ff/125 °C at all three supplies and at tt/125 °C/1.08 V
(12.02 nV/√Hz). The pm count rose from 5 to 9 and noise from 3 to 4
points with the change ("Design review of liagm", section 7, rows 73 and
78). These misses are left to the refine (issue 11).

Row settle misses at 12 of the 27 points, listed below, and no point
prints the whole window. The other 15 points settle within 9.25 to
14.63 ns, and tt/27 °C/1.2 V takes 11.85 ns (14.41 ns before).

| point | tsettle_ns |
|---|---|
| tt/27 °C/1.08 V | 15.81 |
| tt/125 °C/1.08 V | 23.78 |
| tt/125 °C/1.2 V | 18.29 |
| tt/125 °C/1.32 V | 15.70 |
| ss/27 °C/1.08 V | 16.56 |
| ss/125 °C/1.08 V | 24.83 |
| ss/125 °C/1.2 V | 18.00 |
| ss/125 °C/1.32 V | 15.81 |
| ff/27 °C/1.08 V | 15.82 |
| ff/125 °C/1.08 V | 23.89 |
| ff/125 °C/1.2 V | 18.82 |
| ff/125 °C/1.32 V | 15.56 |

They are the nine points at 125 °C and the three at 27 °C/1.08 V. The
0.8 V differential step slews the class-A output stage, which dips the
output CM by about 120 mV, and the CM loop's recovery reaches the
differential output where the output stacks have the least headroom. The
step post's stack_margin_mv (section 2.2), the least VDS - Vdsat of M5 to
M8 at the step's peaks, is listed below for the 27 points beside the
settling time; it was printed by `python -m liagm.bench.post step` run
again on the step folders of the same `signoff run` (build/signoff/ra_cl/
spec/step).

| point | tsettle_ns | stack_margin_mv |
|---|---|---|
| tt/-40 °C/1.08 V | 13.58 | +10.9 |
| tt/-40 °C/1.2 V | 9.90 | +37.7 |
| tt/-40 °C/1.32 V | 10.82 | +67.6 |
| tt/27 °C/1.08 V | 15.81 | -0.6 |
| tt/27 °C/1.2 V | 11.85 | +25.0 |
| tt/27 °C/1.32 V | 10.06 | +57.6 |
| tt/125 °C/1.08 V | 23.78 | -17.7 |
| tt/125 °C/1.2 V | 18.29 | +6.8 |
| tt/125 °C/1.32 V | 15.70 | +36.9 |
| ss/-40 °C/1.08 V | 14.63 | -4.6 |
| ss/-40 °C/1.2 V | 11.59 | +17.1 |
| ss/-40 °C/1.32 V | 11.31 | +45.4 |
| ss/27 °C/1.08 V | 16.56 | -19.7 |
| ss/27 °C/1.2 V | 11.10 | +1.0 |
| ss/27 °C/1.32 V | 11.53 | +28.1 |
| ss/125 °C/1.08 V | 24.83 | -39.5 |
| ss/125 °C/1.2 V | 18.00 | -20.8 |
| ss/125 °C/1.32 V | 15.81 | +3.5 |
| ff/-40 °C/1.08 V | 13.08 | +39.0 |
| ff/-40 °C/1.2 V | 10.06 | +57.1 |
| ff/-40 °C/1.32 V | 9.25 | +62.2 |
| ff/27 °C/1.08 V | 15.82 | +34.8 |
| ff/27 °C/1.2 V | 12.54 | +46.7 |
| ff/27 °C/1.32 V | 10.44 | +51.3 |
| ff/125 °C/1.08 V | 23.89 | +23.5 |
| ff/125 °C/1.2 V | 18.82 | +33.0 |
| ff/125 °C/1.32 V | 15.56 | +37.6 |

At five of the points that miss (tt/27 and 125 °C/1.08 V, ss/27 and
125 °C/1.08 V, ss/125 °C/1.2 V) a device of the output stack is out of
saturation at the step's peak (-39.5 to -0.6 mV) while the loop settles,
and at tt/125 °C/1.2 and 1.32 V and ss/125 °C/1.32 V it keeps 3.5 to
36.9 mV. At ff/125 °C the margin stays at 23.5 to 37.6 mV and settle
still misses: there the differential crossover is
lowest (88.3 and 95.4 MHz at 1.08 and 1.2 V), so headroom is not the only
cause. ss/-40 °C/1.08 V reads -4.6 mV and settles in 14.63 ns. Under
mismatch at
tt/27 °C/1.2 V 2 of 40 samples miss (sample 2 at 19.12 ns, sample 32 at
18.61 ns); the mean is 13.02 ns with σ 1.68 ns. A class-AB output stage or
more headroom is open under issue 11.

Row cm_pm is met at every point, with the summing nodes floating so that
the second CM path is counted, and the CM loop crosses at 16.4 to
19.9 MHz at the three points of section 4, below the differential
crossover. With the output held at ±0.4 V (rows cm_pm_swing and
cm_error_swing) the CM loop keeps at least 51.33° and the output CM lies
within -8.8 to -5.1 mV at all 54 values. CM loop gain at 10 Hz, crossover
and margin against the held output, before and after, are plotted in
"First-pass sizing of ra_cl", section 4.2 (doc/figures/cm_swing.png).

### 3.2 Power-up and kick

The start-up study `liagm startup build/ra_cl --jobs 8` (`make startup`),
run in the same working tree, wrote build/ra_cl/startup.md. All 15 runs
hold by the rules of section 2.5. Both ramps (tramp of 1 us and 10 ns)
gave the same power-up figures at every point, and they are listed below.

| point | cm_err_end_mv | vicm_err_end_mv | cm_late_pp_mv | stuck |
|---|---|---|---|---|
| tt/27 °C/1.2 V | +0.00 | +0.00 | 0.000 | 0 |
| ss/-40 °C/1.08 V | +0.00 | +0.00 | 0.000 | 0 |
| ss/-40 °C/1.32 V | +0.00 | +0.00 | 0.000 | 0 |
| ff/125 °C/1.08 V | +0.00 | +0.00 | 0.000 | 0 |
| ff/125 °C/1.32 V | +0.00 | +0.00 | 0.000 | 0 |

The kick runs are listed below.

| point | cm_peak_mv | cm_decay_ns | cm_late_pp_mv |
|---|---|---|---|
| tt/27 °C/1.2 V | 59.6 | 29.8 | 0.000 |
| ss/-40 °C/1.08 V | 61.7 | 39.5 | 0.000 |
| ss/-40 °C/1.32 V | 60.7 | 19.8 | 0.000 |
| ff/125 °C/1.08 V | 56.8 | 52.7 | 0.000 |
| ff/125 °C/1.32 V | 58.3 | 39.8 | 0.000 |

The CM decays more slowly after a kick than with the earlier sense (12.5
to 19.1 ns before). The CM loop now crosses lower (16.4 to 19.9 MHz at
the three points of section 4, against 16.9 to 36.1 MHz over the 27 points
before), which accounts for part of it; the rest was not isolated. Every
run stays within the rule's 100 ns.

The test test_ra_cl_powers_up_at_ss_cold_with_the_summing_nodes_held_weakly_throughout
of tests/test_startup.py runs the powerup bench at ss/-40 °C/1.08 V with a
10 ns ramp and the summing-node CM held through only 10 uS for the whole
run, where an earlier sizing relaxed. In the pytest run of the same working
tree it held, with the output CM within 0.01 mV of the ol bench's and no
stuck node (recomputed with the test's arithmetic from
build/startup_check/held_10us).

## 4. Second simulations and hand figures

Each kind of figure was compared with a second simulation or a hand figure
by the tests of tests/test_bench.py, run by `make test`, at
tt/27 °C/1.2 V and, for the first pass's loops, also at ff/125 °C/1.32 V,
ss/-40 °C/1.32 V and ff/125 °C/1.08 V. The table below gives both values
and the tolerance of each test. The values were recomputed with the tests'
own arithmetic from the run folders that the pytest run (`.venv/bin/python
-m pytest -q -rxX`, 401 passed and 4 expected failures) left in
build/bench_check, in the working tree of section 3.1 (one ngspice thread
a run, signoff's .spiceinit); the a0 hand figure from one more .op of the
same deck.

| figure | bench | second value | how | tolerance | test |
|---|---|---|---|---|---|
| ugf_mhz | 126.00 | 123.18 | β·A(f) from the ol sweep, β = cfb/(cfb + csamp + cgg1) = 0.2511 | 10 % | test_ugf_and_pm_agree_with_beta_times_the_open_loop_gain |
| pm_deg | 61.09 | 58.37 | the same β·A(f) | 5° | the same |
| vn_nv | 9.22 | 9.26 | first-pass formula with the tables' noise densities | 20 % | test_noise_agrees_with_the_hand_formula |
| a0_db | 65.55 | 65.81 | A1·A2 from gm, gds and gmbs at one .op, M2 and M4 degenerated | 1.5 dB | test_a0_agrees_with_gm_and_gds_at_the_operating_point |
| zvicm_kohm | 51.48 | 54.31 | M1R's 1/gm plus RX and M3R's 1/gm shunted by MRA's, all shunted by MRS's output resistance, from sizing.json | 15 % | test_vicm_impedance_agrees_with_the_replica_by_hand |
| vocm_err_mv | -1.52 | -1.52 | `liagm dc` .op, unity-follower DC loop | 0.5 mV | test_vocm_err_agrees_with_the_dc_table |
| vpp_diff | 0.871 | 6.03 dB drop at both ends | ol a0 with the servo at ±vpp/2 | 6 ± 1 dB | test_swing_ends_agree_with_the_ac_gain_there |
| tsettle_ns | 11.85 | 12.40 | M8 slew (3.10 ns) plus a two-pole closed loop from ugf and pm into the band (9.30 ns) | 35 % | test_settle_agrees_with_the_estimate_from_ugf_pm_and_slew |
| cm_ugf_mhz, summing-node CM held | 20.43 | 20.45 | loop bench with the summing-node CM held (tests/cases/loop_held.sp) against the CM loop broken at the sense pins with the same hold (tests/cases/cm_break.sp) | 10 % | test_cm_loop_agrees_with_a_break_at_the_sense_pins |
| cm_pm_deg, summing-node CM held | 64.04 | 66.79 | the same two runs | 10° | the same |
| cm_pm_deg, floating against held | 52.95 | 64.04 | loop bench against loop_held.sp, held at least 3° higher, and ugf_mhz equal within 2 % (126.00 against 126.00) | above 3° | test_the_second_cm_path_costs_margin |
| cm_ugf_mhz | 19.93 | 10 to 90 % rise of 6.36 ns measured, 10.32 ns expected | rise of the output CM after a 1 mV step ahead of the sense, against that of a two-pole loop with the bench's cm_ugf_mhz and cm_pm_deg | 30 % | test_cm_ugf_agrees_with_the_rise_of_a_cm_step (listed miss) |
| window edges | -54.9, +89.0 mV | VSD1 - 0.20 V and VSD0 - 0.15 V | from the `liagm dc` .op at ss/-40 °C/1.08 V | 30 % | test_window_edges_agree_with_the_headroom_in_the_dc_table |
| VICM σ | 17.52 mV | 12.0 mV | root sum of squares of VSG(M1R), VGS(M3R) and RX·I(MRA), each device alone under the same 40 seeds | 35 % | test_replica_offset_agrees_with_its_devices_mismatch (listed miss) |

The first pass's crossovers and margins are held to the loop bench by the
tests below, in the same pytest run. The bench values are those of
build/bench_check; the first pass's values are those of
build/ra_cl/sizing.json. The CM figures at the step's end come from the
loop bench with the servo holding the output at +0.4 V (build/bench_check/loop_end).

| figure | bench | first pass | tolerance | test |
|---|---|---|---|---|
| ugf_mhz at tt/27 °C/1.2 V | 126.00 | 128.83 | 5 % | test_first_pass_crossover_holds_against_the_loop_bench_at_tt |
| pm_deg at tt/27 °C/1.2 V | 61.09 | 63.01 | 2° | the same |
| ugf_mhz at ss/-40 °C/1.32 V | 156.70 | 161.23 | 5 % | test_first_pass_crossover_holds_against_the_loop_bench_at_ss_cold |
| pm_deg at ss/-40 °C/1.32 V | 56.63 | 58.56 | 2° | test_first_pass_margin_holds_against_the_loop_bench_at_the_spread_corners |
| pm_deg at ff/125 °C/1.08 V | 68.33 | 70.91 | 2° | the same (listed miss) |
| ugf_mhz at ff/125 °C/1.08 V | 88.26 | 88.15 | 5 % | test_first_pass_crossover_holds_against_the_loop_bench_at_ff_hot |
| cm_ugf_mhz at tt/27 °C/1.2 V | 19.93 | 21.20 | 10 % | test_first_pass_cm_loop_holds_against_the_loop_bench_at_tt |
| cm_pm_deg at tt/27 °C/1.2 V | 52.95 | 55.68 | 5° | the same |
| cm_ugf_mhz at tt/27 °C/1.2 V, output at +0.4 V | 19.14 | 20.61 | 10 % | test_first_pass_cm_loop_holds_against_the_loop_bench_at_the_step_end |
| cm_pm_deg at tt/27 °C/1.2 V, output at +0.4 V | 54.79 | 57.05 | 5° | the same |
| cm_ugf_mhz at ff/125 °C/1.32 V | 16.98 | 16.81 | 10 % | test_first_pass_cm_crossover_holds_against_the_loop_bench_at_ff_125_1v32 |
| cm_pm_deg at ff/125 °C/1.32 V | 55.97 | 60.56 | 5° | test_first_pass_cm_margin_holds_against_the_loop_bench_at_ff_125_1v32 |
| cm_ugf_mhz, summing-node CM held, at tt/27 °C/1.2 V | 20.43 | 21.93 | 10 % | test_first_pass_held_cm_loop_holds_against_the_loop_bench_at_tt |
| cm_pm_deg, summing-node CM held, at tt/27 °C/1.2 V | 64.04 | 69.30 | 5° | the same (listed miss) |

The first pass's CM model was also held against the loop bench at
ss/-40 °C/1.08 V and at ff/125 °C/1.32 V with the output at +0.4 V, by a
scratch run of the loop bench at each point, outside the tests: its
crossover within 8 % and its margin within 4.6° at all six cases
("First-pass sizing of ra_cl", section 4.2).

The CM loop has a second path beside the sense. With the summing nodes
floating, as in the benches and in the MDAC during amplification, the
summing-node CM follows the outputs through cfb by about β, TAIL follows
it, and M0's drain conductance and drain capacitance then take current
from the pair and so from X. This path is positive feedback. It is
modelled in the first pass (circuit.cm_loop), which also reports the
margin without it (cm_pm_held in sizing.json). At tt/27 °C/1.2 V it costs
11.1° of CM margin: the loop bench reads 52.95° with the summing nodes
floating and 64.04° with their CM held through 1 mS. The break at the
sense pins holds the summing-node CM as well, because with the nodes
floating it would leave the second path closed, and so it measures the
same loop as loop_held.sp. Over the 27 points the loop bench measures the
CM margin with the second path closed (row cm_pm), and the path's own
loop gain is not reported.

The measurement code itself is tested by tests/test_measure.py, on ideal
circuits in tests/cases/ simulated by ngspice and on waveforms written in the
tests. The cases and their hand figures are listed below.

| case | hand figure | measured |
|---|---|---|
| two-pole loop, 1000 over poles at 141.4 kHz and 100 MHz, 1 kΩ driver into 10 kΩ | 100 MHz, 45.08° | 99.9999 MHz, 45.081° |
| one-pole CM loop, 10 over a pole at 1 MHz | 9.950 MHz, 95.74° | 9.950 MHz, 95.740° |
| three-pole loop, 1000 over poles at 1, 10 and 10 MHz | negative margin from the formula | within 0.5° |
| loop of 0.5 | ugf 0, margin 0 | 0, 0 |
| -100 over a pole at 1 MHz, with ±1e-4 rad at 10 Hz | latches: negative margin either way | negative both ways |
| 100 over a pole at 1 MHz with a resonance at 1 GHz (Q 50) | crosses down twice, the second past -180° | negative margin |
| first-order step, τ = 2 ns, between ±0.4 V | τ·ln 2000 = 15.20 ns | 15.20 ns |
| 1 ns edge with 0.2 % in a 5 ns tail | 7.497 ns | within 1 % |
| 1 ns edge with 0.5 % in a 25 ns tail | still drifting: whole window | whole window |
| rise τ 3 ns and fall 1.5 ns, and the reverse | the slower edge | the slower edge, in both orders |
| tanh stage | 2 × 0.7063 Vs | within 0.5 % |

A truncated waveform file, a garbled header, a missing vector, a missing
file and a step without its size each fail.

## 5. Input CM tolerance and VICM drive

The input CM tolerance is computed by `make vicm-tolerance` (`liagm vicm
build/ra_cl`). A DC sweep of dvicm from -250 to +250 mV
(benches/vicm_window.sp) finds the window where both pair halves keep
VSD1 ≥ 0.20 V and the tail keeps VSD0 ≥ 0.15 V, at ss/-40 °C/1.08 V and
ff/125 °C/1.32 V. The replica's offset is three times the spread of VICM
over the 40 mismatch samples of the ol bench at tt/27 °C/1.2 V (seeds 1
to 40). The tolerance is the nearer window edge at the worse end less that
offset, and ol and step then run at both ends of it at both points. The
figures of this section were printed by `liagm vicm build/ra_cl --jobs 8`
(`make vicm-tolerance`) in the working tree of section 3.1. The window is
listed below.

| point | window low | window high |
|---|---|---|
| ss/-40 °C/1.08 V | -54.9 mV | +89.0 mV |
| ff/125 °C/1.32 V | -81.3 mV | beyond +250 mV (sweep end) |

The window moved by 0.4 mV at most with the change (-54.5 and -80.9 mV
before). VICM now spreads by σ = 17.52 mV under mismatch (14.82 mV
before), so 3σ is 52.6 mV and the tolerance comes to ±2.4 mV (±10.1 mV
before). The replica did not change; ngspice draws each device's
mismatch in turn, and the new devices of the CM sense change the values
that the same seeds give the replica's devices (test
test_replica_offset_agrees_with_its_devices_mismatch, section 6). The
figures at the tolerance's ends are listed below.

| point | dvicm | a0 (dB) | cm_error (mV) | settle (ns) |
|---|---|---|---|---|
| ss/-40 °C/1.08 V | -2.4 mV | 66.85 | -2.29 | 14.54 |
| ss/-40 °C/1.08 V | +2.4 mV | 66.90 | -2.24 | 14.71 |
| ff/125 °C/1.32 V | -2.4 mV | 61.87 | -1.35 | 15.54 |
| ff/125 °C/1.32 V | +2.4 mV | 61.97 | -1.35 | 15.57 |

a0 and cm_error are met at all four ends, and settle at both ends at
ss/-40 °C/1.08 V; settle is missed at both ends at ff/125 °C/1.32 V, as at
the point itself (section 3.1).

VICM is a replica's output, not a buffer's. The ol bench's current into
the pin gives 51.48 kΩ at 100 kHz at tt/27 °C/1.2 V (zvicm_kohm, the run
of section 4), against 54.4 kΩ by hand: M1R's 1/gm in series with RX plus
M3R's 1/gm, shunted by MRA's and MRS's output resistance
(test_vicm_impedance_agrees_with_the_replica_by_hand). A parent that
resets its summing nodes to VICM must not draw on the pin directly:
resetting 1.5 pF to within 0.1 % in 0.5 ns, as a 1 GS/s MDAC does each
half period, needs a source below about 50 Ω (0.5 ns over ln 1000 and
1.5 pF), so the parent adds a buffer with that output resistance, or a
decoupling capacitor on VICM large enough that the charge of each reset
moves it by less than the tolerance above (about 1 nF for 1.5 pF moved
by 1 V to stay within 1.5 mV). No bench loads the pin with a switched
capacitor yet ("Design review of liagm", section 7, row 65).

## 6. Listed misses

Four tests of section 4 fail on the present design and are marked as
expected failures, so that they do not fail CI. The pytest run of section
4 gave these 4 expected failures and no other failure. The crossover at
ff/125 °C/1.08 V, a listed miss before this change, now holds (88.15
against 88.26 MHz), and its test is no longer marked. The tests are listed
below.

| test | what fails | why |
|---|---|---|
| test_cm_ugf_agrees_with_the_rise_of_a_cm_step | The output CM rose from 10 to 90 % in 6.36 ns, against 10.32 ns for a two-pole loop crossing at 19.93 MHz with 52.95° (30 % allowed). | The CM loop holds an integrator whose zero (RZ and CZ, near 1 MHz) leaves a doublet, and the second CM path through the summing nodes, so its step is not that of a two-pole loop. |
| test_first_pass_held_cm_loop_holds_against_the_loop_bench_at_tt | With the summing-node CM held the first pass puts the CM margin at 69.30° against 64.04° on the bench (5° allowed); the crossover holds (21.93 against 20.43 MHz). | The folded cascode lags about 4° more near the crossover than its modelled nodes ("First-pass sizing of ra_cl", section 4.2). |
| test_first_pass_margin_holds_against_the_loop_bench_at_the_spread_corners[ff_hot] | At ff/125 °C/1.08 V the first pass puts the margin at 70.91° against 68.33° (2° allowed), while its crossover holds within 0.2 %. | Not isolated; the model's margin there was 0.5° below the bench before the output stack and the CM sense changed. |
| test_replica_offset_agrees_with_its_devices_mismatch | The block's VICM spreads by 17.52 mV over the 40 seeds against 12.0 mV from the replica's devices alone (35 % allowed). | The same seeds draw other values since the CM sense's devices were added (14.82 mV before), and the hand sum leaves out MRS's current mismatch, about 4.7 mV. |

## 7. Limits

Everything above is on the schematic netlist. It carries the drain and
source junctions of the rows the primitives draw, planned for ra_cl until
it is laid out. Extraction comes with the layout (issue 12), and the
pair's n-well will then load TAIL and so the second CM path. The
second simulations ran at tt/27 °C/1.2 V, and the first pass's loops were
also held against the loop bench at ss/-40 °C/1.32 V, ff/125 °C/1.08 V and
ff/125 °C/1.32 V and, for the CM loop, with the output held at +0.4 V.

The step bench's stack_margin_mv is printed, not held to a limit. At
tt/27 °C/1.2 V it reads 25.0 mV, against 66.7 mV (M8) that the output
stack keeps there with the output held at the step's ends
(build/ra_cl/dc.json): at the step's peak the outputs overshoot, which a
DC hold does not show, and the figure uses the Vdsat of the DC hold.

The powerup and kick benches run at five points only. The start-up surge
was not measured: while MSU holds VBP low, every pfet that VBP drives
carries several times its nominal current until VBNC rises ("Design review
of liagm", section 5, rows 41 and 48). The powerup bench holds the
summing-node CM through 1 mS until 15 us, as the parent's reset switches
do, and a weaker hold is run at ss/-40 °C/1.08 V only (section 3.2).

The input CM window uses the plan's headroom floors, not the devices' own
saturation margins. The replica's offset was drawn at tt/27 °C/1.2 V and
applied at both ends.
