# Probes of the ra_cl input stage

Two small ngspice decks test two cases filed against the ra_cl plan by
reading only. `input_cm.sp` checks whether the input stage starves when its
input common mode sits at VOCM. `stage1_noise.sp` measures the noise of
stage 1 with its loads at 125 °C and refers it to the closed-loop input.
Both run one corner per call through the project runner, one ngspice
thread each, and print `name = value` lines in V, uA, mS, fF and nV/√Hz.

## 1. Probe circuits

Both decks carry a probe-sized pair of their own instead of
`build/ra_pair/ra_pair.spice`. That cell has 8 fingers per side and its
well at VDD, while the plan runs 400 uA per side in a pair of 250 to
450 um per side whose well is tied to TAIL. No `--include` is therefore
given. The devices in the probes are listed below (W 2 um fingers, m
fingers per side).

| device | kit cell | L (um) | m, input_cm | m, stage1_noise b | m, stage1_noise a | note |
|---|---|---|---|---|---|---|
| M0 tail | pfet_01v8_lvt | 1 | 640 | ideal source | ideal source | gate from an ideal reference, 800 uA at VSD 0.2 V |
| M1 pair | pfet_01v8_lvt | 0.35 | 160 | 160 | 96 | body tied to TAIL |
| M3 diode | nfet_01v8_lvt | 0.5 | 20 | 20 | 12 | a quarter of the side current |
| M4 plain | nfet_01v8_lvt | 0.5 | ideal sink, 0.75 of the side current | 8 | 5 | near gm/ID 5 |
| M4 degenerated | nfet_01v8_lvt | 0.5 | not used | 36 over 0.8 kΩ | 22 over 1.33 kΩ | near gm/ID 12, 0.24 V across R4 |

In `input_cm.sp` each run holds two conditions of its corner, "cold"
(-40 °C, 1.08 V) and "hot" (125 °C, 1.32 V). The window is the range of
input CM on a 5 mV DC sweep from 0.10 to 1.30 V where the pair keeps
VSD1 ≥ 0.20 V and the tail keeps VSD0 ≥ 0.15 V, the criteria of §2.3 of
the plan.

`stage1_noise.sp` runs at 125 °C and 1.08 V with an ideal noiseless tail,
so the supply does not enter. An ideal DC loop, dead at 1 MHz, sets M4 so
that M3 carries a quarter of each side, and the `.control` script moves
the input CM until VSD1 = 0.25 V, as the VICM replica would. Probe b runs
the plan's 0.8 mA in all. Probe a is probe b scaled to 0.6 in current,
widths and 1/R4, which puts gm1 at 2.0 to 2.1 mS per side. The output is
v(XP, XN) at 1 MHz, referred by `.noise` to the differential input source.
The closed-loop figure is v_n,in = v_n,ota/(β·G) with G = csamp/cfb = 2
and β = cfb/(cfb + csamp + Cin), where Cin is the cgg of one pair half at
the operating point.

## 2. Case 1, input common mode at VOCM

The figures were printed by these two runs, one per corner.

    .venv/bin/python -m liagm.cli sim benches/probes/input_cm.sp --corner ss --want cold_i_tail_540 --want hot_i_tail_660 --folder build/sim/input_cm_ss
    .venv/bin/python -m liagm.cli sim benches/probes/input_cm.sp --corner ff --want cold_i_tail_540 --want hot_i_tail_660 --folder build/sim/input_cm_ff

The table below gives the "cold" figures of the ss run (ss, -40 °C,
1.08 V).

| input CM (V) | X (V) | VSD0 tail (V) | VSD1 pair (V) | tail current (uA) |
|---|---|---|---|---|
| 0.22 | 0.661 | 0.209 | 0.210 | 809 |
| 0.25 | 0.659 | 0.186 | 0.235 | 784 |
| 0.28 | 0.657 | 0.162 | 0.260 | 753 |
| 0.54 (VOCM) | 0.591 | 0.021 | 0.469 | 178 |
| 0.66 | 0.525 | 0.003 | 0.552 | 30 |

The table below gives the "hot" figures of the ff run (ff, 125 °C,
1.32 V).

| input CM (V) | X (V) | VSD0 tail (V) | VSD1 pair (V) | tail current (uA) |
|---|---|---|---|---|
| 0.22 | 0.547 | 0.712 | 0.061 | 1011 |
| 0.25 | 0.547 | 0.706 | 0.067 | 1011 |
| 0.28 | 0.547 | 0.699 | 0.074 | 1010 |
| 0.54 | 0.546 | 0.578 | 0.196 | 993 |
| 0.66 (VOCM) | 0.544 | 0.486 | 0.290 | 976 |

Both runs print a window for both conditions. They are listed below.

| run | condition | window low (V) | window high (V) |
|---|---|---|---|
| input_cm_ss | ss, -40 °C, 1.08 V | 0.210 | 0.295 |
| input_cm_ss | ss, 125 °C, 1.32 V | 0.400 | 0.850 |
| input_cm_ff | ff, -40 °C, 1.08 V | 0.365 | 0.515 |
| input_cm_ff | ff, 125 °C, 1.32 V | 0.550 | 1.070 |

At ss, -40 °C and 1.08 V an input CM at VOCM leaves the tail 21 mV and
178 uA, 23 % of the 784 uA it carries at 0.25 V, so the pair starves. The
pair and tail share 0.42 V there (VDD - X at 0.25 V), as §2.3 states.
The window at that point (0.21 to 0.295 V) and the one at ff, 125 °C and
1.32 V (0.55 to 1.07 V) do not overlap, and at 0.28 V the hot ff pair is
left 74 mV of VSD1. No fixed input CM serves both ends.

**Verdict.** The case holds for the plan as written, with a fixed input CM
at VOCM. The present plan's VICM pin answers it only if the replica tracks
a range of at least 0.3 V across these corners, which
`liagm:bench:vicm_tolerance` has still to show on the sized block.

## 3. Case 2, stage-1 noise at 125 °C

The figures were printed by these two runs, one per corner, both at
125 °C and 1.08 V.

    .venv/bin/python -m liagm.cli sim benches/probes/stage1_noise.sp --corner tt --want b_degen_vn_in --folder build/sim/stage1_noise_tt
    .venv/bin/python -m liagm.cli sim benches/probes/stage1_noise.sp --corner ss --want b_degen_vn_in --folder build/sim/stage1_noise_ss

The input CM settled at 0.545 V (tt) and 0.469 V (ss) in every probe. The
table below gives the figures of both runs, tt first and ss second in
each cell. F is the output noise power over the pair's share of it.

| probe | gm1 (mS) | gm3 (mS) | gm4 (mS) | A1 at 1 MHz | F | Cin (fF) | β | v_n,ota (nV/√Hz) | v_n,in (nV/√Hz) |
|---|---|---|---|---|---|---|---|---|---|
| a, M4 plain | 2.04 / 2.11 | 0.81 / 0.80 | 1.05 / 1.02 | 1.61 / 1.70 | 3.12 / 3.01 | 287 / 281 | 0.280 / 0.281 | 8.40 / 8.15 | 15.0 / 14.5 |
| a, M4 degenerated | 2.04 / 2.11 | 0.81 / 0.80 | 2.10 / 2.07 | 1.63 / 1.72 | 2.04 / 2.00 | 287 / 281 | 0.280 / 0.281 | 6.80 / 6.64 | 12.2 / 11.8 |
| b, M4 plain | 3.40 / 3.52 | 1.35 / 1.34 | 1.71 / 1.67 | 1.61 / 1.70 | 3.11 / 3.01 | 479 / 468 | 0.253 / 0.254 | 6.50 / 6.31 | 12.9 / 12.4 |
| b, M4 degenerated | 3.40 / 3.52 | 1.35 / 1.34 | 3.47 / 3.42 | 1.63 / 1.72 | 2.04 / 2.00 | 479 / 468 | 0.253 / 0.254 | 5.27 / 5.14 | 10.4 / 10.1 |

With M4 plain, M3 carries about 23 % of the output noise power and M4
about 44 %. With M4 degenerated, M3 carries about 35 % and M4 with R4
about 15 % (same runs, figures `*_m3_pct` and `*_m4_pct`).

At gm1 2.0 to 2.1 mS with a plain M4, the closed-loop-input noise is 15.0
and 14.5 nV/√Hz against the 12 nV/√Hz of row noise. Raising the pair to
the plan's 0.8 mA alone still leaves 12.4 to 12.9 nV/√Hz, because Cin
grows with the pair and lowers β. The degenerated M4 at 0.8 mA gives 10.1
to 10.4 nV/√Hz, a margin of 13 to 16 % for the tail, stage 2, the CMFB
and extraction.

The pair's own share was compared with the hand formula for two thermal
noise sources, v² = 2·4kT·γ/gm1. In the ss run, probe b degenerated gives
v_n,ota = 5.14 nV/√Hz with F = 2.00, so the pair alone contributes
5.14/√2.00 = 3.64 nV/√Hz. The formula at 398 K and gm1 = 3.52 mS gives
3.54 nV/√Hz times √γ, so γ = 1.06, 4 % below the 1.1 to 1.5 that §2.4 of
the plan gives for pfet_01v8_lvt at 125 °C. A factor of 2 in the deck's
referral or in gm1 would put γ near 0.5 or 2.1.

**Verdict.** The case holds for the plan as written, with gm1 2 mS and the
loads counted at 125 °C (14.5 to 15.0 nV/√Hz). The statement that 2 mS is
about half of what is needed depends on M4. With a plain M4 even 3.4 to
3.5 mS fails, and with the degenerated M4 2 mS sits at the limit.

## 4. What these probes leave out

Case 1 was run at ss/-40 °C/1.08 V and ff/125 °C/1.32 V only. Its M4 is
an ideal sink of three quarters of the side current, so X falls as the
tail starves, where the real CMFB would hold I3. Its tail reference is
held at VSD 0.2 V, so the hot ff tail carries 976 to 1011 uA, not
800 uA, from its own drain conductance. The pair's well is at TAIL, which
is the plan's layout and not the cell as rendered.

Case 2 was run at tt and ss at 125 °C only. The ff corner, for which the
review also gave a figure, was not run, nor were -40 °C and 27 °C.
Cin is cgg alone, without the Miller share of cgd, so β and the
closed-loop figures are slightly optimistic. The tail is ideal and
stage 2, the CMFB and layout parasitics are absent, and R4 is an ideal
resistor with thermal noise only.

## 5. Probes of the refined design

Two Python probes serve the refine's study of settling ("Refine of
ra_cl", sections 5 and 6). Each takes a rendered ra_cl netlist with its
dc.json beside it and runs the project's decks through liagm's runner,
one ngspice thread a run.

| probe | what it runs | prints |
|---|---|---|
| class_ab.py NETLIST OUT | adds a class-AB pull-up to the netlist (an nfet copy of the other side's M5, a pfet diode and a pfet mirror into the output, or into N8 with `--into n8`; M8 gives up the mirror's current at rest) and runs the refine's benches at its six points | the finger counts, then each binding row's worst figure and where |
| step_size.py NETLIST OUT | the step deck at three points with vstep_out of 0.8, 0.4, 0.2 and 0.1 V, measured with the post's rules | rise and fall settling and the output CM's dip and peak during the step |

The class-AB probe copies the base design's dc.json, so the stack margin
its step runs print is the base design's, not its own. The step-size
probe measures settling from the waveform itself, because the step post
reads the stack's Vdsat at ±vstep_out/2 from liagm dc's record, which
holds the specification's step only.
