===========================================
Design review of liagm: the project's table
===========================================

1. Findings
===========

The plan of liagm went through two rounds of design review. The first was
held on the plan before any work was filed, and the second after the first
central cells were drawn, on the pins, operating points and budgets. The
table below carries every finding of both rounds in the project's words,
with its severity, the fix, and the test or run that covers it. The third
round, held on the sized circuit, is in section 4. A row that
is still open names the issue that will close it. Issue numbers are those of
the project's issue list.

.. list-table::
   :header-rows: 1
   :widths: 3 14 30 7 24 22

   * - no.
     - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - 1
     - node X level
     - A pfet diode load feeding an nfet common source puts VSG3 + VGS5
       across the supply, so M3's current would swing over three decades
       across the 27 points and no DC point exists at ff/125 °C/1.32 V.
     - high
     - The stage-1 diode load and the stage-2 common source share polarity
       and rail (pfet pair, nfet M3 and M5), and the first pass solves every
       node at all 27 points.
     - closed (issue 5): ``liagm dc build/ra_cl`` prints the VDS - Vdsat
       margin of every device at the 27 points ("First-pass sizing of ra_cl",
       section 5), and
       ``tests/test_sizing.py::test_i5_over_i3_holds_its_design_ratio_at_every_point``
       holds I5/I3 within 20 % of its design ratio (0.958 to 1.037 in
       ``make ra_cl`` at commit e9fd6e0)
   * - 2
     - ol input CM
     - Inductors from the outputs to the inputs tie the input CM to VOCM,
       which starves the tail and opens a second state with the outputs at a
       rail, where the ol figures would be read.
     - high
     - One bench include holds IBIAS, VOCM and the DC network; a DC servo
       closes only the differential loop; the input CM comes from VICM.
     - closed (issue 10): benches/operating_point.inc ties the input CM to
       VICM through 100 GΩ noiseless conductances and closes only the
       differential DC loop by a servo;
       ``tests/test_bench.py::test_every_bench_sits_at_the_same_operating_point``
       holds VICM, the input CM and the output CM of the five benches within
       1 mV at tt/27 °C/1.2 V, and ``test_the_input_cm_is_vicm`` the input CM
       at VICM within 0.1 mV
   * - 3
     - CM loop inside the block
     - With the CM sense wired to the outputs inside ra_cl, a probe at the
       output pins breaks only an outer path that never reaches 0 dB, so
       row cm_pm has no crossover.
     - high
     - The sense inputs SNSP and SNSN are pins that the parent joins to
       OUTP and OUTN, so the probes at the outputs break both loops.
     - partly closed (issue 10): the loop bench's double injection at the
       outputs, the sense pins on the load side, prints cm_ugf_mhz and
       cm_pm_deg at 27 points in ``signoff run signoff/ra_cl.toml``
       (48 to 72 MHz, -69.4 to -53.8°, doc/benches.md section 3); the test
       against a CM step's rise time,
       ``tests/test_bench.py::test_cm_ugf_agrees_with_the_rise_of_a_cm_step``,
       is a listed miss while the CM loop is unstable (issue 17)
   * - 4
     - mult
     - The kit's models use ``mult`` only in the mismatch term, so a device
       rendered with ``mult`` alone carries one unit's current and fails LVS
       by its width.
     - high
     - Templates write ``m`` with an equal ``mult``.
     - closed (issue 2): ``tests/test_mirror.py`` (ratio 4.000 as rendered,
       1.000 with ``m`` removed), ``tests/test_layout.py::test_template_writes_m_with_an_equal_mult``,
       and ra_mirror's lvs in ``signoff run signoff/ra_cl.toml``
   * - 5
     - finger width and the .op agreement
     - Tables made at one finger width predict 21 to 46 % more current per
       um than narrower fingers, so clean designs miss 5 %, and a check
       that never fails can't catch the pfet_table fault.
     - high
     - Tables per unit finger width from a list in kit.py, the layout draws
       only those widths, and ``liagm opcheck`` fails on a miss that is not
       on a reasoned known-miss list.
     - partly closed (issue 4): tables per unit finger width (1, 2 and
       4 um), and a look-up off those widths fails
       (``tests/test_tables.py::test_a_point_just_off_the_grid_fails``,
       ``tests/test_kit.py::test_finger_width_off_the_unit_list_fails``);
       closed (issue 5): ``liagm opcheck`` fails on a miss not on
       tests/cases/op_known_misses.toml
       (``tests/test_sizing.py::test_op_agreement_holds_at_five_percent``),
       passes on the sized ra_cl (72 of 72 within 5 % in ``make ra_cl``
       at commit e9fd6e0), and fails under the
       pfet_table fault in the faults check of ``signoff run
       signoff/ra_cl.toml``
   * - 6
     - table grid too narrow
     - The CM-sense follower's source sits up to 0.95 V above the substrate
       while the grid stopped at 0.4 V, and a pfet table starting at
       L 0.35 um would make the pfet_table fault crash on an nfet lookup.
     - medium
     - VSB to 1.32 V, one L grid for both polarities, and an off-grid
       lookup is an error naming device, quantity and value.
     - partly closed (issue 4): VSB to 1.32 V, one L list for every
       device, and ``tests/test_tables.py::test_a_point_just_off_the_grid_fails``
       (each edge just past, with its message). The kit's pfet_01v8_lvt has
       no model bin below L 0.35 um, so its table starts there, and an nfet
       look-up at L 0.15 to 0.25 um in a pfet table fails with "below the
       table's shortest L" rather than giving a number. Issue 5: every
       nfet group of specs/ra_cl.toml has L of 0.5 um or more, so under the
       pfet_table fault each look-up gives a number and opcheck fails on
       21 misses rather than crashing; an nfet group below L 0.35 um would
       make the fault crash, and stays a known limit
   * - 7
     - pending wildcard
     - Keeping the lock's ``ra_cl:*`` rows would cover an item that breaks
       again later, and CI would stay green.
     - medium
     - The project's list names each open item on its own row.
     - closed (issue 2): ``tests/test_pending.py::test_no_row_is_a_wildcard``
   * - 8
     - noise and slew budget
     - The kit's drain noise is 2.4 to 2.6 times 8kT/(3gm), so the first
       budget's gm1 gave about 19 nV/√Hz, and the slew was counted for half
       the swing per side.
     - high
     - Noise from the tables' density, 0.4 V per side, and the current
       margin printed at 27 points.
     - partly closed (issue 4): the tables hold the kit's drain noise,
       and ``tests/test_tables.py::test_noise_agrees_with_a_direct_noise_run``
       holds the look-up against a direct .noise within 10 % (thermal part
       2.53 and 2.58 times 8kT/(3gm) at gm/ID 14, L 0.5 um); issue 5: the
       first pass takes every device's noise from the tables and prints the
       current at 27 points ("First-pass sizing of ra_cl", sections 2 and
       4); closed (issue 10):
       ``tests/test_bench.py::test_noise_agrees_with_the_hand_formula``
       holds the noise bench (8.99 nV/√Hz) to the first pass's formula with
       the tables' densities (8.95 nV/√Hz) within 20 % at tt/27 °C/1.2 V
   * - 9
     - fault builds re-size
     - A fault built through ``liagm size`` re-runs the refine, which takes
       minutes and can undo the fault.
     - medium
     - Fault builds call ``liagm render`` or ``liagm layout`` only.
     - partly closed (issue 3): the guard_ring_removed and centroid_broken
       entries of signoff/ra_cl.toml build with ``liagm layout`` alone;
       issue 5: ``liagm render`` and ``liagm opcheck`` are commands of
       their own, and the pfet_table entry has no build; open for
       tail_halved and miller_open, issue 12
   * - 10
     - unbounded counts
     - One .noise per table point and a bench grid over 27 points with 40
       samples would run past CI's hour on 2 cores.
     - medium
     - Noise on a sub-grid, counts fixed in kit.py and §11 of the plan,
       mismatch at tt only, ``minutes`` on every bench.
     - partly closed (issue 4): noise on a sub-grid of 2 VDS values by
       30 gm/ID points per L and finger width; ``liagm tables`` prints its
       run count and the points of every table, and doc/tables.md gives the
       wall time; issue 10: every [[bench]] of signoff/ra_cl.toml has
       ``minutes``, and a sign-off run holds 27 points of each of five
       benches plus 40 samples of ol (doc/benches.md section 1), and every
       ngspice run has one thread (doc/tables.md section 6); ``.ci/run`` of
       commit eaa906e on two cores took 915 s, the spec check 476 s of it
   * - 11
     - phase wrap and voided runs
     - A wrapped phase can read as a large margin under miller_open, and a
       measure that finds no crossing voids the run, which counts as a
       crash and not a catch.
     - high
     - Phase unwrapped from the lowest frequency, defined figures when there
       is no crossing, a run voided only by a real simulation failure.
     - closed (issue 10): liagm/bench/measure.py applies the rules of
       doc/benches.md section 2, and tests/test_measure.py holds them on
       ideal circuits of tests/cases/: a two-pole loop (45.08° by hand,
       45.081° measured), an unstable three-pole loop, a loop that never
       reaches 0 dB, a wrapped phase, a loop with positive feedback at DC, a
       loop that crosses down twice, first-order steps, both orders of the
       slower edge and a slow tail; a garbled or truncated waveform file
       fails. A fresh reviewer of issue 10 found the positive-feedback start,
       the second crossing, a settling band half as tight as row settle's
       words and a final value that a slow tail could shift; each is fixed
       and has its case
   * - 12
     - input CM window
     - The input CM lived only in the bench include, and a parent would reset
       INP and INN to VOCM. X - VSG1 moves by about 0.3 V over PVT, so no
       fixed input CM serves the 27 points.
     - high
     - An output pin VICM made by a replica of one pair half and its M3;
       benches tie the input CM to it; the pin table, symbol, LEF and
       datasheet state it.
     - partly closed (issue 10): VICM runs from 0.235 V at ss/-40 °C/1.08 V
       to 0.567 V at ff/125 °C/1.32 V, and the benches tie the input CM to
       it at every point (``make vicm-tolerance``, doc/benches.md
       section 5); ``liagm:bench:vicm_tolerance`` stays on signoff/pending
       because row settle is missed at the tolerance's ends
   * - 13
     - noise budget without the loads
     - The first budget counted the pair alone at 27 °C with gm1 2 mS; with
       M3, M4 and 125 °C the closed-loop-input noise is above row noise.
     - high
     - The budget redone at 125 °C with the loads, stage 2 and Cin tied to
       gm1, from the tables' noise density.
     - open, issue 11: the noise bench at 27 points gives 6.87 to
       12.66 nV/√Hz, over row noise at 3 points (12.66 at ff/125 °C/1.08 V,
       ``ra_cl:spec:noise/schematic``); the probe of §3 below shows the case
       on the kit's models
   * - 14
     - crossover and node X
     - X is a low-impedance node, so the effective compensation capacitance
       is Cc + (G1/gm5)(CL,eff + Cc); with Cc near 1 pF the loop crosses
       near 60 to 73 MHz, and without Cc it may still meet row pm, so
       miller_open may not fail row 2.
     - high
     - Cc from the full two-pole expression (about 0.2 to 0.3 pF);
       miller_open stands as a listed miss for row 2 if the design passes
       without Cc.
     - partly closed (issue 10): the loop bench at 27 points gives 90.2 to
       162.2 MHz with Cc 0.095 pF, and
       ``tests/test_bench.py::test_ugf_and_pm_agree_with_beta_times_the_open_loop_gain``
       holds it to β·A(f) (127.4 against 130.7 MHz, 61.0 against 63.9° at
       tt/27 °C/1.2 V); open, issue 12: the miller_open fault run
   * - 15
     - A1 without the pair's gds
     - At the pair's VSD of about 0.25 V, gm/gds of pfet_01v8_lvt is 4 to 7,
       so A1 is near 2, not 4, and stage 2 must give 470 to 650.
     - high
     - A1 = gm1/(gm3 + gds1 + gds4) from the tables at the worst corners,
       A2 at least 1000/min(A1).
     - partly closed (issue 5): the first pass computes A1 as written and
       prints it at all 27 points (1.58 to 1.96; 1.85 at ss/-40 °C/1.08 V
       and 1.69 at ff/125 °C/1.32 V in ``make ra_cl`` at commit e9fd6e0);
       closed (issue 10):
       ``tests/test_bench.py::test_a0_agrees_with_gm_and_gds_at_the_operating_point``
       (A1 1.81 and A2 1542 from one .op give 68.92 dB against the ol
       bench's 68.61 dB at tt/27 °C/1.2 V)
   * - 16
     - load noise factor
     - A plain M4 at gm/ID 5 lifts the noise factor to 2.8 at ss/125 °C, and
       a longer M4 is no quieter because of flicker noise.
     - high
     - M4 degenerated by about 0.8 kΩ is the baseline; a resistive bleed is
       the next way out.
     - partly closed (issue 5): M4 is degenerated by 0.2 V (556 Ω), and
       the DC table of ``make ra_cl`` at commit e9fd6e0 shows the CMFB
       output G4 at 0.871 V at ss/-40 °C/1.08 V with 133 mV left across
       MLM; issue 10: the noise bench at 27 points gives 6.87 to
       12.66 nV/√Hz, 3 points over row noise (open, issue 11)
   * - 17
     - input CM tolerance
     - At ss/-40 °C/1.08 V the pair and tail share VDD - X, about 0.41 V,
       which leaves an input CM window about 58 mV wide before the replica's
       offset.
     - medium
     - The tolerance is computed from the window with the replica's offset
       (about ±25 mV); a lower X or a low-VSD tail widens it.
     - partly closed (issue 10): ``make vicm-tolerance`` computes the window
       (-71.1 to +70.9 mV around VICM at ss/-40 °C/1.08 V, 142 mV wide
       because X sits lower than the plan assumed) and the replica's offset
       (σ 14.2 mV over 40 samples), which leave ±28.2 mV; a0 and cm_error
       are met at both ends at ss/-40 °C/1.08 V and ff/125 °C/1.32 V, settle
       is not (``liagm:bench:vicm_tolerance``, doc/benches.md section 5)
   * - 18
     - floorplan
     - The plan's floorplan still placed an NMOS pair in the middle, which
       would draw the wrong ring, and at 300 to 400 um per side one ABBA row
       would exceed 100 um.
     - medium
     - The pfet pair in an n-well of its own tied to TAIL, the replica
       alike, NMOS below, and the pair as a 2-D common-centroid array.
     - open, issue 12: LVS of ra_cl and the layout check on the 2-D array.
       ra_pair as drawn today still has its n-well at VDD. The check
       already handles several rows
       (``tests/test_check.py::test_two_row_arrays_with_a_common_centroid_pass``
       and ``test_two_row_arrays_without_one_fail``)

2. Review of the changed circuit
================================

The first pass of issue 5 changed the plan's circuit in three places: the
CM sense is a native differential-difference pair directly on SNSP, SNSN
and VOCM, the VICM replica lifts its pfet's source above a replica of X by
a resistor RX, and VBP comes from a plain pfet diode ("First-pass sizing
of ra_cl", section 1). One fresh reviewer read only the specification and the plan
with these changes, and ran seven short ngspice decks at test sizes of its
own choosing, committed in benches/probes/review_changed/ with the figures
of each run. It closed no loop in simulation. A figure marked (sim) below
comes from those decks. The table gives its five
findings and what the sized design of ``make ra_cl`` (commit e9fd6e0)
shows for each.

.. list-table::
   :header-rows: 1
   :widths: 3 14 30 7 24 22

   * - no.
     - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - 19
     - sense pair headroom and range
     - With pfet diode loads at 2.5 uA/um the native sense devices have
       5 mV of VDS at ss/-40 °C/1.08 V. At ±0.2 V per side, the ends of the
       0.8 V step, both pairs steer fully and the CM transconductance falls
       6 to 80 times, so the CM loop nearly opens at the ends of every
       full-scale step (sim, reviewer's sizes).
     - high
     - Loads at low density (MLS and MLR at L 1.2 um, gm/ID 14) are in the
       sized design. Degenerating each sense pair between split tails for a
       range beyond ±0.3 V is not done yet, because it multiplies the CM
       error of finding 20.
     - partly closed (issue 5): the DC table gives MSA2 and MSB2 11 mV and
       MSA1 and MSB1 29 mV of margin at ss/-40 °C/1.08 V, all in
       saturation; issue 10: rows settle and cm_pm miss at all 27 points on
       the step and loop benches (open, issue 17), and the degenerated
       sense is not built
   * - 20
     - CM error from bookkeeping
     - The CM loop settles where I5 = I8, so the output CM error is the
       missing DR current over the sense transconductance, which stage 2's
       gain does not reduce. With MLM at L 0.35 um its current strays by
       0.63 to 1.61 times, which gives 54 to 110 mV against ±25 mV (sim,
       reviewer's sizes); mismatch passes through the same lever.
     - high
     - MLR and MLM at L 1.2 um in the sized design. Gain in the CM path (a
       mirror-loaded sense driving G4 through a compensated stage), or a
       tracking fixed part of I4 with a small CMFB trim, is the next step.
     - partly closed (issue 5): the 27-point DC table gives an output CM
       offset of -11.8 to +13.2 mV without mismatch; issue 10: on the ol
       bench row cm_error is met at 27 points (-12.0 to +12.2 mV) and row
       cm_error_mc over 40 samples (-14.8 to +13.6 mV) on the schematic;
       the lever through the sense's transconductance stays, and gain in
       the CM path is left to issues 11 and 17
   * - 21
     - G4 pole against the CM crossover
     - M4D, degenerated, has about a quarter of its gm and drives the
       gates of M4P and M4N, 2n times its size. The G4 pole sits at 30 to
       34 MHz for n = 20 (sim, reviewer's sizes), below the CM crossover
       that the sense's transconductance implies, so row cm_pm fails.
     - high
     - Not fixed: the sized design has n = 38 (M4D 2 fingers, M4 76),
       which puts the pole lower still. A capacitor across R4D, or a
       smaller CMFB share of I4, are the fixes to try against the loop
       bench.
     - open, issue 17: row cm_pm on the loop bench misses at all 27 points
       (-69.4 to -53.8°, ``ra_cl:spec:cm_pm/schematic``)
   * - 22
     - replica VSD from a difference
     - MRA feeds both RX and M1R, so I3R = I(MRA) - I(MRS). At 1/40 of the
       pair and of M3 each, an error in I(MRA) reaches VSD1 five times
       over, and VSD1 ran from 0.08 V (ss/-40 °C/1.08 V, pair out of
       saturation) to 0.44 V (ff/125 °C/1.32 V) (sim, reviewer's sizes).
     - high
     - M1R runs at 1/160 of a pair half and M3R at 1/6 of M3, so RX carries
       about five times M1R's current, and MRA is at L 2 um.
     - closed (issue 5): ``liagm dc build/ra_cl`` prints VSD1 at every
       point, 0.231 to 0.333 V over the 27 points, the pair in saturation
       at all of them (40 mV least margin, ff/125 °C/1.08 V)
   * - 23
     - plain diode bias spread
     - MBP sits at VSD = VSG while M8 sits near 0.2 V and M0 at
       VDD - X - VSD1, so at L 0.35 um the copies stray by 0.60 to 1.21 of
       their ratio over the corners; stage 2 loses 13 % at -40 °C and gains
       11 to 20 % at 125 °C, which takes row idd to 1.46 to 1.5 mA. The
       resistor-set cascode drops follow res_high_po's +14 % and -15 %
       corners (sim, reviewer's sizes).
     - medium
     - The source family is at L 2 um in the sized design. A reference at
       matched VSD (a wide-swing cascode does not fit: VSG of MBP falls to
       0.29 V at ff/125 °C) is left to the refine.
     - partly closed (issue 5): the DC table's idd at 1.2 V runs from
       1.256 mA (ss/-40 °C) to 1.495 mA (ff/125 °C), with each corner's
       res and cap files; open, issue 11: row idd with margin at 125 °C

3. Cases run on the kit's models
================================

Two cases of the second round were first filed from a reading of the plan
alone (findings 12 and 13 above). Each was then run as the shortest
simulation that shows it, on probe decks in benches/probes/ whose circuits,
commands and full tables are in the note beside them. The probes carry a
pair of their own (W 2 um by 160 fingers per side, L 0.35 um, well at
TAIL), because ra_pair as drawn is smaller and has its well at VDD. The
table below gives each case's figures and whether it held for the plan as
it was written when the case was filed.

.. list-table::
   :header-rows: 1
   :widths: 14 42 20 24

   * - case
     - figures
     - run
     - held for the plan
   * - input CM missing from the interface (finding 12)
     - At ss/-40 °C/1.08 V an input CM at VOCM (0.54 V) leaves the tail a
       VSD of 21 mV and 178 uA against 784 uA at 0.25 V. The usable input
       CM (VSD1 ≥ 0.20 V, VSD0 ≥ 0.15 V) is 0.210 to 0.295 V there and
       0.550 to 1.070 V at ff/125 °C/1.32 V, which do not overlap.
     - ``liagm sim benches/probes/input_cm.sp --corner ss`` and
       ``--corner ff``
     - yes. The VICM pin of the present plan answers it if the replica
       tracks at least 0.3 V over PVT, which stays open as
       ``liagm:bench:vicm_tolerance`` (issue 10)
   * - noise budget without the loads (finding 13)
     - At 125 °C/1.08 V with gm1 2.04 to 2.11 mS per side and a plain M4
       the closed-loop-input noise of stage 1 alone is 15.0 (tt) and 14.5
       (ss) nV/√Hz against the 12 of row noise. At the plan's 0.8 mA with M4
       degenerated by 0.8 kΩ it is 10.4 and 10.1 nV/√Hz.
     - ``liagm sim benches/probes/stage1_noise.sp --corner tt`` and
       ``--corner ss``
     - yes. The degenerated M4 at 0.8 mA leaves 13 to 16 % for the tail,
       stage 2, the CMFB and extraction; row noise stays open as
       ``ra_cl:spec:noise`` (issues 5 and 10)

The probes leave out what the note in benches/probes/ lists: the noise case
was not run at ff or below 125 °C, its Cin omits the Miller share of cgd, and
its tail, CMFB loop and degeneration resistor are ideal; the input CM case
holds M4 at a fixed share of the side current, so X falls as the tail
starves.

4. Third round: the sized circuit
=================================

The third round was held after the first-pass sizing landed, on the
netlist that ``make ra_cl`` renders at commit 3676d70. Its findings came
from a loop-gain probe at the gates, a closed-loop .noise, ``liagm size``
on spec variants and one fresh reviewer who simulated the circuit at limits
and mode changes. The table gives each finding and what the benches of
issue 10 show for it. A figure named "loop bench", "ol bench" or "step
bench" comes from ``signoff run signoff/ra_cl.toml`` on the schematic,
doc/benches.md section 3.

.. list-table::
   :header-rows: 1
   :widths: 3 14 30 7 24 22

   * - no.
     - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - 24
     - CM loop unstable
     - Broken at the sense pins the CM loop has 66 dB at DC and crosses
       near 58 MHz with -45 to -62° of margin, and a 2 ns CM pulse grows
       into a ±0.5 V oscillation. DR and G4 add poles below the CM
       crossover.
     - high
     - CM loop gain and inner poles sized in the first pass, ≥ 45° at every
       point with its crossover below the differential one; a kick bench.
     - closed by issue 17: the sense now drives a slow sink M4 (about
       92 % of the CM current, with a MOS capacitor behind 600 Ω on G4) and a
       small fast sink M4C, and the first pass models the CM loop with both
       paths and the second CM path (section 5, rows 33 and 34). The loop
       bench gives 54.0 to 60.3° at 27 points, crossing at 17 to 36 MHz,
       below the differential crossover everywhere; the kick bench holds at
       five points (``make startup``)
   * - 25
     - power-up
     - With VDD and IBIAS ramped in 1 us or 10 ns the output CM ends 59 to
       529 mV from VOCM at five points, and VBP stays near VDD for about
       1 us after a 10 ns ramp.
     - high
     - A start-up path with no ideal element; a powerup bench.
     - closed by issue 17: MSU pulls VBP down until VBNC rises (MSK, MSW);
       the powerup bench holds at its ten runs (``make startup``). The bench
       holds the summing-node CM through 1 mS until 15 us, as the parent's
       reset does (rows 34 and 41)
   * - 26
     - step at the swing's edge
     - The 0.8 Vpp step never settles in 60 ns, and at its peaks M5 leaves
       saturation and the summing-node CM leaves the pair's window.
     - high
     - Fixed by 24; then the headroom of the plan's section 2.3 holds.
     - open, issue 11: with the CM loop stable, 15 of the 27 points settle
       (9.6 ns at best); 12 still print the whole 60 ns window, the 1.08 V
       points among them, because each step moves the output CM by tens of
       mV beyond the fast sink's range and the slow path restores it over
       about 1 us (row 40; ``ra_cl:spec:settle/schematic``)
   * - 27
     - bias headroom
     - MB3 has 9 mV and the sense devices 11 mV of VDS - Vdsat at
       ss/-40 °C/1.08 V.
     - medium
     - ≥ 50 mV on every device not diode-connected at 27 points.
     - partly closed by issue 17 (`liagm dc`, build/ra_cl/dc.md): at
       ss/-40 °C/1.08 V MB3 has 62 mV (M8's VSD lowered to 0.20 V) and
       MSA1 and MSB1 have 56 mV, but MSA2 and MSB2 have 41 mV and MSA3 and
       MSB3 38 mV (row 39)
   * - 28
     - idd margin
     - 1.495 mA at ff/125 °C/1.2 V, 0.3 % under row idd.
     - medium
     - The refine minimises idd with margin; constant-gm bias and the load
       share move current.
     - open, issue 11: after issue 17 the ol bench gives 1.209 to 1.471 mA
       at the 9 points of row idd, met on the schematic with 1.9 % margin
   * - 29
     - no junctions
     - The netlist has no AD, AS, PD or PS, so no drain or source junction
       is simulated; with them the crossover fell 12 to 14 %.
     - high
     - AD, AS, PD and PS as drawn in every netlist; junctions in the first
       pass.
     - closed by issue 18: every MOS instance of ra_cl, ra_pair and
       ra_mirror carries AD, AS, PD and PS from the rows the primitives
       draw, and the first pass counts them from junction tables. The
       drawn junctions took 6.0 % off the loop bench's crossover at
       tt/27 °C/1.2 V, ff/125 °C/1.08 V and ss/-40 °C/1.32 V (doc/sizing.md
       section 4.1); tests/test_junctions.py holds the drawn diffusion of
       ra_pair and ra_mirror, read from their GDS by net, to the netlists,
       and one finger's capbd to the card
   * - 30
     - crossover model
     - The first pass's ugf is 5 to 13.5 % high and its pm up to 3.2° high
       against the loop probe.
     - high
     - Crossover and pm model held to the loop bench within 5 % and 2°.
     - issue 18, met at two of three points: at tt/27 °C/1.2 V and
       ss/-40 °C/1.32 V the first pass is within 3.2 % and 1.8° of the loop
       bench, at ff/125 °C/1.08 V within 0.5° but 10.5 % high (94.9 against
       85.9 MHz), a listed miss (section 6, row 57); tests of
       tests/test_bench.py hold the model to the bench at all three
   * - 31
     - crossover spread
     - Under constant bias currents the loop crosses at 90 MHz at
       ff/125 °C/1.08 V and 163 MHz at ss/-40 °C/1.32 V.
     - medium
     - A constant-gm reference as a way out; the refine moves the load share
       and the pair's VSD.
     - open, issue 11: the loop bench gives the same ends, 90.2 and
       162.2 MHz
   * - 32
     - silent sizing
     - ``liagm size`` exits 0 on predicted misses, and a few bad inputs end
       in errors that name nothing to change.
     - medium
     - Figures marked against their rows, a summary of predicted misses,
       errors that name what to change.
     - closed by issue 18: ``liagm size`` marks each row met or missed by
       how much, names the variables at a bound and ends with the rows
       predicted to miss; a --vdd off the supplies and a density that puts
       a device off the tables are errors that name the key to change;
       tests/test_size_messages.py

5. Fourth round: the CM repair
==============================

The CM loop and the start-up path were rebuilt for issue 17. Rows 33 to 42
came from the runs made while sizing the repair (``liagm size`` on spec
variants, the loop, ol, step, powerup and kick benches, and 40-seed
mismatch runs of the ol bench at tt/27 °C/1.2 V). Rows 43 to 50 came from
one fresh reviewer who was given only the specification and the changed
plan (doc/sizing.md section 1) and simulated single devices and small
circuits on the kit's models, not the block. No limit was eased. A figure
named "loop bench", "ol bench" or "step bench" comes from ``signoff run
signoff/ra_cl.toml`` on the schematic (doc/benches.md section 3).

.. list-table::
   :header-rows: 1
   :widths: 3 14 30 7 24 22

   * - no.
     - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - 33
     - second CM path, named
     - With the summing nodes floating their CM follows the outputs through
       cfb, TAIL follows it, and M0's gds and drain capacitance take current
       from X: positive feedback beside the sense. At tt/27 °C/1.2 V the loop
       bench reads 57.4° with the summing nodes floating and 64.9° with their
       CM held through 1 mS; the first pass predicts 61.1° and 67.2°
       (``python -m pytest tests/test_bench.py``, build/bench_check).
     - high
     - Modelled in the first pass (circuit.cm_loop) and counted in the CM
       margin; sizing.json also gives the margin without it.
     - test_the_second_cm_path_costs_margin (held minus floating above 3°),
       test_first_pass_cm_loop_holds_against_the_loop_bench_at_tt (both
       margins within 5°), tests/cases/loop_held.sp
   * - 34
     - relaxation with floating summing nodes
     - An intermediate sizing, powered up at ss/-40 °C/1.08 V with the
       summing-node CM held through only 10 uS, ended in a CM swing of about
       0.1 to 1 V with a period of 230 to 270 ns: the summing nodes followed
       the outputs and M0 left saturation. Raising the pair's VSD to 0.275 V
       brought it back on the final sizing, and with it a step at
       tt/27 °C/1.2 V that no longer settled.
     - high
     - The pair's VSD stays at 0.26 V. The powerup bench holds the
       summing-node CM through 1 mS until 15 us, as the parent's reset
       switches do; a 10 uS hold for the whole run is kept as a test.
     - test_ra_cl_powers_up_at_ss_cold_with_the_summing_nodes_held_weakly_throughout
       (holds on the final sizing); the powerup bench at ten runs
   * - 35
     - slow path alone
     - Without RCG a scratch netlist of the repair powered up at
       ss/-40 °C/1.08 V into a CM relaxation with a period of about 4 us,
       and with 300 Ω to 1 kΩ it settled. The mechanism was not isolated
       (row 46).
     - medium
     - RCG = 600 Ω in series with CG4; the margin it costs is in the loop
       bench's figures.
     - the powerup bench at ten runs; open as row 46. Issue 24 removed
       the slow path, CG4 and RCG (section 7)
   * - 36
     - sense split off balance
     - Rounding gave one finger on the output side of each sense half and
       one on each VOCM half, so the VOCM side had twice the output side's
       width: about +40 mV of output CM offset at every point.
     - high
     - The first pass gives the output side an even count and each VOCM
       half half of it.
     - test_the_sense_halves_match_its_output_side, until issue 24
       replaced the split sense; its successor is
       test_the_cm_amplifier_halves_match
   * - 37
     - pfet loads at ff/125 °C
     - MLR carries DR at a VSD of only about 0.12 V at ff/125 °C/1.32 V, so
       MLM's current runs about 35 % above MLR's, and a lower density of the
       loads (gm/ID 17.5) put the output CM offset at +37 to +41 mV there.
     - high
     - Loads at gm/ID 16, and MLM's fingers trimmed to 0.93 of their design
       count (slow_trim), which centers the offset: the ol bench gives -7.5
       to +19.2 mV at 27 points.
     - row cm_error on the ol bench at 27 points; issue 24 removed the
       loads and the trim (-5.4 to -0.9 mV after, section 7)
   * - 38
     - offset under mismatch
     - With one finger of M4D and a 2/1/1 sense the output CM spread by
       σ = 11.5 mV over the 40 seeds, worst -35.9 mV (``signoff run`` on
       that netlist). Scratch ol runs at tt/27 °C/1.2 V over the same 40
       seeds, each with ``mult`` set to 1e6 on every device outside one
       group so that only that group's mismatch remains, gave: the natives
       7.1 mV, MLR and MLM 4.9 mV, MB2 3.8 mV, M4D 3.6 mV, the sense tails
       2.7 mV and MBP 2.1 mV.
     - high
     - A 6/3/3 sense (gm/ID 21) and the IBIAS mirrors at gm/ID 19: σ
       7.8 mV, worst -18.8 mV.
     - row cm_error_mc (40 seeds)
   * - 39
     - sense headroom
     - At ss/-40 °C/1.08 V MSA2 and MSB2 keep 41 mV and MSA3 and MSB3 38 mV of
       VDS - Vdsat, short of the 50 mV of row 27. The larger natives of
       row 38 sit about 15 mV higher.
     - medium
     - None yet: a lower load VSG costs accuracy at ff/125 °C (row 37), a
       smaller sense costs mismatch (row 38).
     - listed miss of issue 17; the first pass's DC table. Issue 24
       removed these devices; the new sense's least room is row 75
   * - 40
     - CM tail of a step
     - A 0.8 V differential step moves the output CM by tens of mV (class-A
       slewing), more than the fast sink's range, and the slow path restores
       it over about 1 us; 12 of 27 points print the whole 60 ns window.
     - high
     - Open (issue 11): a larger fast share or a class-AB output.
     - ``ra_cl:spec:settle/schematic``; issue 24 removed the slow and
       fast paths, and what remains is row 61
   * - 41
     - start-up current
     - MSU pulls VBP to VSS, so until VBNC rises every VBP-driven pfet
       carries several times its nominal current.
     - medium
     - None yet; the powerup bench shows the ramp ends at the operating
       point at five points. The surge was not measured.
     - open (row 48)
   * - 42
     - opcheck under the planted fault
     - With every nfet look-up reading the pfet table, M4CP's L of 0.25 um
       lay below that table and opcheck stopped with an error, so the fault
       was not caught as a failed comparison.
     - medium
     - A device the tables cannot place is a miss that no list covers.
     - test_a_device_the_tables_cannot_place_is_recorded_not_raised; the
       faults check of ``signoff run``
   * - 43
     - native headroom (reviewer)
     - From device runs the reviewer expected the native VDS at
       ss/-40 °C/1.08 V to lie between -0.01 and 0.16 V.
     - high
     - The block's .op gives 38 to 56 mV of margin on the natives there.
     - row 39; the first pass's DC table
   * - 44
     - trim and mismatch (reviewer)
     - The copy/diode ratio of a pfet mirror runs from 0.87 to 1.22 over
       corners at the loads' VSD; the trim only centers that spread.
     - high
     - Agreed: the spread remains (row 37).
     - row cm_error at 27 points
   * - 45
     - split raises the sense offset (reviewer)
     - A split VOCM side gave σ 4.89 mV against 2.84 mV unsplit in the
       reviewer's 40-seed pair run; a 90/10 split would cost 1.10 times.
     - medium
     - Not tried: the fast half's pole at DF would fall about five times.
     - closed by removal: issue 24 has one CM path (section 7)
   * - 46
     - RCG's role (reviewer)
     - RCG is 0.8 % of CG4's impedance at 0.25 MHz, so it cannot be the
       linear cure of a 4 us relaxation; G4 slewing through M4D alone while
       the fast sink is saturated may be.
     - medium
     - Open: reproduce row 35 and name its mechanism.
     - closed by removal: issue 24 removed CG4 and RCG (section 7)
   * - 47
     - positive CM path over PVT (reviewer)
     - M0's VSD is about 0.19 V at ss/-40 °C/1.08 V, so its gds is larger
       there, and the n-well of the pair will load TAIL after extraction.
     - medium
     - The loop bench measures the CM margin with the path closed at 27
       points; its own loop gain is not reported. Row 34 shows the cost of
       less M0 headroom.
     - loop bench at 27 points; open for the extracted netlist (issue 12)
   * - 48
     - start-up surge (reviewer)
     - A VBP-biased pfet with its gate at 0 V draws 7 to 18 times its
       nominal current; MSW conducts at the operating point.
     - medium
     - Open: clamp VBP rather than pull it to VSS; report SU and MSW's
       current at 27 points.
     - open
   * - 49
     - doublet and settling (reviewer)
     - The doublet leaves a CM tail of about 127 ns at 3 to 8 % of the CM
       error.
     - medium
     - Agreed; seen as row 40.
     - ``ra_cl:spec:settle/schematic``; issue 24 removed G4's
       capacitor, and RZ with CZ now sets the amplifier's zero
   * - 50
     - noise and current of the change (reviewer)
     - The fast sink adds noise and the start-up and sense add current.
     - low
     - The noise bench gives 12.94 nV/√Hz at ff/125 °C/1.08 V against
       12.66 before the change; idd fell to 1.471 mA.
     - rows noise and idd at 27 points
   * - 51
     - CM offset model
     - The first pass predicts an output CM offset of +0.6 to +12.5 mV over
       the 27 points, while ``liagm dc`` gives -8.0 to +19.3 mV; the largest
       difference is 19.9 mV at ss/-40 °C/1.08 V (+11.9 against -8.0 mV).
       The first pass does not model the loads' loss of saturation at
       ff/125 °C, and the trim of row 37 was set from the simulated spread.
     - medium
     - None yet; the ol bench is the figure for row cm_error.
     - open: issue 18 did not touch the offset model. On the design of
       commit 7820a0b the first pass gives +0.7 to +12.6 mV and the ol
       bench -7.4 to +19.4 mV, 18.6 mV apart at ss/-40 °C/1.32 V. After
       issue 24 the first pass gives -1.0 to -0.6 mV and the ol bench -5.4
       to -0.9 mV, 4.6 mV apart at ss/125 °C/1.08 V, where MCA is out of
       saturation (row 75)

6. Fifth round: junctions and the crossover model
=================================================

Issue 18 put the drawn junctions into every netlist and held the first
pass's crossover to the loop bench. Rows 52 to 58 came from the runs made
on the way: the loop, step and ol benches on the netlists of each step,
the first pass evaluated on fixed sizes against them, a swing run at
ff/-40 °C/1.32 V, and the layout test of tests/test_junctions.py. A
figure named "loop bench", "ol bench" or "step bench" comes from
``signoff run signoff/ra_cl.toml`` on the schematic of commit 7820a0b
(doc/benches.md section 3.1). No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 3 14 30 7 24 22

   * - no.
     - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - 52
     - junctions, crossover model and silent sizing (the finding of rows
       29, 30 and 32)
     - The netlists had no AD, AS, PD or PS; the first pass's crossover
       ran 5 to 16 % above the loop bench and its margin up to 3.3° above;
       ``liagm size`` marked nothing and named nothing to change.
     - high
     - Junctions from one function of the primitive's geometry in every
       netlist and in the first pass; the model gained each cascode's
       output admittance over frequency, the Miller effect of cgd1 on the
       input and of cgd5 on X, and the tables' cdd lost the junction that
       the junction tables now give at each device's own bias. The CM
       model gained its own divider, cfb/(cfb + csamp + cgd1), and the
       sense's source node.
     - tests/test_junctions.py; the crossover tests of tests/test_bench.py;
       tests/test_size_messages.py; doc/sizing.md section 4.1
   * - 53
     - settling hangs on one finger of MLM
     - Re-sized with the junctions, MLM came out at 24 fingers (slow_trim
       0.93): the output CM sat 6.7 mV low at tt/27 °C/1.2 V and the step
       there printed the whole 60 ns window; at 25 fingers it sits 2.4 mV
       low and settles in 14.4 ns, at 26 in 13.8 ns (ol and step benches
       on netlists rendered from copies of the sizing.json with MLM set to
       each count).
     - high
     - slow_trim 0.96, so MLM is 25 again. The cause, the step's CM tail
       beyond the fast sink's range, stays open with row 40.
     - the step bench at 27 points; ``ra_cl:spec:settle/schematic``.
       Issue 24 removed MLM and its trim (rows 61 and 66 to 68)
   * - 54
     - swing read from one noisy step
     - At ff/-40 °C/1.32 V row swing read 0.036 Vpp on an intermediate
       sizing: the input moves a few uV a step, near the solver's
       tolerance, and one step's gain read 60 % high beside one 30 % low.
     - medium
     - The swing measurement takes the median of each step's gain and its
       two neighbours. On the design of commit 7820a0b the point reads
       0.980 Vpp, against 0.927 Vpp with the solver's tolerances tightened
       to reltol 1e-7 (doc/benches.md section 3.1).
     - test_swing_ignores_one_noisy_step_near_the_middle (both orders)
   * - 55
     - output branch against row idd
     - With the junctions counted the first pass's passes end at 207 uA
       per output branch, where it predicts 1.522 mA at ff/125 °C/1.2 V.
     - medium
     - stage2_ua is bounded at 186 uA, which ``liagm size`` names as a
       bound; the crossover it would buy is left to the refine (issue 11).
     - row idd at 27 points (1.472 mA, ol bench)
   * - 56
     - dummy gate edges
     - The strip edges along the row-end dummies stay in the PS of the
       devices beside them and are charged at the field sidewall's rate:
       TAIL of ra_pair is about 1.2 fF (8 %) short of its junction at zero
       bias.
     - low
     - None: it is 0.1 % of TAIL's capacitance in ra_cl, and VSS, the
       other dummy net, is also the body.
     - tests/test_junctions.py (drawn against netlist by net)
   * - 57
     - crossover model at ff/125 °C/1.08 V
     - The first pass puts the crossover at 94.9 MHz against 85.9 MHz on
       the loop bench. Its DC point has M5 10 mV nearer triode and the
       pair's VSD 13 mV wider than the simulation's; with the gm and gds
       of one .op of the loop bench put into the model it is still about
       5 % high.
     - medium
     - Open: the rest of the gap was not isolated.
     - test_first_pass_crossover_holds_against_the_loop_bench_at_ff_hot
       (listed miss)
   * - 58
     - second CM path after the junctions
     - M0's drain junction (about 1.5 pF on TAIL) deepened the second CM
       path: the least CM margin on the loop bench fell from 53.98° to
       48.49° (tt/125 °C/1.32 V), and at tt/27 °C/1.2 V the path costs
       11.3° against 7.5° before.
     - medium
     - None yet; row cm_pm holds. The pair's n-well will add to TAIL after
       extraction (row 47).
     - row cm_pm at 27 points; test_the_second_cm_path_costs_margin

7. Sixth round: the linear CM sense
===================================

Issue 24 replaced the CM sense. Rows 59 to 65 are the findings of the
fourth round of the plan's review ("Design review of the liagm plan",
fourth round), held on the design of commit 71d0503; their failing cases
are those of that round, and the figures before the change were measured
again here with the project's decks (``liagm cmswing`` of build/ra_cl at
71d0503, and the loop and ol benches with the servo holding ``vtarget``
at 0 and +0.4 V, run by liagm/bench/run.py). Rows 66 to 79 came from the
runs made while choosing and sizing the new sense (``liagm size`` on spec
variants, the loop, ol and step benches on their netlists, and
``signoff run signoff/ra_cl.toml --only spec``). Rows 80 onward came from
one fresh reviewer who was given only the specification and the changed
plan (doc/sizing.md section 1) and worked by hand calculation. A figure
named "after" comes from the ``signoff run signoff/ra_cl.toml --only
spec`` of the final design (doc/benches.md section 3.1). No limit was
eased.

.. list-table::
   :header-rows: 1
   :widths: 3 14 30 7 24 22

   * - no.
     - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - 59
     - CM sense saturates with the signal
     - With the output held at +0.4 V the native sense pairs were steered
       off: CM loop gain 66.3 to 37.5 dB and cm_pm 51.9° to 3.2° at
       tt/27 °C/1.2 V, 65.0 to 31.1 dB and 55.2° to -40.8° at
       ss/-40 °C/1.08 V (loop bench, 71d0503).
     - high
     - Native source followers on SNSP and SNSN, a 50 kΩ mean between
       them, and one folded-cascode amplifier against a matched reference
       follower on VOCM ("First-pass sizing of ra_cl", section 1.2). After:
       84.4 dB and 52.9° at rest, 87.6 dB and 54.8° at +0.4 V (tt/27 °C/1.2
       V); 78.7 dB and 50.3°, 75.9 dB and 52.3° (ss/-40 °C/1.08 V).
     - closed: row cm_pm_swing at 54 values, least 51.33°
       (ss/-40 °C/1.32 V, -0.4 V); doc/figures/cm_swing.png
   * - 60
     - CM error at full-scale output
     - Output CM error with the output held at +0.4 V: -47.6 mV at
       tt/27 °C/1.2 V, -99.6 mV at ss/-40 °C/1.08 V, +106.3 mV at
       ff/125 °C/1.32 V (ol bench, 71d0503).
     - high
     - As row 59. After: -5.5, -6.4 and -5.6 mV at the same three points;
       the followers' second-order term lowers the sensed mean by a few
       millivolts at the ends (row 74).
     - closed: row cm_error_swing at 54 values, -8.8 to -5.1 mV
   * - 61
     - settling hangs on the CM offset
     - 33 of 40 mismatch samples over 15 ns at tt/27 °C/1.2 V, and 13 of
       27 points over on the schematic, 9 of them for the whole 60 ns
       window (``signoff run --only spec``, 71d0503).
     - high
     - The MLM trim went with the old sense. After: settle_mc 2 of 40
       samples over (10.44 to 19.12 ns), settle 12 of 27 points over
       (9.25 to 24.83 ns), none for the whole window. The points that
       still miss are the nine at 125 °C and the three at 27 °C/1.08 V:
       class-A slewing of the 0.8 V step dips the output CM by about
       120 mV; at five of them a device of the output stack is out of
       saturation at the step's peak (stack_margin_mv -39.5 to -0.6 mV,
       row 80), and at ff/125 °C the crossover is lowest (88.3 and
       95.4 MHz).
     - improved, open (issue 11): ``ra_cl:spec:settle/schematic``,
       ``ra_cl:spec:settle_mc/schematic``
   * - 62
     - output-stack headroom at the step's ends
     - a0 with the output held at +0.4 V: 50.08 dB at tt/27 °C/1.08 V and
       42.18 dB at tt/125 °C/1.08 V (ol bench, 71d0503).
     - medium
     - M6 at gm/ID 18, M5 at a VDS of 0.17 V, M7 at gm/ID 14 and L 1.2 um;
       M8 keeps its 0.20 V. ``liagm dc`` prints each device's margin at the
       step's ends beside the one at zero, and the step bench's post prints
       the least margin at the step's peaks (stack_margin_mv). After: a0 at
       +0.4 V 55.37 and 48.78 dB at the same points. At -40 and 27 °C every
       device keeps 50 mV but M8 at ff/-40 °C/1.08 V (49 mV) and
       ff/27 °C/1.08 V (38 mV); at 125 °C M6 keeps 30 to 55 mV, M7 1 to
       18 mV and M8 21 to 65 mV. At 125 °C a pfet does not come below
       about 0.12 V of Vdsat at a width this block carries.
     - partly met, listed miss (issue 11): "First-pass sizing of ra_cl",
       sections 1.5 and 5; tests/test_measure.py (stack margin)
   * - 63
     - sizing at every bound
     - The first pass ends with the pair at 450 uA, stage 2 at 186 uA and
       Cc at 0.05 pF, each at its bound.
     - medium
     - None here: the same three bounds hold after the change
       (sizing.json at_bound). The refine is issue 11.
     - open (issue 11)
   * - 64
     - area over the stretch row
     - Gate area 0.0221 mm² at 71d0503 (sum of W·L·fingers of
       sizing.json).
     - medium
     - None here. After: 0.0205 mm² of gate, CZ's 10 pF MOS capacitor
       included; the MIM, resistors, wells and routing come with the
       layout.
     - open (issues 11 and 12)
   * - 65
     - VICM drive
     - 51 kΩ out of VICM at tt/27 °C/1.2 V; no bench loads the pin.
     - medium
     - The ol bench prints zvicm_kohm at 100 kHz: 51.48 kΩ at
       tt/27 °C/1.2 V against 54.4 kΩ by hand from the replica's gm and
       gds. doc/benches.md section 5 states what a parent that resets its
       summing nodes to VICM must add. A bench under a switched load was
       not built.
     - test_vicm_impedance_agrees_with_the_replica_by_hand (15 %); open:
       the switched-load bench
   * - 66
     - averaged outputs: the resistors' plates
     - res_high_po pair (2 MΩ each) from SNSP and SNSN to CMS with a 50 fF
       MIM across each: the plates put about 37 fF on CMS at each end, so
       a fast CM move reaches CMS at 0.51 of its DC share and the rest over
       130 ns. settle over at 24 of 27 points (9 at the whole window) and at
       40 of 40 samples; a0 1.5 dB lower at tt/27 °C/1.2 V (scratch sizing
       of this change, signoff run --only spec).
     - high
     - Rejected for the followers of row 59.
     - "First-pass sizing of ra_cl", section 1.2
   * - 67
     - degenerated pairs: tail mismatch
     - Two native pairs, each degenerated between two tails to ±0.3 V: the
       tails' current mismatch reaches the output CM times the linear
       range, about 13 mV a tail at σ(I)/I 4.4 %; with longer tails at
       ss/-40 °C/1.08 V the pairs ran out of tail and the loop settled
       190 mV low (scratch sizing, ol bench).
     - high
     - Rejected.
     - "First-pass sizing of ra_cl", section 1.2
   * - 68
     - five-transistor amplifier into G4
     - With a simple mirror-loaded amplifier driving G4 the CM loop
       latched at ff/125 °C/1.32 V: output CM +217 mV (scratch sizing, ol
       bench). G4's range did not reach M4's gate there.
     - high
     - A folded-cascode amplifier, whose output range spans the NMOS
       mirror's VGS to VBPC.
     - row cm_error at 27 points (-5.4 to -0.9 mV); the powerup bench at
       ten runs
   * - 69
     - the bleed sized at its own VDS
     - Sized at the member's own VDS like the other families, the bleed
       came out 7 % strong, about 20 uA over its 286 uA, and M4 (69 uA by
       design) lost that much of its own (``liagm size``, opcheck).
     - high
     - The bleed is sized from M2D by its current ratio
       (first_pass.DEGENERATED).
     - ``liagm opcheck build/ra_cl`` with no miss and an empty known-miss
       list
   * - 70
     - passives at their nominal value over corners
     - The first pass read every resistor and the Miller capacitor at
       their nominal value at every corner, while the kit moves
       res_high_po's sheet and the MIM's density by corner.
     - medium
     - at_rescap scales each resistor and Cc by the corner's data (kit.py's
       copy of the corner files).
     - test_passives_at_a_corner_agree_with_the_corner_files,
       test_at_rescap_moves_the_resistors_and_the_miller_capacitor_as_the_corner_does,
       test_the_corner_data_match_the_corner_files
   * - 71
     - first-pass CM model with the summing nodes held
     - At tt/27 °C/1.2 V the first pass puts the held CM margin 5.3° above
       the bench (69.3 against 64.0°); its phase falls behind the bench's
       by about 4° at 20 MHz and 10° at 50 MHz. The margin with the nodes
       floating holds within 3°.
     - low
     - None yet: the lag is not carried by a modelled node.
     - test_first_pass_held_cm_loop_holds_against_the_loop_bench_at_tt
       (listed miss)
   * - 72
     - first-pass differential margin at ff/125 °C/1.08 V
     - The first pass puts the margin 2.6° above the loop bench there
       (70.9 against 68.3°) while its crossover holds within 0.2 %; before
       the change it was 0.5° below.
     - low
     - None yet.
     - test_first_pass_margin_holds_against_the_loop_bench_at_the_spread_corners[ff_hot]
       (listed miss)
   * - 73
     - differential margin at the fast corner
     - Row pm: least 57.98° and 5 points under before, 56.63°
       (ss/-40 °C/1.32 V) and 9 points under after; ugf there 155.6 to
       156.7 MHz.
     - medium
     - None here. The output stack's change (M6 at gm/ID 18, M7 at L
       1.2 um) and the lighter output load (the followers' gates instead of
       the sense pairs) moved the non-dominant poles; the share of each was
       not isolated. The crossover spread is the refine's.
     - ``ra_cl:spec:pm/schematic`` (issue 11)
   * - 74
     - followers' second-order CM term
     - The followers' VGS moves with their current, so the sensed mean
       falls by a few millivolts at the ends: the output CM moves from
       -5.4 to -8.8 mV at worst between zero and ±0.4 V.
     - low
     - None: within row cm_error_swing with 16 mV to spare.
     - row cm_error_swing at 54 values
   * - 75
     - the amplifier's output cascode at 1.08 V
     - MCA is out of saturation at six of the nine 1.08 V points (tt/27
       and 125 °C, ss/-40, 27 and 125 °C, ff/125 °C), worst -84 mV at
       ss/125 °C/1.08 V, where G4 sits near the top of the folded cascode's
       range (``liagm dc build/ra_cl``).
     - medium
     - None yet: the amplifier's gain falls there, and row cm_error holds
       (-5.4 mV at ss/125 °C/1.08 V). A lower VBPC or an M4 with a lower
       VGS would give it room.
     - listed miss (issue 11): "First-pass sizing of ra_cl", section 5
   * - 76
     - VICM tolerance
     - The spread of VICM over the 40 seeds rose from 14.82 to 17.52 mV:
       the new devices shift which values the seeds draw for the replica.
       The tolerance fell from ±10.1 to ±2.4 mV (``liagm vicm build/ra_cl
       --jobs 7``).
     - medium
     - None yet; the window itself is unchanged within 0.4 mV.
     - ``liagm:bench:vicm_tolerance``;
       test_replica_offset_agrees_with_its_devices_mismatch (listed miss)
   * - 77
     - CM offset under mismatch
     - Row cm_error_mc: σ 8.24 mV over the 40 samples, -14.9 to +14.6 mV
       (-18.7 to +12.9 mV before).
     - low
     - None: met with 10 mV to spare. The followers and the sense pair are
       natives, whose VT mismatch is the largest of the kit's devices.
     - row cm_error_mc
   * - 78
     - noise and current of the change
     - The followers, the reference follower, the amplifier and the bleed
       reference add current and noise sources.
     - low
     - Row idd: 1.485 mA at ff/125 °C/1.2 V (1.472 before). Row noise:
       13.07 nV/√Hz at ff/125 °C/1.08 V, 4 points over (12.95, 3 points
       before).
     - rows idd and noise at 27 points
   * - 79
     - high-ohmic poly for the mean
     - res_xhigh_po for RAP and RAN would have cut their area, but the
       kit's model of it stopped ngspice's gmin stepping with an error in
       its B-source.
     - low
     - res_high_po at 50 kΩ (49 um long).
     - the netlist (RAP, RAN)
   * - 80
     - transient headroom at the step's peak (reviewer R2)
     - The reviewer found that at 60° to 65° of margin a two-pole loop
       overshoots 19 to 35 mV a side, more than M7's 1 to 18 mV at
       125 °C/1.08 V, so DC margins at ±0.4 V cannot show whether a
       device leaves saturation while settling (hand). The step post's
       stack_margin_mv, run on the step folders of section 3.1's
       ``signoff run``, confirms it: -39.5 to -0.6 mV at tt/27 and
       125 °C/1.08 V, ss/-40, 27 and 125 °C/1.08 V and ss/125 °C/1.2 V.
     - high
     - None yet: the step post prints the margin at the step's peak at
       every point (doc/benches.md section 3.1). Room in the p stack (M8
       keeps 21 to 65 mV at 125 °C) or a class-AB output is the refine's.
     - open (issue 11): ``ra_cl:spec:settle/schematic``;
       tests/test_measure.py (stack margin on an ideal step)
   * - 81
     - settle cause not named in the plan (reviewer R1)
     - The plan chose the sense that still misses settle at 12 of 27
       points and 2 of 40 samples; its CMS pole (0.22 to 0.29 ns) is too
       fast to explain that (hand).
     - high
     - Agreed that the sense's lag is not the cause. The misses are
       classified in doc/benches.md section 3.1: output stack out of
       saturation at the step's peak at five points (row 80), the lowest
       differential crossover at ff/125 °C, and the CM dip of the class-A
       slew at all of them.
     - open (issue 11): ``ra_cl:spec:settle/schematic``,
       ``ra_cl:spec:settle_mc/schematic``
   * - 82
     - G4's upper bound (reviewer R3)
     - G4 is bounded above by about VBPC plus MCA's threshold, 0.78 to
       0.83 V at 1.08 V (hand); the plan said G4 stayed inside the range
       while MCA is out of saturation at six 1.08 V points.
     - medium
     - The plan's sentence now says that G4 sits high in the range and MCA
       leaves saturation there ("First-pass sizing of ra_cl", section
       1.2). The suggested fix, a gate bias for MCA and MCB of their own
       0.15 V below VBPC, was not tried.
     - open, as row 75 (issue 11)
   * - 83
     - CM offset budget (reviewer R4)
     - For all 40 samples to pass with 95 % confidence σ must be at most
       6.5 mV (hand, 20 000 trials); the reviewer's budget came to about
       6.1 mV. The ol bench gives σ 8.24 mV and mean -2.87 mV over the 40
       seeds (row cm_error_mc, all 40 inside): with a normal spread, a
       draw of 40 other samples would put one outside ±25 mV with a
       chance of about 15 % (hand).
     - medium
     - None yet. The reviewer's fix, a full-size reference pair of
       followers on VOCM with its own mean, and interdigitated sinks, is
       left to the refine; the row passes on its fixed seeds.
     - row cm_error_mc (40 seeds); open (issue 11)
   * - 84
     - what the parent must supply (reviewer R5)
     - VICM can sink only about MRS's current (about 2 uA, hand) through
       about 51 kΩ, ten times less than a 1 GS/s front end moving its CM
       by 10 mV a cycle draws (hand); the pin table states no VOCM
       accuracy and no IBIAS value, temperature coefficient or order.
     - medium
     - doc/benches.md section 5 now states VICM's output impedance and
       the buffer (below about 50 Ω) or decoupling (about 1 nF) a parent
       adds, and the input CM tolerance (±2.4 mV). VOCM's accuracy, IBIAS
       and VICM's largest sink current are not stated.
     - open: a bench loading VICM with a switched capacitor (row 65)
   * - 85
     - the pair's VSD and the resistor corner (reviewer R6)
     - RX·I3R sets the pair's VSD, so a high res_high_po corner takes VSD
       from M0; the reviewer put M0 at about 0.19 V of VSD at
       ss/-40 °C/1.08 V (hand). The specification's ss corner takes the
       resistors high (ff low), and ``liagm dc`` and the benches include
       those corner files while IBIAS stays at 10 uA. ``liagm dc`` gives
       M0 129 to 133 mV of VDS - Vdsat at the three ss/1.08 V points, the
       least of the 27.
     - medium
     - None: M0 keeps more than 50 mV at every point. The share of the
       second CM path at that corner was not measured on its own.
     - "First-pass sizing of ra_cl", section 5; open: the second path's
       share (row 47)
   * - 86
     - IBIAS absent or late, CM wake through CZ (reviewer R7)
     - With IBIAS at zero the start-up devices may hold the bias at a
       current of their own, and if IBIAS comes after VDD every VBP pfet
       sees VSG near VDD (hand, topology). CZ (10 pF) charged by the
       amplifier's tail takes 0.3 to 0.8 us (hand).
     - medium
     - None yet. The powerup bench ramps VDD and IBIAS together (ten runs
       hold) and was not run with IBIAS late or absent.
     - open, with rows 41 and 48
   * - 87
     - M4's share misstated (reviewer R8)
     - The plan called M4's 56 to 74 uA "about 6 %" of the pair's current;
       it is about 16 % of the pair half's 444 uA (hand).
     - low
     - The plan's sentence now gives the three currents (444, 89 and
       286 uA). The currents of every branch are in the device table
       ("First-pass sizing of ra_cl", section 3), and row idd gives
       1.485 mA at most.
     - closed: row idd at 27 points
   * - 88
     - resistor mismatch turns signal into sensed CM (reviewer R9)
     - A 1 % mismatch of RAP and RAN turns about 0.9 mV σ of the
       differential output at the step's end into sensed CM (hand), which
       no row tests under mismatch. The followers load each output with
       about 5 fF against 1 pF (hand).
     - low
     - None yet: RAP and RAN are to be drawn in common centroid (issue
       12). cm_error at ±0.4 V under mismatch was not run.
     - open (issues 11 and 12)

8. Seventh round: the refine
============================

Issue 11 added the refine and ``liagm bench``. The rows below came from
the runs made while building them: scratch evaluations of spec variants
with the refine's own functions (``liagm.sizing.refine.design`` and
``measure`` at its six points, from the first pass's currents of 450 uA,
186 uA and Cc 0.05 pF unless a row says otherwise), four runs of
``liagm refine`` (the last of them wrote specs/ra_cl.refined.json), the
step deck at smaller steps (benches/probes/step_size.py), and the class-AB
probe (benches/probes/class_ab.py). No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 3 14 30 7 24 22

   * - no.
     - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - 89
     - refine trades met rows for one it can't reach
     - COBYLA with every row's slack as a constraint minimises the largest
       violation, which was settle's: in the first refine run it took
       settle from 28.5 to 18.4 ns and gave up pm (59.1 to 55.9°) and
       cm_pm (43.4 to 39.4°, under the row) on the way (evaluation 16 of
       40).
     - high
     - An exact penalty instead: idd over its limit plus ten times the
       summed shortfalls, a shortfall from the limit counted ten times one
       from the aim, and a hundred times for a row the start meets, which
       keeps 1 % of its limit as margin.
     - tests test_a_held_row_weighs_its_limit_above_an_open_one,
       test_a_held_row_keeps_its_margin_inside_the_limit and
       test_the_merit_prefers_the_point_that_meets_a_limit; the refined
       point (doc/refine.md section 2)
   * - 90
     - swing rows outside the refine
     - The refine read the rows at rest only, and its third run drove
       cm_pm at rest to 45.8° with nothing to say where cm_pm_swing went
       (51.33° on the design of fc37b15).
     - high
     - The refine runs ol and loop with the output held at -0.4 and +0.4 V
       at its six points and reads cm_pm_swing and cm_error_swing from
       them.
     - test test_the_swing_rows_read_runs_with_the_output_held_at_both_ends;
       rows cm_pm_swing and cm_error_swing in the spec check
   * - 91
     - stack margin read from another design
     - The step post read build/ra_cl/dc.json whatever netlist the step
       ran, so the refine's evaluations and every probe printed the stack
       margin of the build's design.
     - medium
     - liagm's runner hands the post the dc.json beside the netlist, and
       every refine evaluation runs ``liagm dc`` on its own netlist.
       Signoff's runs keep the default, the build's record, which is the
       netlist they run.
     - test test_the_step_post_reads_the_dc_record_beside_its_own_netlist
   * - 92
     - an overridden step measured against the specification's
     - ``liagm.bench.run.run`` passed an overridden ``vstep_out`` to the
       deck but the specification's 0.8 V to the post, so a 0.1 V step
       read 60 ns (the whole window) while it settled in about 9 ns.
     - medium
     - The runner hands the post the corner params as overridden.
     - test test_an_overridden_corner_param_reaches_the_post
   * - 93
     - the pair's density stops at the noise sub-grid
     - With group.pair.gm_id 14 the first pass failed at ff/125 °C: the
       pair's gm/ID there (11.5 /V) lies outside the pfet table's noise
       sub-grid (1.41 to 11 /V at VDS 1 V).
     - low
     - None: the refine bounds the pair's density at 9 to 12 /V, inside
       what the tables cover at every point. A wider sub-grid costs table
       time (design review row 10).
     - the refine's bounds in specs/ra_cl.toml
   * - 94
     - the X pole sets pm at the fast corner
     - On the first pass's design pm was 57.0° at ss/-40 °C/1.32 V, with
       ugf 155.7 MHz there. M3 and M5 at L 0.35 instead of 0.5 um gave
       66.2° at 160.1 MHz, a0 0.7 dB lower at ff/125 °C/1.08 V.
     - medium
     - group.load.l_um = 0.35 in specs/ra_cl.toml.
     - the refine's start and its evaluations
   * - 95
     - the load share trades A1 against both margins and the slew
     - A load share of 0.15 instead of 0.2 raised ugf at ff/125 °C/1.08 V
       from 87.6 to 102.4 MHz and cut noise from 13.11 to 12.16 nV/√Hz,
       but pm fell to 48.5° and cm_pm to 39.8°, and the step at
       ss/125 °C/1.08 V no longer settled in its 60 ns window. The
       diode takes the whole steered current in a slew, so M5 of the
       falling side carries 1 + 1/share times its current.
     - medium
     - A knob of the refine, bounded at 0.10 to 0.22; with L 0.35 (row
       94) the refine's start uses 0.143.
     - the refine's evaluations
   * - 96
     - settling is a large-signal miss
     - On the refined design ss/125 °C/1.08 V settles in 9.33 ns for a
       0.1 V step and 10.80 ns for 0.4 V, but 19.55 ns for 0.8 V, when the
       output CM dips 128.2 mV and overshoots 35.8 mV
       (benches/probes/step_size.py on build/ra_cl). The falling side's M5
       carries several times its current while the rising side has only
       M8's, and the CM loop's zero (RZ with CZ, about 1.4 MHz) returns the
       CM slowly while the high side's stack has little headroom, so the
       differential output follows it.
     - high
     - None that meets row settle in this issue: the refine and the
       attempts of rows 97 and 98 and of "Refine of ra_cl", section 5.
     - open: rows settle (7 of 27 points, at most 19.64 ns) and settle_mc
       on signoff/pending
   * - 97
     - class-AB pull-up: where it pushes
     - A copy of the other side's M5 (5 of its 78 fingers) mirrored 1:2
       into the output shortened settle from 19.64 to 18.63 ns on the
       refined design, but a0 fell from 58.32 to 51.07 dB at ff/125 °C/1.08
       V, its drain conductance on the output with no cascode, and idd rose
       to 1.527 mA. Into N8 it did not shorten settle (19.79 ns) and pm fell
       to 56.06°: on the refine's first start its output, at 0.19 V of
       VSD, peaked at 48 uA in a step, in triode.
     - medium
     - None in this issue. A pull-up that keeps the output's resistance
       needs a cascode of its own and headroom that 1.08 V lacks.
     - benches/probes/class_ab.py ("Refine of ra_cl", section 5)
   * - 98
     - a faster CM loop runs out of margin
     - At the refine's start, twice the CM amplifier's tail and folding
       currents raised the CM crossover to 36.0 to 66.1 MHz at the six
       points and took cm_pm to 14.9° at ss/-40 °C/1.32 V, and CZ 5 pF with
       RZ 16 kΩ (the same zero) gave 26.3°. From the first pass's currents
       with L 0.35 um and a load share of 0.15, RZ 4 kΩ or 16 kΩ with CZ
       10 pF gave 6.1° and 12.9° against 42.4° at 8 kΩ.
     - medium
     - None: RZ and CZ are knobs of the refine within 7 to 13 kΩ and 7 to
       13 pF. The sense followers and the 50 kΩ mean set poles near the
       CM crossover that a faster loop meets.
     - the refine's evaluations
   * - 99
     - ``liagm bench`` and CI time
     - The 27 swing sweeps take about 90 s each, most of the command's 14
       minutes at three jobs; on CI's two cores it would add about 25
       minutes to the 40 of ``make test``.
     - low
     - ``make bench`` stands apart from ``make test``; the bench's tests
       run one point with two mismatch samples.
     - test_grid.py
   * - 100
     - VICM window narrower than the replica's offset
     - On the refined design the input CM window at ss/-40 °C/1.08 V is
       -42.3 to +75.9 mV (-54.9 to +89.0 mV on fc37b15), and 3σ of VICM
       over 40 samples is 52.0 mV, so ``liagm vicm build/ra_cl`` finds a
       tolerance of -9.7 mV (±2.4 mV before). a0, cm_error and settle still
       hold at ±9.7 mV at both of its points.
     - medium
     - None in this issue: the refine holds no window, and VICM's place in
       it (choice.vsd_pair_v) is not a knob. The window is off centre by
       about 17 mV, which a lower vsd_pair_v would take back; the refine
       would then have to run again.
     - open: liagm:bench:vicm_tolerance on signoff/pending
   * - 101
     - settle_mc worse after the refine
     - 12 of 40 samples over 15 ns at tt/27 °C/1.2 V, at most 19.96 ns,
       against 2 of 40 and 19.12 ns on fc37b15; the nominal point settles
       in 12.11 ns (11.85 ns before), and the samples split into 28 near 12
       ns and 12 between 17.05 and 19.96 ns (``signoff run
       signoff/ra_cl.toml --only spec``).
     - high
     - None in this issue: the refine runs no mismatch. The split follows
       the CM tail of row 96 sitting near the band at tt.
     - open: settle_mc on signoff/pending

9. Eighth round: the layout
===========================

Issue 12 drew ra_cl whole and put its rows on the extracted netlist. The
rows below came from the runs made while drawing it: the development
floorplans through ``signoff run`` with ``--only drc,lvs,pex``, ``signoff
extract`` and ``liagm pex``, the loop bench at tt/27 °C/1.2 V on hybrid
netlists (the schematic with some of the extracted wiring capacitors added),
the study of the CM loop in build/cm_study/, the first whole ``make
signoff`` on the layout (the refined point of issue 11, before the refine
of this issue) and the last one, on the point that the refine of this
issue wrote (doc/layout.md, section 3). No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 3 14 30 7 24 22

   * - no.
     - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - 102
     - extraction too large to simulate
     - Magic writes one device a finger. A step run on ra_cl with one
       instance per finger (4,485) did not finish in 150 s of CPU and took
       1.68 GB, against 5.8 s and 56 MB for the schematic's 49 instances.
     - high
     - ``liagm pex`` merges exactly parallel fingers into one instance
       with m and mult and keeps every other line; signoff simulates it as
       the cell's ``extracted`` netlist (6.5 s, figures equal to the
       printed digit at tt).
     - tests/test_pex.py; doc/benches.md, section 8
   * - 103
     - diffusion far from a tap
     - Rows up to 150 um long in rings only: Magic's full rules found 2,041
       places of p-diffusion more than 15 um from an n-tap (LU.3) and 9 of
       n-diffusion from a p-tap (LU.2).
     - high
     - A tap strip of the ring's kind between every two rows of a block,
       and one inside the 2-D pair.
     - drc of ra_cl and ra_pair
   * - 104
     - Magic books a shorted dummy's net twice
     - A device with drain and source on one net carries the whole net's
       diffusion in Magic's netlist on top of the other devices' shares:
       N8P 630 against 318 um2 drawn, which doubled the junction of N8P
       and N8N to VDD in the benches; TAIL 1,810 against 912 um2 (on a
       dummy whose body is TAIL, so without effect).
     - medium
     - ``liagm pex`` gives such a device no diffusion. Its own strips go
       with it: on the refined point N8P and N8N come out 321 against
       327 um2 drawn, FA and FB 23.8 against 24.6 um2; Magic's figure is
       the whole net on most nets but not on FA and FB, so the remainder
       is not taken from it.
     - test_floorplan.py (merged netlist against the rendered one, per net,
       within 2 %, where no device is tied; the tied nets a listed miss);
       test_pex.py
   * - 105
     - CM loop lost to the wiring
     - On the extracted netlist cm_pm is 6.29° at ss/-40 °C/1.32 V and at
       most 28.1° over the 27 points (47.58° on the schematic); every step
       runs to the end of its window (``make signoff``). At tt the hybrid
       netlists gave 51.0° with no wiring, 21.6° with only the ten CM
       amplifier nets' capacitors and 13.6° with all. The folding branch
       carried 2.3 uA a side, so FA and DB sat at 26 and 37 kΩ, and 30 to
       60 fF each put four or five poles at 75 to 150 MHz.
     - high
     - Layout: the CM amplifier's blocks side by side, tracks spread over
       wide fingers, channel columns 0.8 um apart (FA 142 to 42 fF, FB 129
       to 46 fF, DB 79 to 33 fF); at tt cm_pm went from -15.5° to 14.0°.
       Sizing: the wiring back-annotated into the refine
       (specs/ra_cl.wiring.spice) with the folding current and the
       averaging resistors as knobs; by hand, fold 20 uA with RZ 7 kΩ, CZ
       13 pF and 25 kΩ averaging resistors gave 36.5° at the refine's worst
       point. The refine (doc/refine.md, section 7) then gave, on the new
       extraction, cm_pm 47.15° and cm_pm_swing 46.14° at ss/-40 °C/1.32 V,
       both met.
     - cm_pm and cm_pm_swing on the extracted netlist; doc/layout.md,
       section 5
   * - 106
     - crossover, margin and noise after extraction
     - At the refined point of issue 11: ugf 71.36 MHz at ff/125 °C/1.08 V
       (89.84 on the schematic), 13 of 27 points under 100; pm 56.38° at
       ss/-40 °C/1.32 V (60.44); noise 13.06 nV/√Hz (11.88). XP and XN
       carry 437 and 454 fF of wiring, OUTP and OUTN 341 fF, INP and INN
       180 and 202 fF.
     - high
     - The refine of this issue sees the wiring; it gave back pm (63.66°
       at ss/-40 °C/1.32 V on the new extraction) but ugf fell to 61.16 MHz
       (25 of 27 points under) and noise rose to 13.70 nV/√Hz; rows ugf
       and noise on signoff/pending with their extracted figures.
     - spec rows on the extracted netlist
   * - 107
     - no wire resistance
     - Resistance extraction ("rc") gives every finger's terminals nodes of
       their own, so nothing merges and the benches can't run it. By hand
       the VDD column (met3, 3 um by 385 um, about 0.047 Ω/sq) is about 6 Ω,
       9 mV at 1.5 mA, and TAIL's (2 um by 120 um) about 3 Ω, 2.5 mV at
       0.9 mA.
     - medium
     - None: parasitics "c". The drops are within the rows' margins of DC
       level, and the supply and tail columns are wide.
     - none
   * - 108
     - miller_open can't reach row pm
     - ``signoff extract`` refuses a layout that does not match its
       schematic, so the fault's build (``make extract``) fails and the
       faults check counts it as no catch.
     - low
     - None in the project: pending row ra_cl:faults:miller_open_pm with a
       'tool:' reason; lvs catches the same fault (miller_open_lvs).
     - faults check
   * - 109
     - tail_halved can't catch
     - ugf and settle already fail on the clean extracted design, so the
       faults check can't turn them from passing to failing.
     - medium
     - None: listed misses ra_cl:faults:tail_halved_ugf and
       tail_halved_settle on signoff/pending until the rows are met.
     - faults check
   * - 110
     - area
     - 294.5 x 385.1 um, 113,403 um2, 5.7 times the stretch row area.
     - low
     - None: the devices' gate area alone is about 0.022 mm2 (row 64).
     - stretch row area
   * - 111
     - MIM plate order
     - The template wrote each Miller capacitor bottom plate first, while
       signoff's LVS takes the first node as the top plate; drawn as the
       sizing means it (bottom plate on X), LVS would have swapped them.
     - low
     - The template writes the top plate first.
     - lvs of ra_cl
   * - 112
     - rows closed by an odd finger
     - A member with an odd finger count closes a row on that finger's
       drain strip with no dummy beside it, so the end fingers of M2, M4,
       M6, MPA/MPB and MNA/MNB see a poly edge their other fingers do not.
     - low
     - None yet: listed miss in test_floorplan.py.
     - test_floorplan.py
   * - 113
     - supply current over its row
     - The refine against the wiring raised the pair to 473.5 uA and
       stage 2 to 190.4 uA a side: idd 1.574 mA at ff/125 °C/1.2 V, 2 of 9
       points over 1.5 mA, on the schematic and the extracted netlist alike
       (1.471 mA on the point of issue 11).
     - high
     - None yet: no point of the refine's 40 met idd together with cm_pm
       (doc/refine.md, section 7); row idd on signoff/pending.
     - row idd
   * - 114
     - CM error under mismatch
     - On the extracted netlist the output CM of 40 samples at tt spans
       -55.94 to +23.17 mV, 10 of them outside ±25 mV (-42.73 mV at worst
       on the schematic, ``make bench``; -14.84 mV on the schematic of the
       point of issue 11). The refine ran no mismatch.
     - high
     - None yet: row cm_error_mc on signoff/pending.
     - row cm_error_mc
   * - 115
     - settling after extraction
     - 24.08 ns at ss/125 °C/1.08 V, 18 of 27 points over 15 ns; 35 of 40
       mismatch samples over, at most 28.17 ns. On the schematic, 18.96 ns
       at tt/125 °C/1.08 V, 4 of 27 points over, and every sample met (at
       most 14.12 ns; ``signoff sim signoff/ra_cl.toml step --schematic
       --samples 40``).
     - high
     - None yet: rows settle and settle_mc on signoff/pending; the crossover
       (row 106) is the first cause to look at.
     - rows settle and settle_mc
   * - 116
     - swing runs slow under the sign-off's simulator setting
     - signoff runs ngspice with ngbehavior=hsa, under which every point of
       a DC sweep runs the whole operating-point ladder: 145,306 Newton
       iterations for the 101 points of the swing deck at ss/125 °C/1.2 V,
       against 8,000 without it; the 27 swing runs took a third of the
       spec check's 1,647 s in a CI run on two processors.
     - low
     - The sweep's step doubled to 40 mV, which reads at most 0.7 % lower
       (doc/benches.md, section 2.3); the stretch row swing gates nothing.
     - the CI run's wall time; stretch row swing
   * - 117
     - IBIAS tolerance
     - At 11 uA (10 % high) the extracted cm_pm falls below 45 deg at three
       ss points, as reported with issue 31 and not rerun.
     - medium
     - Pin table states 10 uA, tolerance unmeasured.
     - none (open)
