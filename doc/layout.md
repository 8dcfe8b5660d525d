# Layout of ra_cl

## 1. Floorplan

ra_cl is drawn from build/ra_cl/sizing.json alone by `liagm layout
build/ra_cl --out build/ra_cl.gds` (`make layout`), so the netlist and the
layout change together. Every device group sits in a block of its own, a
hierarchical sub-cell inside one guard ring, and the blocks are stacked in
one column right of a routing channel. Each block brings every net it
touches to its left edge as met2 wires, and the channel holds one met3
column per net, joined to those wires by via2. Nothing in a block is drawn
above met2, so the channel's met3 and the capacitors' met3 and met4 cross
the blocks freely.

The blocks are listed below from the bottom of the column up, with the
devices that share rows in each (one bracket a group of rows). The outlines
are those of `liagm layout build/ra_cl --out build/ra_cl.gds` (`make
layout`) on the sizing that `make ra_cl` writes at the refined point of
issue 12 (doc/refine.md, section 7), read from the GDS's sub-cell
references.

| block | well / ring net | groups of rows | outline, um |
|---|---|---|---|
| bias_n | p+ ring, VSS | (MB1 MB2 MB3 MRS) (MSU MSK) | 62.3 x 11.9 |
| tail | n-well, VDD | (M0) | 231.2 x 84.0 |
| pair | n-well, TAIL | ra_pair's 2-D common-centroid array of M1P and M1N | 39.6 x 41.4 |
| sink_n | p+ ring, VSS | (M2P) (M2N) (M2D) (M4P) (M4N) | 68.7 x 20.6 |
| cm_n | p+ ring, VSS | (MKP MKN) (MKR MTS) (MNA MNB) | 59.4 x 12.8 |
| cm_p | n-well, VDD | (MPA MPB) (MCA) (MCB) | 135.5 x 12.7 |
| sense | p+ ring, VSS | (MFP MFN) (MFR) (MSA MSB), nfet_03v3_nvt | 14.9 x 13.3 |
| resistors | p+ ring, VSS | the eleven res_high_po bars | 31.0 x 39.4 |
| zero_cap | p+ ring, VSS | (CZ) | 208.3 x 24.3 |
| load_n | p+ ring, VSS | (M3P M3N M5P M5N) (M3R) | 39.7 x 22.1 |
| stage2_n | p+ ring, VSS | (M6P) (M6N) (MBN) | 51.5 x 12.6 |
| cascode_p | n-well, VDD | (M7P) (M7N) (MBD) (MSW) | 210.5 x 39.6 |
| source_p | n-well, VDD | (M8P M8N) (MB4 MBP MBQ MRA) | 235.8 x 42.4 |
| replica | n-well, XS | (M1R) | 5.8 x 4.8 |

The whole cell is 294.5 x 401.1 um, 118,135 um2 by its bounding box, the
figure ra_cl.area_um2 of `make signoff` (section 3). The stretch row area
(at most 20,000 um2) is missed by a factor of 5.9. The
gate area alone of the sized devices is about 0.022 mm2 (design review,
row 64), and rows, rings, tap strips and the channel add the rest.

The CM amplifier's blocks (cm_n, cm_p, sense, resistors, zero_cap) sit
together next to sink_n, whose M4 they drive, because their nodes are the
ones the CM loop can least afford to load (section 4). The tail source M0
sits beside the pair, and the output stack runs load_n (M5), stage2_n (M6),
cascode_p (M7) and source_p (M8) in order, so the TAIL, N5, OUT and N8
columns stay short.

## 2. Rows and rings

A group is one kit device and shape. Its rows hold two-finger units, each
unit's inner strip on its own net and its outer strips on the group's
shared net (the source, or for the sense followers the common drain), with
a dummy tied to the shared net at each row end. The units of two matched
halves alternate ABBA and the order turns on every other row. A member's
odd finger closes a row on its inner strip, with no dummy there (a listed
miss of tests/test_floorplan.py). A row is at most 240 um long. The junction
areas and perimeters of the rendered netlist come from these same rows
(`liagm.layout.floorplan.junctions`), so AD, AS, PD and PS are what is
drawn.

Each row carries a met2 track for every strip net over its fingers, spread
over the finger width where it leaves room, and both gate bars end in a via
left of the row. In the extractions of the development floorplans
(`signoff extract signoff/ra_cl.toml ra_cl`, runs not kept) adjacent met2
tracks at the minimum spacing coupled about 0.08 fF/um, which on 200 um
rows loaded TAIL and the CM nodes more than their devices do, so the
tracks are spread wherever the finger is wide enough.

A p+ ring on VSS surrounds each nfet block and an n+ ring in an n-well
surrounds each pfet block, the well on VDD, on TAIL for the pair and on XS
for the VICM replica, so that neither pair carries body effect. A tap strip
of the ring's kind runs between every two rows. Magic's full rules held the
first floorplan, which had rings only, to 2,041 places of p-diffusion more
than 15 um from an n-tap (LU.3) and 9 of n-diffusion from a p-tap (LU.2)
(`signoff run signoff/ra_cl.toml --only drc` on that floorplan; "Design
review of liagm", section 9, row 103); with the strips there are none in
the run of section 3.

The input pair is ra_pair's 2-D array at the sized 314 fingers per side (12
rows of 56 finger slots, 44 dummy fingers, one n+ tap strip), described in
the datasheet of the central cells, section 1. The eleven resistors are
horizontal res_high_po bars stacked in one p+ ring, each head's net led to
the block's edge on met2, the far head's along a lane above its bar. The two
Miller MIMs sit over the source_p block, top plate (met4) on OUTP and OUTN
and bottom plate (met3) on XP and XN, each plate led to its column on met4.

## 3. Sign-off of the drawing

The run `make signoff JOBS=8` (which draws, extracts and merges ra_cl,
then runs `signoff run signoff/ra_cl.toml`, signoff 1.6c, on 8
processors) on the refined point of issue 12 gave the following for the
drawing itself; the rows' figures on the extracted netlist are in
doc/benches.md, section 3.1.

| check | ra_cl | other cells |
|---|---|---|
| drc (KLayout deck and Magic's full rules) | no violation | ra_pair, ra_mirror, ra_mim, ra_res, ra_nvt: no violation |
| lvs (Magic and netgen) | circuits match uniquely: 73 devices and 42 nets in netgen's count, from the schematic's 62 instances | every cell matches |
| pex (parasitics "c") | 12,924 fF of wiring | every cell passes |

Density rules ran on no cell (none is a finished tile) and antenna rules
are not run by signoff; both are named in the run's notes.

## 4. Extraction and the merged netlist

Magic's extraction (`signoff extract signoff/ra_cl.toml ra_cl`) writes one
device per finger, 5,134 of them on the refined point. A step run on a netlist of that size did
not finish in 150 s of CPU, against 6 s for the schematic (doc/benches.md,
section 8), so the benches run on `liagm pex`'s merge of it, in which
exactly parallel fingers become one instance with m and mult and every
wiring capacitor is kept (72 instances, `liagm pex
build/extracted/ra_cl.spice --out build/ra_cl/ra_cl.pex.spice`). signoff takes it as the cell's
`extracted` netlist, checks it against the schematic and holds it to at
least half of Magic's capacitance.

Magic books the whole diffusion of a net on a device whose drain and source
are both on that net (a row-end dummy), on top of every other device's
share. Summed per net, Magic's netlist then gives TAIL 1,915 um2 against
965 um2 drawn and N8P 651 against 327 um2, which would double the N8P and
N8N junctions to VDD. `liagm pex` gives such devices no diffusion, and so
drops their own strips too. The merged netlist holds every net on which no
device is tied within 2 % of the rendered netlist's area
(tests/test_floorplan.py), and the tied nets come out short, a listed miss
of the same file: N8P and N8N 321 against 327 um2, FA and FB 23.8 against
24.6 um2, S2D 0.56 against 2.24 um2, TAIL 934 against 965 um2 (shorted to
the pair's own well) and VSS 86 against 503 um2 (shorted to the
substrate). Magic's booked figure equals the drawn net on most nets, but
is 23.5 against 24.6 um2 on FA and FB, so the remainder is not taken from
it.

The parasitics are capacitance only. Resistance extraction ("rc") splits
every finger's terminals into nodes of their own, so no two fingers are
parallel any more and no merge is possible; wire resistance is not in the
benches.

The wiring capacitance that the merged netlist gives the main nets is
listed below (sum of all its capacitors on the net, to any other net), from
the merged netlist of the run of section 3 (512 capacitors). The last
column gives the first layout's, drawn at the point of issue 11, which is
the file specs/ra_cl.wiring.spice that the refine of issue 12 ran against.

| net | fF | first layout, fF |
|---|---|---|
| XP / XN | 476 / 499 | 437 / 454 |
| OUTP / OUTN | 357 / 357 | 341 / 341 |
| N8P / N8N | 691 / 653 | 663 / not recorded |
| TAIL | 1,990 | 1,884 |
| VBP | 3,387 | 3,156 |
| VBPC | 1,108 | 1,038 |
| INP / INN | 190 / 212 | 180 / 202 |
| FA / FB | 74 / 79 | 42 / 46 |
| DB | 65 | 33 |
| G4 | 72 | 51 |
| CMS | 34 | 37 |
| FP / FN | 52 / 56 | 54 / 58 |

## 5. What the extraction does to the CM loop

On the first layout, drawn at the point of issue 11, the CM loop lost most
of its margin on the extracted netlist. At tt/27 °C/1.2 V the loop bench gave cm_pm 51.0° on the schematic and 13.6° with
every extracted wiring capacitor added to it, at an unchanged crossover of
26 MHz (hybrid netlists of schematic plus extracted capacitors, `signoff sim
... loop --schematic`, run for the study in build/cm_study/). With only the
capacitors of the ten CM-amplifier nets (FA, FB, DB, G4, CMS, FP, FN, FR,
SS, GZ) it gave 21.6°, and with every other capacitor 43.7°.

The cause is the folding branch of the CM amplifier, which carries 2.3 uA
per side: MCA's source (FA) sits at about 26 kOhm and the mirror node DB at
about 37 kOhm, so 30 to 60 fF of wiring puts four or five poles at 75 to
150 MHz, three to five times the CM crossover, and their lags add up to
about 30°. RZ flattens the CM amplifier's gain through the crossover, so the
loop gain falls only about 16 dB a decade there and the lost phase comes
straight out of the margin. Halving the wiring on those nets gave back only
2°. Larger folding currents with RZ lowered and CZ raised reached 45.9° at
tt but 42.4° at ss/-40 °C/1.32 V, and moved the output CM by up to 95 mV at
ff/125 °C/1.08 V, because the mirror and cascodes were not scaled with
them.

The refine of issue 12 then resized the CM amplifier against that
layout's wiring (doc/refine.md, section 7): folding current 19.25 uA a
side, RZ 8.48 kOhm, CZ 19.18 pF and averaging resistors of 23.16 kOhm. On
the extraction of its own layout, in the run of section 3, cm_pm is 47.15°
and cm_pm_swing 46.14°, both at ss/-40 °C/1.32 V and both met, although FA,
FB and DB now carry 74, 79 and 65 fF, more than the file the refine ran
against (section 4).

## 6. Not done

The plan's vertical symmetry axis is not drawn: the halves of every matched
device are interleaved in the same rows instead, which places them closer
than mirror images across an axis would. Issue 12 asked for parasitics
"rc"; the cell is extracted with "c", because resistance extraction leaves
no parallel fingers to merge (section 4), so wire resistance is not in the
benches. No antenna or density check is run. The area is 5.9 times the
stretch row. The junctions of devices whose drain and source are one net
are short in the merged netlist (section 4). The wiring file that the
refine ran against is the first layout's, not this one's.
