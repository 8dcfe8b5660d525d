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
