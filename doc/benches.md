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
| ol.sp | .op; AC sweep 10 Hz to 10 GHz, 50 points a decade, from VD and then from VDD | a0_db (at 10 Hz), idd_ma, vocm_err_mv, vos_mv, psrr_db (at 1 kHz) |
| loop.sp | four AC sweeps, 10 Hz to 10 GHz, 50 points a decade | ugf_mhz, pm_deg, cm_ugf_mhz, cm_pm_deg |
| noise.sp | .noise of V(OUTP,OUTN) referred to Vdiff, 10 points a decade | vn_nv at 1 MHz, gain |
| step.sp | transient to 181 ns, 20 ps largest step, reltol 1e-4 | tsettle_ns, tsettle_rise_ns, tsettle_fall_ns, window_ns, vin_cm_swing_mv |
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
zero. vocm_err_mv is the output CM less V(VOCM), and idd_ma the current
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
is at most 1 mV and no watched node (VBP, VBPC, VBNC, XP, XN, TAIL, G4, G4C,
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
falls and its margin to the limit. It comes from the `signoff run
signoff/ra_cl.toml` of `make signoff`, run in the working tree that became
commit 7820a0b, on the netlist that `make ra_cl` renders (first-pass
sizing, junctions drawn): 27 points per binding row (9 for idd, at 1.2 V)
and 40 mismatch samples at tt/27 °C/1.2 V for the mismatch rows. The
figures are those of build/signoff/ra_cl/spec/values.csv, and the run's
last line was `SIGNOFF OPEN ra_cl (not signed off): 5 passed; open: spec;
not applicable: lef, rebuilt, goals`. The `.ci/run` of a clean clone of
commit 7820a0b (empty HOME, two cores) wrote the same values.csv line for
line and ended on the same line.

| row | figure | worst | where | limit | margin | range over the points |
|---|---|---|---|---|---|---|
| a0 | ol.a0_db | 56.90 dB | ff/125 °C/1.08 V | ≥ 60 | -3.10 dB | 56.90 to 72.79 |
| ugf | loop.ugf_mhz | 85.87 MHz | ff/125 °C/1.08 V | ≥ 100 | -14.13 MHz | 85.87 to 155.63 |
| pm | loop.pm_deg | 57.98° | ss/-40 °C/1.32 V | ≥ 60 | -2.02° | 57.98 to 70.87 |
| cm_pm | loop.cm_pm_deg | 48.49° | tt/125 °C/1.32 V | ≥ 45 | 3.49° | 48.49 to 55.28 |
| cm_error | ol.vocm_err_mv | +19.35 mV | ff/125 °C/1.32 V | ±25 | 5.65 mV | -7.39 to +19.35 |
| noise | noise.vn_nv | 12.95 nV/√Hz | ff/125 °C/1.08 V | ≤ 12 | -0.95 nV/√Hz | 6.95 to 12.95 |
| settle | step.tsettle_ns | 60 ns (window) | 9 points (listed below) | ≤ 15 | -45 ns | 10.09 to 60 |
| idd | ol.idd_ma | 1.472 mA | ff/125 °C/1.2 V | ≤ 1.5 | 0.028 mA | 1.210 to 1.472 |
| a0_mc | ol.a0_db | 65.25 dB | sample 32 | ≥ 60 | 5.25 dB | 65.25 to 70.24 |
| cm_error_mc | ol.vocm_err_mv | -18.65 mV | sample 9 | ±25 | 6.35 mV | -18.65 to +12.92 |
| swing (stretch) | swing.vpp_diff | 0.377 Vpp | ff/125 °C/1.08 V | ≥ 1.0 | -0.623 Vpp | 0.377 to 0.980 |
| offset (stretch) | ol.vos_mv | σ 1.49 mV | 40 samples | ≤ 1 | -0.49 mV | |
| psrr (stretch) | ol.psrr_db | 68.90 dB | sample 40 | ≥ 60 | 8.90 dB | 68.90 to 129.29 |

Rows a0, ugf, pm and noise miss on the schematic, near where the first
pass put them ("First-pass sizing of ra_cl", section 4). a0 misses at
ff/125 °C/1.08 V only. ugf misses at tt/125 °C/1.08 V (96.3 MHz) and at
ff/125 °C/1.08 V and 1.2 V (94.1 MHz), pm at tt/-40 °C/1.32 V and at
ss/-40 °C/1.2 V, ss/-40 °C/1.32 V, ss/27 °C/1.32 V and ss/125 °C/1.32 V
(57.98 to 59.81°), and noise at ff/125 °C at all three supplies (12.25 to
12.95 nV/√Hz). The drawn junctions took about 6 % off the crossover and
the re-sizing gave part of it back ("First-pass sizing of ra_cl",
section 4.1). These misses are left to the refine (issue 11).

Row settle misses at 13 of the 27 points, listed below. The other 14
points settle within 10.09 to 14.68 ns, and tt/27 °C/1.2 V takes 14.41 ns.

| point | tsettle_ns |
|---|---|
| tt/-40 °C/1.08 V | 60 (window) |
| tt/27 °C/1.08 V | 60 (window) |
| tt/125 °C/1.08 V | 16.06 |
| ss/-40 °C/1.08 V | 60 (window) |
| ss/-40 °C/1.2 V | 60 (window) |
| ss/27 °C/1.08 V | 60 (window) |
| ss/27 °C/1.2 V | 60 (window) |
| ss/125 °C/1.08 V | 60 (window) |
| ss/125 °C/1.2 V | 15.10 |
| ff/27 °C/1.08 V | 60 (window) |
| ff/125 °C/1.08 V | 60 (window) |
| ff/125 °C/1.2 V | 20.76 |
| ff/125 °C/1.32 V | 20.26 |

Every 1.08 V point but ff/-40 °C/1.08 V is among them. The 0.8 V
differential step slews the class-A output stage, which moves the output
CM by tens of millivolts, more than the fast CM sink can take back. The
slow path then restores the CM over about 1 us, and within the 60 ns
window the differential output does not hold its band at these points
("Design review of liagm", section 5, row 40). Whether a point settles
depends on where its output CM sits: with MLM at 24 fingers instead of 25
the CM at tt/27 °C/1.2 V sits 4.3 mV lower and that step no longer settles
(section 6 of the review). A larger fast share or a class-AB output stage
is open under issue 11.

Row cm_pm is met at every point. It is measured with the summing nodes
floating, so the second CM path of section 4 is counted in it, and the CM
loop crosses at 16.9 to 36.1 MHz (loop.cm_ugf_mhz of the same run),
below the differential crossover at every point. The drain junction of M0
on TAIL made the second path dearer, and the least CM margin fell from
53.98° to 48.49°. The 6 dB gain drop of row swing falls inside the 0.8 V
step at 23 of the 27 points, so at the step's ends the loop gain is down
by half or more. The swing measurement now takes the median of each step's
gain and its two neighbours: the input moves a few uV a step, near the
solver's tolerance, and at ff/-40 °C/1.32 V one noisy step had set the peak
and cut the figure to 0.036 Vpp on the sizing of an intermediate step of
this change. On the present design the point reads 0.980 Vpp with the
median, against 0.927 Vpp from the same swing deck with the solver's
tolerances tightened to reltol 1e-7, vntol 1e-10 and abstol 1e-15, which
smooths the steps but takes minutes a run (a run at that point outside the
benches, measured by liagm.bench.measure.swing).

### 3.2 Power-up and kick

The start-up study `liagm startup build/ra_cl --jobs 7` (`make startup`),
run in the same working tree, wrote build/ra_cl/startup.md. All 15 runs
hold by the rules of section 2.5. Both ramps (tramp of 1 us and 10 ns)
gave the same power-up figures at every point, and they are listed below.

| point | cm_err_end_mv | vicm_err_end_mv | cm_late_pp_mv | stuck |
|---|---|---|---|---|
| tt/27 °C/1.2 V | +0.05 | +0.00 | 0.000 | 0 |
| ss/-40 °C/1.08 V | +0.10 | +0.00 | 0.000 | 0 |
| ss/-40 °C/1.32 V | +0.01 | +0.00 | 0.000 | 0 |
| ff/125 °C/1.08 V | +0.00 | +0.00 | 0.000 | 0 |
| ff/125 °C/1.32 V | +0.00 | +0.00 | 0.000 | 0 |

The kick runs are listed below.

| point | cm_peak_mv | cm_decay_ns | cm_late_pp_mv |
|---|---|---|---|
| tt/27 °C/1.2 V | 61.0 | 16.2 | 0.001 |
| ss/-40 °C/1.08 V | 63.8 | 12.5 | 0.000 |
| ss/-40 °C/1.32 V | 61.1 | 14.7 | 0.001 |
| ff/125 °C/1.08 V | 56.4 | 19.1 | 0.000 |
| ff/125 °C/1.32 V | 58.9 | 16.4 | 0.000 |

The test test_ra_cl_powers_up_at_ss_cold_with_the_summing_nodes_held_weakly_throughout
of tests/test_startup.py runs the powerup bench at ss/-40 °C/1.08 V with a
10 ns ramp and the summing-node CM held through only 10 uS for the whole
run, where an earlier sizing relaxed. In the pytest run of the same working
tree it held, with the output CM 0.10 mV from the ol bench's and no stuck
node (recomputed with the test's arithmetic from
build/startup_check/held_10us).

## 4. Second simulations and hand figures

Each kind of figure was compared with a second simulation or a hand figure
by the tests of tests/test_bench.py, run by `make test`, at
tt/27 °C/1.2 V and, for the first pass's CM loop, also at
ff/125 °C/1.32 V. The table below gives both values and the tolerance of
each test. The values were recomputed with the tests' own arithmetic from
the run folders that the pytest run of that `make test` left in
build/bench_check (one ngspice thread a run, signoff's .spiceinit). The
tree was that of commit 722351a, before the junctions were drawn. On the
design of commit 7820a0b the same tests passed, and their values were not
recomputed, except those of the first pass's crossover, which follow the
table.

| figure | bench | second value | how | tolerance | test |
|---|---|---|---|---|---|
| ugf_mhz | 129.47 | 126.23 | β·A(f) from the ol sweep, β = cfb/(cfb + csamp + cgg1) = 0.2511 | 10 % | test_ugf_and_pm_agree_with_beta_times_the_open_loop_gain |
| pm_deg | 63.06 | 60.18 | the same β·A(f) | 5° | the same |
| vn_nv | 9.14 | 9.09 | first-pass formula with the tables' noise densities | 20 % | test_noise_agrees_with_the_hand_formula |
| a0_db | 67.61 | 67.96 | A1·A2 from gm, gds and gmbs at one .op | 1.5 dB | test_a0_agrees_with_gm_and_gds_at_the_operating_point |
| vocm_err_mv | -2.47 | -2.43 | `liagm dc` .op, unity-follower DC loop | 0.5 mV | test_vocm_err_agrees_with_the_dc_table |
| vpp_diff | 0.766 | 6.25 dB drop at both ends | ol a0 with the servo at ±vpp/2 | 6 ± 1 dB | test_swing_ends_agree_with_the_ac_gain_there |
| tsettle_ns | 12.75 | 12.08 | M8 slew (3.16 ns) plus a two-pole closed loop from ugf and pm into the band (8.93 ns) | 35 % | test_settle_agrees_with_the_estimate_from_ugf_pm_and_slew |
| cm_ugf_mhz, summing-node CM held | 28.71 | 29.18 | loop bench with the summing-node CM held (tests/cases/loop_held.sp) against the CM loop broken at the sense pins with the same hold (tests/cases/cm_break.sp) | 10 % | test_cm_loop_agrees_with_a_break_at_the_sense_pins |
| cm_pm_deg, summing-node CM held | 64.89 | 67.43 | the same two runs | 10° | the same |
| cm_pm_deg, floating against held | 57.37 | 64.89 | loop bench against loop_held.sp, held at least 3° higher, and ugf_mhz equal within 2 % (129.47 against 129.75) | above 3° | test_the_second_cm_path_costs_margin |
| cm_pm_deg | 57.37 | 61.13 | first pass (circuit.cm_loop, sizing.json) | 5° | test_first_pass_cm_loop_holds_against_the_loop_bench_at_tt |
| cm_ugf_mhz | 27.90 | 29.27 | the same | 20 % | the same |
| cm_pm_deg, summing-node CM held | 64.89 | 67.17 | the same, without the second path | 5° | the same |
| cm_pm_deg at ff/125 °C/1.32 V | 53.98 | 50.01 | first pass | 5° | test_first_pass_cm_margin_holds_against_the_loop_bench_at_ff_125_1v32 |
| cm_ugf_mhz at ff/125 °C/1.32 V | 31.68 | 39.81 | first pass | 20 % | test_first_pass_cm_crossover_holds_against_the_loop_bench_at_ff_125_1v32 (listed miss) |
| cm_ugf_mhz | 27.90 | 10 to 90 % rise of 4.02 ns measured, 7.50 ns expected | rise of the output CM after a 1 mV step ahead of the sense, against that of a two-pole loop with the bench's cm_ugf_mhz and cm_pm_deg | 30 % | test_cm_ugf_agrees_with_the_rise_of_a_cm_step (listed miss) |
| window edges | -54.7, +89.0 mV | -46.5, +74.9 mV | VSD1 - 0.20 V and VSD0 - 0.15 V from the `liagm dc` .op at ss/-40 °C/1.08 V | 30 % | test_window_edges_agree_with_the_headroom_in_the_dc_table |
| VICM σ | 14.82 mV | 12.03 mV | root sum of squares of VSG(M1R) (11.61 mV), VGS(M3R) (1.90 mV) and RX·I(MRA) (2.50 mV), each device alone under the same 40 seeds | 35 % | test_replica_offset_agrees_with_its_devices_mismatch |

The first pass's crossover and margin, junctions counted, are held to the
loop bench by the tests below, on the design of commit 7820a0b. The bench
values are those of section 3.1's run, whose loop deck and netlist the
tests' own runs in build/bench_check repeat; the first pass's values are
those of build/ra_cl/sizing.json.

| figure | bench | first pass | tolerance | test |
|---|---|---|---|---|
| ugf_mhz at tt/27 °C/1.2 V | 124.73 | 128.69 | 5 % | test_first_pass_crossover_holds_against_the_loop_bench_at_tt |
| pm_deg at tt/27 °C/1.2 V | 62.38 | 63.73 | 2° | the same |
| ugf_mhz at ss/-40 °C/1.32 V | 155.63 | 158.23 | 5 % | test_first_pass_crossover_holds_against_the_loop_bench_at_ss_cold |
| pm_deg at ss/-40 °C/1.32 V and ff/125 °C/1.08 V | 57.98, 70.87 | 59.82, 70.39 | 2° | test_first_pass_margin_holds_against_the_loop_bench_at_the_spread_corners |
| ugf_mhz at ff/125 °C/1.08 V | 85.87 | 94.93 | 5 % | test_first_pass_crossover_holds_against_the_loop_bench_at_ff_hot (listed miss) |
| cm_ugf_mhz at ff/125 °C/1.32 V | 31.34 | 35.61 | 20 % | test_first_pass_cm_crossover_holds_against_the_loop_bench_at_ff_125_1v32 |
| cm_pm_deg at tt/27 °C/1.2 V | 51.88 | 53.51 | 5° | test_first_pass_cm_loop_holds_against_the_loop_bench_at_tt |

The CM loop has a second path beside the sense. With the summing nodes
floating, as in the benches and in the MDAC during amplification, the
summing-node CM follows the outputs through cfb by about β, TAIL follows
it, and M0's drain conductance and drain capacitance then take current
from the pair and so from X. This path is positive feedback. It is now
modelled in the first pass (circuit.cm_loop), which also reports the
margin without it (cm_pm_held in sizing.json). At tt/27 °C/1.2 V it costs
about 7.5° of CM margin: the loop bench reads 57.4° with the summing nodes
floating and 64.9° with their CM held through 1 mS, and the first pass
predicts 61.1° and 67.2°. At 10 Hz both bench runs read 66.4 dB at 0°, so
the path takes phase near the crossover rather than gain at DC. The break
at the sense pins now holds the summing-node CM as well, because with the
nodes floating it would leave the second path closed, and so it measures
the same loop as loop_held.sp. Over the 27 points the loop bench measures
the CM margin with the second path closed (row cm_pm), and the path's own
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

## 5. Input CM tolerance

The input CM tolerance is computed by `make vicm-tolerance` (`liagm vicm
build/ra_cl`). A DC sweep of dvicm from -250 to +250 mV
(benches/vicm_window.sp) finds the window where both pair halves keep
VSD1 ≥ 0.20 V and the tail keeps VSD0 ≥ 0.15 V, at ss/-40 °C/1.08 V and
ff/125 °C/1.32 V. The replica's offset is three times the spread of VICM
over the 40 mismatch samples of the ol bench at tt/27 °C/1.2 V (seeds 1
to 40). The tolerance is the nearer window edge at the worse end less that
offset, and ol and step then run at both ends of it at both points. The
figures of this section were printed by `liagm vicm build/ra_cl --jobs 7`
(`make vicm-tolerance`) in the working tree of section 3.1. The window is
listed below, with VICM from the ol bench at each point.

| point | VICM | window low | window high |
|---|---|---|---|
| ss/-40 °C/1.08 V | 0.222 V | -54.5 mV | +89.0 mV |
| ff/125 °C/1.32 V | 0.558 V | -80.9 mV | beyond +250 mV (sweep end) |

VICM moves by 0.336 V between the two points, and the window is 143.5 mV
wide at the cold end. VICM spreads by σ = 14.82 mV under mismatch, so 3σ
is 44.5 mV and the tolerance comes to ±10.1 mV. The figures at its ends
are listed below.

| point | dvicm | a0 (dB) | cm_error (mV) | settle (ns) |
|---|---|---|---|---|
| ss/-40 °C/1.08 V | -10.1 mV | 68.87 | -7.97 | 60 |
| ss/-40 °C/1.08 V | +10.1 mV | 69.05 | -6.65 | 60 |
| ff/125 °C/1.32 V | -10.1 mV | 63.24 | +19.25 | 19.69 |
| ff/125 °C/1.32 V | +10.1 mV | 63.67 | +19.46 | 20.78 |

a0 and cm_error are met at all four ends. Settle is missed at all four, as
at both points themselves (section 3.1).

The tolerance fell from the ±28.2 mV of the design before issue 17 to
±10.1 mV.
The spread of VICM hardly changed (14.24 mV before), but the window is no
longer centered on VICM at ss/-40 °C/1.08 V: its low edge moved from
-71.1 mV to -54.7 mV, so VICM now sits nearer the edge where the pair runs
out of VSD1. A replica aimed 15 mV higher (vsd_pair_v = 0.275 instead of
0.26) was sized and studied on a copy of specs/ra_cl.toml (`liagm size`
and `liagm vicm --jobs 8` on a scratch build). It moved the cold window to
-67.0 to +76.9 mV and widened the tolerance to ±21.6 mV. It was not kept,
because the higher VICM takes headroom from M0: with it the step at
tt/27 °C/1.2 V no longer settled, and the power-up with the summing nodes
held only weakly relaxed ("Design review of liagm", section 5, row 34).

## 6. Listed misses

Two tests of section 4 fail on the present design and are marked as
expected failures, so that they do not fail CI. The pytest run of the
`.ci/run` of commit 7820a0b gave these 2 expected failures and no other
failure. The CM crossover at ff/125 °C/1.32 V, a listed miss of issue 17,
now holds (35.61 against 31.34 MHz) since the first pass's CM divider
counts only the pair's cgd, and its test is no longer marked.

| test | what fails | why |
|---|---|---|
| test_cm_ugf_agrees_with_the_rise_of_a_cm_step | The output CM rose from 10 to 90 % in 4.02 ns, against 7.50 ns for a two-pole loop crossing at 27.90 MHz with 57.4° (30 % allowed), on the design of commit 722351a. | The CM loop sums a fast path, a slow path whose G4 capacitor leaves a pole-zero doublet, and the second CM path through the summing nodes, so its step is not that of a two-pole loop. |
| test_first_pass_crossover_holds_against_the_loop_bench_at_ff_hot | At ff/125 °C/1.08 V the first pass puts the crossover at 94.93 MHz against 85.87 MHz on the loop bench, 10.5 % high (5 % allowed). | The first pass's DC point there has M5 10 mV nearer triode and the pair's VSD 13 mV wider than the simulation's; with the simulated gm and gds the model is still about 5 % high ("First-pass sizing of ra_cl", section 4.1). |

## 7. Limits

Everything above is on the schematic netlist. It carries the drain and
source junctions of the rows the primitives draw, planned for ra_cl until
it is laid out. Extraction comes with the layout (issue 12), and the
pair's n-well will then load TAIL and so the second CM path. The
second simulations ran at tt/27 °C/1.2 V, and the first pass's CM loop was
also held against the loop bench at ff/125 °C/1.32 V.

The powerup and kick benches run at five points only. The start-up surge
was not measured: while MSU holds VBP low, every pfet that VBP drives
carries several times its nominal current until VBNC rises ("Design review
of liagm", section 5, rows 41 and 48). The powerup bench holds the
summing-node CM through 1 mS until 15 us, as the parent's reset switches
do, and a weaker hold is run at ss/-40 °C/1.08 V only (section 3.2).

The input CM window uses the plan's headroom floors, not the devices' own
saturation margins. The replica's offset was drawn at tt/27 °C/1.2 V and
applied at both ends.
