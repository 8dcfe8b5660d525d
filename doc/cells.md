# Central cells of ra_cl: ra_pair and ra_mirror

## 1. Cells

ra_pair is the PMOS input pair of ra_cl and ra_mirror a 1:4 nfet mirror of
its bias. Both are drawn by `liagm layout CELL` and rendered by `liagm render
CELL` from the one size table `specs/cells.toml`, so the layout and its
schematic change together (`make cells`). The table below lists what each
cell holds at the sizes of that table.

| cell | devices (schematic) | drawn | ports |
|---|---|---|---|
| ra_pair | 2 x pfet_01v8_lvt, W 2 um, L 0.35 um, m = mult = 24, body on TAIL | 4 rows of 7 two-finger unit slots (section 1.1), 4 of the slots dummy units; n+ ring on TAIL in an n-well of its own | INP INN DP DN TAIL |
| ra_mirror | nfet_01v8_lvt, W 2 um, L 0.5 um, reference m = mult = 2, output m = mult = 8 | 12 fingers in one row (dummy, O O R O O two-finger units, dummy); p+ guard ring | IREF IOUT VSS |

The row-end dummies and the dummy units are shorted on all terminals (gate,
source and drain on TAIL in ra_pair, on VSS in ra_mirror) and are not in the
schematics. The pair's n-well and ring are on its common source TAIL, so
VSG carries no body effect.

### 1.1 Input pair array

ra_pair is a two-dimensional common-centroid array. A unit is two fingers
of one half that share the drain strip between them, and neighbouring units
share their TAIL source strips. Every row ends in a dummy finger on TAIL at
each side. A units (gate INP, drain DP) are contacted above the row and B
units (INN, DN) below it in even rows, and the other way round in odd rows,
so each channel between two rows holds gate contacts of one net. The array
is built to the rules below, which `liagm/layout/pair.py` states as well.

| rule | what it sets |
|---|---|
| rows | every row is a palindrome of unit slots, so both halves of a row have their x centroid at the row's centre; a row has an odd number of slots and so one unit more of one half than of the other (imbalance +1 or -1) |
| cross-coupling | the rows run + - - + in y, four by four, a - row being a + row with A and B exchanged; rows at mirrored heights carry the same imbalance and the imbalances sum to zero, so the y centroids coincide too |
| row count R | the multiple of four whose rows, stacked, come closest to square (least \|ln(width / height)\|), width being a full row's diffusion and height R row pitches |
| slots per row S | the least odd number with R x S at least twice the units per side |
| dummy units | (R x S - 2 x units) / 2 rows, taken from the outside in (bottom, top, second, second from top, ...), get one dummy unit at each end |
| latch-up taps | where the ring leaves a row's diffusion more than 15 um (lu.3) from an n+ tap, the rows are split into equal groups with an n+ tap strip between groups, joined to the ring in met1 |

Some dummy units are always needed when the units per side are odd. With
every slot filled, R x S is even, so R or S is, and along that axis each
half's moment about the centre, counted in half-pitches, is a sum of an odd
number of odd numbers. It is odd, while both halves need it to be zero.
Equal groups between tap strips keep the row heights mirrored about the
centre, which the y centroid needs.

The two arrays below were drawn by `liagm layout ra_pair` at the size of
specs/cells.toml and by `liagm layout ra_pair --sizes S --out
SCRATCH/ra_pair_294.gds`, where SCRATCH is a scratch folder outside the
project and S a copy of the [ra_pair] table with 294 fingers per side, the
m of M1P and M1N at the refined point of issue 11 (314 at that of issue
12, drawn inside ra_cl: "Layout of ra_cl", section 2). The outlines are
the bounding boxes of the GDS read with gdstk.

| fingers per side | rows x slots | dummy units | rows, bottom first | tap strips | outline (um) | width / height |
|---|---|---|---|---|---|---|
| 24 | 4 x 7 | 4, at both ends of rows 1 and 4 | DABABAD ABBABBA ABBABBA DABABAD | none | 14.43 x 14.86 | 0.97 |
| 294 | 12 x 25 | 6, at both ends of rows 1, 2 and 12 | 23 units between dummy units in rows 1, 2 and 12, 25 units in the others | 1, between rows 6 and 7 | 37.11 x 41.41 | 0.90 |

tests/test_layout.py holds the 294-finger array to a width / height between
2/3 and 3/2.

### 1.2 The pair as a block of ra_cl

Each row carries three met2 strap tracks across its diffusion (DN, TAIL and
DP, at 0.54, 1.00 and 1.46 um above its lower diffusion edge for W = 2 um)
and a met2 gate wire over each of its two gate bars. Every track and gate
wire runs from the left edge of the block, which is the n-well's, so that a
parent can take any of them as a port. On the right, four met1 spines
(INP, INN, DP and DN) join the rows, and each TAIL track lands on the left
and right strips of the ring. Nothing is drawn on met3 or above. The
functions below form the interface.

| function | returns |
|---|---|
| `pair.draw(c, device, finger_w, l, fingers_per_side, ring_clearance=0.3)` | a dict: box (x0, y0, x1, y1 of everything drawn, the n-well included), ports (a `block.Port(net, y, width)` for every met2 wire that ends on x = box[0]), well ("TAIL"), ring, orders (each row's slot string, bottom first), rows, row_y, tap_rows, tap_distance and spines |
| `pair.row_count(kit, finger_w, l, fingers_per_side)` | R by the rule above, measured on a trial row of the kit's drawn pfet |
| `pair.rows(fingers_per_side, row_count)` | for each row, bottom first, the owner of each finger (M1P, M1N or None for a dummy) and the net of each strip, as `liagm.layout.mos.diffusion` takes them |
| `pair.junctions(kit, finger_w, l, fingers_per_side)` | AD, AS, PD and PS per finger of M1P and M1N, summed over the rows and divided by the finger count |

The ports of one row are listed below (W = 2 um, y from the row's lower
diffusion edge).

| net | layer | y (um) | width (um) |
|---|---|---|---|
| gate of the lower bar (INN in even rows, INP in odd rows) | met2 | -0.355 | 0.29 |
| DN | met2 | 0.54 | 0.32 |
| TAIL | met2 | 1.00 | 0.32 |
| DP | met2 | 1.46 | 0.32 |
| gate of the upper bar (INP in even rows, INN in odd rows) | met2 | 2.355 | 0.29 |

A gate wire is no wider than its bar and meets its spine through a bare
via, because a full via pad would come within met2 spacing of the track
beside it at W = 1 um.

## 2. Sign-off figures

The run was `signoff run signoff/ra_cl.toml` (signoff 1.6c) after `make
cells`. Its last line was `SIGNOFF OPEN ra_cl (not signed off): 5 passed;
open: spec; not applicable: lef, rebuilt, goals`. The table below gives each
cell's figures from that run, except the ra_pair row, which is from `signoff
run signoff/ra_cl.toml --only drc,lvs,pex -v` after `make cells` with the
two-dimensional pair (last line `SIGNOFF PARTIAL ra_cl (not signed off): 3
passed`).

| cell | drc (KLayout deck and Magic full) | lvs (Magic and Netgen) | area_um2 | wiring_fF (pex, "c") |
|---|---|---|---|---|
| ra_pair | no violation | 2 devices and 5 ports match | 214.43 | 92.84 |
| ra_mirror | no violation | 2 devices and 3 ports match | 59.60 | 7.89 |

The areas equal the bounding boxes of build/CELL/CELL.gds read with gdstk
(14.43 x 14.86 um and 11.92 x 5.00 um). The pex netlist of ra_pair holds
wiring capacitance to an untied substrate node, because the pair alone has
no substrate tap. Inside ra_cl the substrate is tied by the p+ rings on
VSS ("Layout of ra_cl", section 2).

The 294-finger pair of section 1.1 is not a cell of signoff/ra_cl.toml. Its
scratch GDS was checked with the KLayout deck of sky130A (`klayout -b -rd
input=SCRATCH/ra_pair_294.gds -rd top_cell=ra_pair -rd feol=1 -rd
beol=1 -rd offgrid=1 -r $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc`,
KLayout 0.30.8) and with Magic under the sky130A startup file (`gds read`,
`drc style drc(full)`, `drc check`). Both found no violation. An earlier
draw without the tap strip of section 1.1 gave 40 Magic errors, all LU.3.

## 3. Layout check of the input pair

`liagm check-layout GDS CELL` reads the GDS with KLayout, not the generator's
data. It traces every gate (poly over diffusion) to its net through poly,
licon, li, the metals and their vias, and names the net by the labels on
metal. Fingers on INP and INN form the two halves, and every other finger
counts as a dummy. The pair may take any number of rows. A row is one
diffusion island holding pair fingers, and its fingers are read in order
along the spread of their centres. The check fails on any of the misses below, and it exits
non-zero without a verdict on a file, cell or label it can't find.

| miss | rule |
|---|---|
| centroid offset | the gate-area centroids of the two halves differ by more than one grid step (0.005 um) in x or in y |
| gate areas differ | the halves do not carry the same gate area |
| not a dummy | a row ends in a finger of the pair at either end |
| no closed ring | no closed tap ring of the type that ties the pair's body (n+ for a pfet pair) encloses the diffusion of every row; strips that meet only at a corner point do not close it, and the gap is reported |
| ring not contacted, not in the n-well | the ring carries no licon, or an n+ ring lies partly outside an n-well |

The run `make check` (that is, `liagm check-layout
build/ra_pair/ra_pair.gds ra_pair` after `make cells`) printed the figures
below for the clean pair, and `liagm check-layout
SCRATCH/ra_pair_294.gds ra_pair` those for the 294-finger pair of
section 1.1. Both passed.

| pair | half | fingers | gate_um2 | centroid_x_um | centroid_y_um |
|---|---|---|---|---|---|
| 24 per side | INP | 24 | 16.8000 | 5.1800 | 5.8750 |
| 24 per side | INN | 24 | 16.8000 | 5.1800 | 5.8750 |
| 294 per side | INP | 294 | 205.8000 | 16.5200 | 19.2514 |
| 294 per side | INN | 294 | 205.8000 | 16.5200 | 19.2514 |

For the clean pair the run found 4 rows from x = 0 to 10.36 um, each ending
on TAIL, with 6, 2, 2 and 6 dummies, and a closed n+ tap ring with 160
contacts on net TAIL. The hand figures agree with it. The gate area of a
half is 24 x 2 um x 0.35 um = 16.8 um². The rows are palindromes of equal
length, so both centroids lie at x = 10.36 / 2 = 5.18 um, and the two
dummied rows sit at mirrored heights, so both lie at the array's centre,
y = (0 + 11.75) / 2 = 5.875 um. In the 294-finger pair the dummied rows are
1, 2 and 12, so the centroids lie off the array's centre in y, at the mean
of the row centres weighted by their units. The lower diffusion edges of
the rows are at 0, 3.25, ..., 16.25, 20.05, ..., 36.3 um (sum 217.8 um), the
centres 1 um above them. Nine rows hold 25 units and rows 1, 2 and 12 hold
23, so both halves lie at y = (25 x (217.8 + 12) - 2 x (1 + 4.25 + 37.3)) /
294 = 19.2514 um, and at x = 33.04 / 2 = 16.52 um. That run found 12 rows, each ending on TAIL, and a closed ring of
448 contacts on net TAIL. `tests/test_check.py` holds these figures
and the cases of the check (each limit and one grid step past it, in x and
in y, both signs, both halves, two- and four-row arrays, rows taller than
long, a one-grid gap, a corner-only ring, a wrong tap type, and missing,
garbled or truncated input).

## 4. Planted faults of the layout check

Two patches under tests/faults/ break the pair's layout. Each is a
`[[fault]]` of signoff/ra_cl.toml whose build redraws ra_pair with `liagm
layout` alone and whose command is the layout check. The run `signoff run
signoff/ra_cl.toml --only faults -v` gave the results below.

| fault | patch | check's output |
|---|---|---|
| guard_ring_removed | the ring of ra_pair is not drawn; the n-well keeps its outline | `no closed n+ tap ring encloses the pair: no ring found`, exit 1 |
| centroid_broken | the first A unit and the first B unit of the bottom row change places | `centroid offset dx = +0.2100 um exceeds 0.005 um`, exit 1 |

The centroid offset of the second fault agrees with the hand figure. The
bottom row DABABAD becomes DBAABAD, so one A unit moves one slot of 1.26 um
to the right and one B unit one slot to the left. Each unit is 2 of a
half's 24 fingers, so the halves move apart by 2 x 2 x 1.26 / 24 = 0.21 um,
and not at all in y. tests/test_check.py draws both faults with the
generator and holds the check to these outputs.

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
the same rows that the layout generator draws (`liagm.layout.mos.diffusion`
on each row of `pair.rows`, or on the finger plan of `mirror.finger_plan`).
A strip between two gates is shared evenly by them, PD and PS count the gate
edges, and the strips beside the dummies, which are not in the schematics,
are counted on the devices of that row that share their net, by finger
count. For the pair the rows' totals are summed and divided by the finger
count. The table below gives each instance's values as `liagm render`
writes them.

| cell | device | m | AD (um²) | AS (um²) | PD (um) | PS (um) |
|---|---|---|---|---|---|---|
| ra_pair | M1P | 24 | 0.28 | 0.536 | 2.28 | 4.364572 |
| ra_pair | M1N | 24 | 0.28 | 0.490667 | 2.28 | 3.995429 |
| ra_mirror | MREF, MOUT | 2, 8 | 0.28 | 0.448 | 2.28 | 3.648 |

tests/test_junctions.py reads each cell's GDS with KLayout, finds the net
of every strip (diffusion less poly) through licon, li, mcon, met1, via and
met2 and the port labels, and holds the drawn area and perimeter of each
net to the sum of m times AD or AS and PD or PS over the schematic's
devices, within 5 %, at the size of specs/cells.toml and, for ra_pair, at
294 fingers per side. Read with the test's own functions from the GDS and
netlist that the working tree of commit 7820a0b draws and renders (ra_pair:
from those of `make cells` with the two-dimensional pair), every net agreed
to the printed digits, as listed below.

| cell | net | drawn area (um²) | schematic (um²) | drawn perimeter (um) | schematic (um) |
|---|---|---|---|---|---|
| ra_pair | DP | 6.72 | 6.72 | 54.72 | 54.72 |
| ra_pair | DN | 6.72 | 6.72 | 54.72 | 54.72 |
| ra_pair | TAIL | 24.64 | 24.64 | 200.64 | 200.64 |
| ra_mirror | IREF | 0.56 | 0.56 | 4.56 | 4.56 |
| ra_mirror | IOUT | 2.24 | 2.24 | 18.24 | 18.24 |
| ra_mirror | VSS | 4.48 | 4.48 | 36.48 | 36.48 |

The dummies' gate edges stay in the PS of the devices beside them, where
the models charge them at the field sidewall's rate rather than the gate
edge's. In both cells that net is also the body (TAIL in ra_pair, VSS in
ra_mirror), so it costs nothing. The AS and PS of M1P exceed those of M1N
because the rows with dummy units (rows 1 and 4) hold one A unit more than
B units, and a row's dummy diffusion goes to its devices by finger count.
With the source on the body, AS and PS carry no junction charge, and the
drains, which do, are equal. LVS (Magic and Netgen, section 2) passes with
the junctions in the schematics.

## 7. Primitives for the MIM capacitor, res_high_po and the native nfet

ra_cl also needs a MIM capacitor (cap_mim_m3_1), res_high_po bars and the
native nfet_03v3_nvt. `liagm.layout.mim` and `liagm.layout.res` draw the
passives, and `liagm.layout.mos` draws the native device in the same rows
as the thin-oxide ones. Every rule below is taken from the kit (the SKY130
periphery rules, the KLayout deck of sky130A and Magic's sky130A
technology) and is held in `liagm/kit.py` under the kit's rule name.

### 7.1 MIM capacitor

`mim.draw(c, w, l, x, y)` draws one capacitor whose capm spans (x, y) to
(x + w, y + l). The met3 bottom plate encloses the capm, a via3 array over
the whole capm joins the top plate to a met4 plate, and both terminals end
on met4 pads at the left side. A met4 wire from -x can therefore join either
pad without passing the other terminal's met4. The function returns the
rectangles below.

| key | layer | rectangle |
|---|---|---|
| box | all | bounding box of everything drawn, from the met3 under the bottom pad to the far edges of the met3 plate |
| top | met4 | pad at the upper left corner, joined to the met4 over the top plate |
| bottom | met4 | pad at the lower left corner, over 2 x 2 via3 on a met3 extension of the bottom plate, outside the capm |

The rules it is drawn to are listed below.

| rule | value | use |
|---|---|---|
| capm.1, capm.6 | 1.0 um, 20 | shortest side, longest side over shortest |
| capm.3 | 0.14 um | met3 enclosure of the capm |
| capm.4 | 0.14 um | capm enclosure of the via3 over the top plate |
| capm.5 | 0.14 um | capm spacing to the via3 of the bottom pad (drawn 0.39 um) |
| via3.1, via3.2, via3.5, m4.3 | 0.2, 0.2, 0.09, 0.065 um | cuts, met3 and met4 enclosure |
| m4.5ab | 0.4 um | met4 spacing between the pads and from the bottom pad to the top plate |

The two pads need l of at least 1.82 um. Magic reads capm over met3 as the
top plate and the met3 as the bottom plate, and extracts
sky130_fd_pr__cap_mim_m3_1 with the capm's w and l, top plate first. Sizes
are drawn to the 5 nm grid, so the 9.784 um of the sizing is drawn as
9.785 um. The block that places the capacitor must keep other met3 1.2 um
from the bottom plate (capm.2b).

### 7.2 res_high_po bar

`res.draw(c, w, l, x, y)` draws one horizontal bar whose body, the
poly_res marker (66/13), spans (x, y) to (x + l, y + w). w must be one of
the kit's widths (0.35, 0.69, 1.41, 2.85 and 5.73 um) and l at least
0.5 um. Each head is 2.08 um of poly past the body, contacted through
slotted licons, li, mcon, met1 and a via array to a met2 pad over the head.
Nothing else is drawn on met1 or met2, so met2 may cross the body. The
function returns the rectangles below.

| key | layer | rectangle |
|---|---|---|
| box | rpm | bounding box of everything drawn, which is the rpm |
| left | met2 | pad over the head at x - 2.08 to x + 0.08 |
| right | met2 | pad over the head at x + l - 0.08 to x + l + 2.08 |

The rules it is drawn to are listed below.

| rule | value | use |
|---|---|---|
| licon.1b, licon.1c | 0.19 um, 2.0 um | slotted licon, its long side along the bar, its inner end on the body's edge |
| licon.2c | 0.51 um | spacing of slots across the head |
| rpm.1g to rpm.1k | 1, 1, 2, 4, 8 | slots per head for 0.35, 0.69, 1.41, 2.85 and 5.73 um |
| licon.8a, li.5 | 0.08 um | poly past the slot's outer end, li around the slot |
| rpm.3, rpm.1a | 0.2 um, 1.27 um | rpm enclosure of the poly, rpm width |
| rpm.4 | 0.11 um | psdm enclosure of the poly |
| rpm.5 | 0.095 um | npc enclosure of the poly, also its maximum (npc.5) |
| poly.9 | 0.48 um | poly of the bar to other poly, diff and tap |

Magic takes poly under rpm outside poly_res as the head contact, grown
0.08 um into the body, and the rest as the body. It reports l as that body
length plus 0.16 um, which is the poly_res length, and w as the body width.
It names the device by its width (sky130_fd_pr__res_high_po_0p35), which the
kit's models define as the generic resistor at that width, so the extracted
netlist simulates as the schematic does.

### 7.3 Native nfet row

`mos_row` draws nfet_03v3_nvt as it draws the thin-oxide devices, with four
markers over the diffusion instead of one. Magic reads a gate as
nfet_03v3_nvt where lvtn, hvi and areaid.lvNative (81/60) all cover it,
and hvntm is the implant that thick-oxide n+ diffusion needs. The table
below gives each marker's enclosure of the diffusion.

| marker | rule | enclosure |
|---|---|---|
| lvtn | lvtn.4b | 0.18 um |
| hvi | hvdifftap.22 | 0.18 um |
| hvntm | hvntm.3 | 0.185 um |
| areaid.lvNative | none, drawn with lvtn | 0.18 um |

The device's limits meet the thick-oxide gate rules (L of at least 0.5 um,
hvpoly.13, and W of at least 0.29 um, hvdifftap.14), and the markers keep
their minimum widths (hvi.1, hvntm.1) at the narrowest finger. A thin-oxide
p+ tap beside the row must stay 0.18 um from the hvi (hvdifftap.23) and
0.185 um from the hvntm (hvntm.6a). Magic also keeps thin-oxide n+
diffusion 0.36 um from thick-oxide diffusion, which the block must respect
when it places the native rows beside the others. The nfet_01v8_lvt and
pfet_01v8_lvt rows are drawn exactly as before: tests/test_primitives.py
holds four of them to the polygons of tests/cases/mos_rows.jsonl, written
by tests/cases/make_mos_rows.py from the row generator of commit 011780d.

### 7.4 Test cells and sign-off

Each primitive has a test cell at the sizes of ra_cl, with its own
template and sizes in `specs/cells.toml`, drawn by `liagm layout` and
rendered by `liagm render` (`make cells`). The table below lists them.

| cell | schematic | drawn | ports |
|---|---|---|---|
| ra_mim | cap_mim_m3_1, w = l = 9.784 um | one MIM, pads labelled on met4 | TOP BOT |
| ra_res | res_high_po w 0.35 um l 16.356 um (XR1) and w 5.73 um l 9.598 um (XR2), third terminal VSS | two bars stacked, left heads aligned, in a p+ ring | A1 B1 A2 B2 VSS |
| ra_nvt | nfet_03v3_nvt, W 2 um, L 0.9 um, m = mult = 4 | 6 fingers in one row (dummy, 4 fingers, dummy), D and S on met2 tracks, G on the met1 bar above, p+ ring outside the hvi | D G S VSS |

The dummies of ra_nvt are shorted to S on all terminals and are not in the
schematic. The run `signoff run signoff/ra_cl.toml --only drc,lvs,pex -v`
(signoff 1.6c), after the three cells were built with make, ended with
`SIGNOFF PARTIAL ra_cl (not signed off): 3 passed; not run: lock, lef,
spec, rebuilt, goals, faults`. The table below gives its lines and figures
for the three cells.

| cell | drc (KLayout deck and Magic full) | lvs (Magic and Netgen) | area_um2 | wiring_fF (pex, "c") |
|---|---|---|---|---|
| ra_mim | no violation | 1 devices and 2 ports match | 110.77 | 13.02 |
| ra_res | no violation | 2 devices and 5 ports match | 231.34 | 5.977 |
| ra_nvt | no violation | 1 devices and 4 ports match | 44.933 | 5.701 |

The same run wrote the extracted netlists under build/signoff/ra_cl/netlists,
whose sizes are compared with the schematics' below.

| device | schematic | extracted (Magic) |
|---|---|---|
| ra_mim XC | w 9.784 um, l 9.784 um | w 9.785 um, l 9.785 um |
| ra_res XR1 | w 0.35 um, l 16.356 um | res_high_po_0p35, l 16.355 um |
| ra_res XR2 | w 5.73 um, l 9.598 um | res_high_po_5p73, l 9.6 um |
| ra_nvt XM | W 2 um, L 0.9 um, 4 fingers | 4 gates of w 2 um, l 0.9 um, and the 2 shorted dummies |

The extracted lengths differ from the schematic's by the grid snap alone,
at most 0.02 %. The KLayout deck holds no rule on slot size or count
(licon.1b, licon.1c, licon.2c, rpm.1g to rpm.1k), and Magic takes the head
contact from the poly and ignores the cuts, so those rules rest on the
generator and on tests/test_primitives.py alone. ra_mim has no substrate
tap, so its pex netlist holds wiring capacitance to an untied substrate
node.
