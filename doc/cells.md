# Central cells of ra_cl: ra_pair and ra_mirror

## 1. Cells

ra_pair is the PMOS input pair of ra_cl and ra_mirror a 1:4 nfet mirror of
its bias. Both are drawn by `liagm layout CELL` and rendered by `liagm render
CELL` from the one size table `specs/cells.toml`, so the layout and its
schematic change together (`make cells`). The table below lists what each
cell holds.

| cell | devices (schematic) | drawn | ports |
|---|---|---|---|
| ra_pair | 2 x pfet_01v8_lvt, W 2 um, L 0.35 um, m = mult = 8 | 18 fingers in one row (dummy, A B B A A B B A two-finger units, dummy); INP gates contacted above the row, INN gates below; n+ guard ring in the n-well | INP INN DP DN TAIL VDD |
| ra_mirror | nfet_01v8_lvt, W 2 um, L 0.5 um, reference m = mult = 2, output m = mult = 8 | 12 fingers in one row (dummy, O O R O O two-finger units, dummy); p+ guard ring | IREF IOUT VSS |

The row-end dummies are shorted on all terminals (gate, source and drain on
TAIL in ra_pair, on VSS in ra_mirror) and are not in the schematics.

## 2. Sign-off figures

The run was `signoff run signoff/ra_cl.toml` (signoff 1.6c) after `make
cells`. Its last line was `SIGNOFF OPEN ra_cl (not signed off): 5 passed;
open: spec; not applicable: lef, rebuilt, goals`. The table below gives each
cell's figures from that run.

| cell | drc (KLayout deck and Magic full) | lvs (Magic and Netgen) | area_um2 | wiring_fF (pex, "c") |
|---|---|---|---|---|
| ra_pair | no violation | 2 devices and 6 ports match | 71.59 | 27.53 |
| ra_mirror | no violation | 2 devices and 3 ports match | 59.60 | 7.89 |

The areas equal the bounding boxes of build/CELL/CELL.gds read with gdstk
(14.01 x 5.11 um and 11.92 x 5.00 um). The pex netlist of ra_pair holds
wiring capacitance to an untied substrate node, because the pair alone has
no substrate tap. ra_cl will have one.

## 3. Layout check of the input pair

`liagm check-layout GDS CELL` reads the GDS with KLayout, not the generator's
data. It traces every gate (poly over diffusion) to its net through poly,
licon, li, the metals and their vias, and names the net by the labels on
metal. Fingers on INP and INN form the two halves, and every other finger
counts as a dummy. The check fails on any of the misses below, and it exits
non-zero without a verdict on a file, cell or label it can't find.

| miss | rule |
|---|---|
| centroid offset | the gate-area centroids of the two halves differ by more than one grid step (0.005 um) on either axis |
| gate areas differ | the halves do not carry the same gate area |
| not a dummy | a row (one diffusion island holding pair fingers) ends in a finger of the pair |
| no closed ring | no closed tap ring of the type that ties the pair's body (n+ for a pfet pair) encloses all of the pair's diffusion; strips that meet only at a corner point do not close it, and the gap is reported |
| ring not contacted, not in the n-well | the ring carries no licon, or an n+ ring lies partly outside an n-well |

The run `make check` (that is, `liagm check-layout
build/ra_pair/ra_pair.gds ra_pair` after `make cells`) printed the figures
below for the clean pair.

| half | fingers | gate_um2 | centroid_x_um | centroid_y_um |
|---|---|---|---|---|
| INP | 8 | 5.6000 | 5.8100 | 1.0000 |
| INN | 8 | 5.6000 | 5.8100 | 1.0000 |

The same run found one row from (0, 0) to (11.62, 2.00) um whose 18 fingers
end on TAIL (the shorted dummies), and a closed n+ tap ring with 98 contacts
on net VDD. Both hand figures agree with it. The gate area of a half is
8 x 2 um x 0.35 um = 5.6 um², and the centroid of a symmetric row lies at its
centre (11.62 / 2 = 5.81 um) and at half the finger width (1.00 um).
`tests/test_check.py` holds these figures and the cases of the check (each
limit and one grid step past it, both signs, both halves, two-row arrays, a
one-grid gap, a corner-only ring, a wrong tap type, and missing, garbled or
truncated input).

## 4. Planted faults of the layout check

Two patches under tests/faults/ break the pair's layout. Each is a
`[[fault]]` of signoff/ra_cl.toml whose build redraws ra_pair with `liagm
layout` alone and whose command is the layout check. The run `signoff run
signoff/ra_cl.toml --only faults -v` gave the results below.

| fault | patch | check's output |
|---|---|---|
| guard_ring_removed | the ring of ra_pair is not drawn | `no closed n+ tap ring encloses the pair: no ring found`, exit 1 |
| centroid_broken | the first finger of the first A unit and of the first B unit change places | `centroid offset dx = +0.3150 um exceeds 0.005 um`, exit 1 |

The centroid offset of the second fault agrees with the hand figure. One A
finger moves two pitches of 0.63 um to the right and one B finger two
pitches to the left, so the halves move apart by 2 x 1.26 / 8 = 0.315 um.

## 5. Mirror ratio

The run was `pytest tests/test_mirror.py` (ngspice 45, tt, 27 °C, deck
`tests/cases/mirror_ratio.sp`, 20 uA into IREF, IOUT held at V(IREF)). The
table below gives the ratio of the rendered netlist and of the same netlist
with `m` taken out.

| netlist | iout_ua | ratio |
|---|---|---|
| as rendered (m = mult) | 80.0 | 4.000 |
| same, `m` taken out, `mult` left | 20.0 | 1.000 |

With equal VDS the copies are exact, so the ratio is 4 to the printed digits.
The second line shows that `mult` alone multiplies nothing.

## 6. Drawn junctions

Both schematics carry AD, AS, PD and PS on each instance, per finger, from
the same row that the layout generator draws (`liagm.layout.mos.diffusion`
on the finger plan of `pair.finger_plan` or `mirror.finger_plan`). A strip
between two gates is shared evenly by them, PD and PS count the gate edges,
and the strips beside the row-end dummies, which are not in the schematics,
are counted on the devices that share their net, by finger count. The table
below gives each instance's values as `liagm render` writes them.

| cell | device | m | AD (um²) | AS (um²) | PD (um) | PS (um) |
|---|---|---|---|---|---|---|
| ra_pair | M1P, M1N | 8 | 0.28 | 0.385 | 2.28 | 3.135 |
| ra_mirror | MREF, MOUT | 2, 8 | 0.28 | 0.448 | 2.28 | 3.648 |

tests/test_junctions.py reads each cell's GDS with KLayout, finds the net
of every strip (diffusion less poly) through licon, li, mcon, met1, via and
met2 and the port labels, and holds the drawn area and perimeter of each
net to the sum of m times AD or AS and PD or PS over the schematic's
devices, within 5 %. Read with the test's own functions from the GDS and
netlist that the working tree of commit 7820a0b draws and renders, every
net agreed to the printed digits, as listed below.

| cell | net | drawn area (um²) | schematic (um²) | drawn perimeter (um) | schematic (um) |
|---|---|---|---|---|---|
| ra_pair | DP | 2.24 | 2.24 | 18.24 | 18.24 |
| ra_pair | DN | 2.24 | 2.24 | 18.24 | 18.24 |
| ra_pair | TAIL | 6.16 | 6.16 | 50.16 | 50.16 |
| ra_mirror | IREF | 0.56 | 0.56 | 4.56 | 4.56 |
| ra_mirror | IOUT | 2.24 | 2.24 | 18.24 | 18.24 |
| ra_mirror | VSS | 4.48 | 4.48 | 36.48 | 36.48 |

The dummies' gate edges stay in the PS of the devices beside them, where
the models charge them at the field sidewall's rate rather than the gate
edge's. On TAIL that leaves about 1.2 fF out of some 14 fF of junction at
zero bias; on VSS, which is also the body, it costs nothing. LVS (Magic and
Netgen, section 2) passes with the junctions in the schematics.
