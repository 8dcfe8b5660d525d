# liagm

liagm sizes fully differential OTAs with common-mode feedback by gm/ID on
sky130A at 1.2 V, draws them with its own gdstk primitives, and hands them to
sign-off. Its proof block is `ra_cl`, the closed-loop residue amplifier of a
12b 1 GS/s SAR-assisted pipelined ADC; the specification is
`signoff/ra_cl.limits.toml` (locked), and what is still open is
`signoff/pending`.

The layout primitives (MOS rows, taps and guard rings, via stacks, wires,
port labels, the MIM and the poly resistor) are exercised by small cells,
each with a schematic rendered from a Jinja2 template apart from its
layout, and each signed off alone:

| cell | what | sizes (specs/cells.toml) |
|---|---|---|
| ra_pair | PMOS input pair, pfet_01v8_lvt, 2-D common-centroid array, row-end dummies, shared source, n+ guard ring in an n-well on TAIL | 2 x 24 fingers, W 2 um, L 0.35 um |
| ra_mirror | 1:4 nfet_01v8_lvt mirror, interdigitated O O R O O, row-end dummies, p+ guard ring | 2 + 8 fingers, W 2 um, L 0.5 um |
| ra_mim | one cap_mim_m3_1 | 9.784 x 9.784 um |
| ra_res | two res_high_po bars in a p+ ring | w 0.35 l 16.356 um, w 5.73 l 9.598 um |
| ra_nvt | a row of nfet_03v3_nvt with row-end dummies in a p+ ring | 4 fingers, W 2 um, L 0.9 um |

The sizing's first input is a set of gm/ID tables of the kit's devices
(nfet_01v8_lvt, pfet_01v8_lvt and nfet_03v3_nvt at tt, ss and ff, -40, 27
and 125 °C), made by `make tables` into build/tables/ and never committed,
and read by `liagm.tables.lookup`. doc/tables.md gives their grid, what
they store and how they compare with direct ngspice runs.

ra_cl itself is sized by `liagm size specs/ra_cl.toml --vdd 1.2 --beta 0.33
--cload 1p` (`make ra_cl`): a first pass from the specification's rows and
the tables, which writes build/ra_cl/sizing.json, renders the netlist
build/ra_cl/ra_cl.spice (`liagm render build/ra_cl`), simulates its DC point
at the 27 PVT points of the specification, with the differential output
held at zero and at the step's ends (`liagm dc build/ra_cl`), and holds
the tables' gm and ID against one ngspice .op at tt (`liagm opcheck
build/ra_cl`, which fails on a miss above 5 % that is not on
tests/cases/op_known_misses.toml). Every rendered netlist carries the
drain and source junctions (AD, AS, PD, PS) of the rows the layout
primitives draw, and the first pass counts them from junction tables that
`make tables` builds beside the gm/ID tables. `liagm size` marks each
predicted figure met or missed against its row, names the free variables
that ended at a bound and ends with the rows predicted to miss; its exit
status stays 0, because the verdict is signoff's. The datasheet section
"First-pass sizing of ra_cl" gives the circuit, the method and the figures
of the present sizing, and holds the first pass against the benches.

The first pass lands near the design, not on it. `liagm refine
specs/ra_cl.toml --out specs/ra_cl.refined.json` (`make refine`) moves the
knobs that the spec file's `[refine]` section names (branch currents, Cc,
the load share, M8's VSD, the CM zero and the pair's density) with scipy's
COBYLA, each evaluation a sizing at those knobs and a batch of the ol,
loop, noise and step benches at six worst-case points, and minimises idd
plus a penalty on every binding row that misses its limit moved by a 10 %
margin, within a count of evaluations. It takes about half an hour on 8
cores, so its point is committed, as a generated file, and `make ra_cl`
sizes at that point (`liagm size ... --refined specs/ra_cl.refined.json`).
`liagm refine-check specs/ra_cl.refined.json build/ra_cl` (run by `make
test`) fails unless the build has the point's finger counts and its benches
reproduce the recorded worst figures. `liagm refine --count 1 --set
NAME=VALUE` evaluates one point, which is how the attempts of the datasheet
"Refine of ra_cl" were run.

`liagm bench build/ra_cl --corners tt,ss,ff --temps -40,27,125 --vdd
1.08,1.2,1.32 --mc 40 --seed 7` (`make bench`) runs the five sign-off decks
over that grid and the ol deck on 40 mismatch samples at tt, and writes
build/ra_cl/bench/values.csv, table.md (each row's worst value and where,
beside its limit, with no verdict) and plots: the loop gain at the least
phase margin, the step at the longest settling with its 0.1 % band, the
noise density at the worst point and histograms over the samples. A run
that prints no figure, or a garbled one, fails the command.

Every binding row of ra_cl is measured by five ngspice benches in
benches/ (ol, loop, noise, step, swing), each the closed-loop gain-2
network of the specification around the block, with the supply, bias and DC
network in benches/operating_point.inc. The input CM is tied to the block's
VICM pin and only the differential DC loop is closed by a servo. The loop,
step and swing benches write waveforms, and `python -m liagm.bench.post`
prints their figures, the step bench's least output-stack margin at the
step's peaks among them. `liagm cmswing build/ra_cl --csv FILE --png FILE`
runs the loop bench's CM loop with the differential output held from -0.5
to +0.5 V and plots CM loop gain at 10 Hz, crossover and margin against it
(doc/figures/cm_swing.png). `make vicm-tolerance` (`liagm vicm build/ra_cl`)
computes the input CM window and tolerance around VICM and runs ol and step
at its ends. Two more benches, powerup.sp (power-up from 0 V at two
ramps) and kick.sp (CM recovery after a charge kick into the outputs), are
run at five points by `make startup` (`liagm startup build/ra_cl`), which
writes build/ra_cl/startup.md. doc/benches.md gives the benches, the
measurement rules and the figures of the present design.

ra_cl is drawn from its sizing alone by `liagm layout build/ra_cl --out
build/ra_cl.gds` (`make layout`): every device group in a guard ring of its
own, the rows of matched halves interleaved, the input pair as ra_pair's
2-D common-centroid array in an n-well on TAIL, the resistors as
res_high_po bars, the Miller capacitors as MIMs over the devices, and a
channel of met3 columns, one a net, beside the blocks. The primitives for
the MIM, the poly resistor and the native nfet_03v3_nvt have test cells of
their own (ra_mim, ra_res, ra_nvt). Magic's extraction has one device a
finger, far too many for the benches, so `liagm pex` merges the parallel
fingers and keeps every wiring capacitor (`make extract` runs render,
layout, `signoff extract` and the merge), and signoff simulates that
netlist. `liagm wiring` writes the extraction's wiring capacitors as
specs/ra_cl.wiring.spice, which the refine adds to the netlist it
simulates. doc/layout.md gives the floorplan, the extraction and what it
does to the rows.

The input pair's layout is held to its own check, `liagm check-layout`: the
gate-area centroids of the two halves coincide within a grid step, each row
ends in dummies, and a closed, contacted tap ring of the body's type
encloses the pair. It reads the GDS with KLayout and exits non-zero on a
miss or on input it can't read.

## Set-up and use

    make          # build the cells and ra_cl, check the pair's layout and the .op agreement, run the sign-off
    make tables   # build the 27 gm/ID tables, JOBS runs at a time (default: nproc)
    make ra_cl    # size ra_cl at the refined point: sizing.json, netlist, DC at 27 points, .op check
    make layout   # draw build/ra_cl.gds from the sizing
    make extract  # render, draw, extract and merge ra_cl again, whatever the timestamps
    make refine   # run the refine again and rewrite specs/ra_cl.refined.json (about 30 min on 8 cores)
    make bench    # liagm bench over the 27 points and 40 mismatch samples
    make vicm-tolerance  # input CM window and tolerance around VICM, ol and step at its ends
    make startup  # power-up and CM kick of ra_cl at five points
    make test     # build the cells, the tables and ra_cl, run pytest, the checks, the refine check, the VICM and start-up studies and the sign-off, print signoff/pending

Both create the virtual environment they need (`.venv`, Python 3.11 or
newer). Single steps: `.venv/bin/python -m liagm.cli layout ra_pair`,
`.venv/bin/python -m liagm.cli render ra_pair` (`--out`, `--sizes`),
`.venv/bin/python -m liagm.cli check-layout build/ra_pair/ra_pair.gds ra_pair`
(`--gates`), `.venv/bin/python -m liagm.cli sim DECK --corner ss
--include NETLIST` for one ngspice deck with the kit's models of a corner,
`.venv/bin/python -m liagm.cli tables` (`--devices`, `--corners`,
`--temps=`, `--jobs`), and `.venv/bin/python -m liagm.cli lookup
nfet_01v8_lvt --l 0.5 --w 2 --vds 0.6 --gm-id 12` for one finger at a
gm/ID.

## Folders

| folder | holds |
|---|---|
| liagm/ | the tool: kit, ngspice runner, tables, cells, command line; layout/ holds the gdstk primitives and the layout check, sizing/ the first pass, the refine, netlist, DC and .op check, bench/ the bench runner, the measurements, the PVT grid and its plots and the VICM and start-up studies |
| templates/ | Jinja2 netlist templates |
| specs/ | sizes of the cells, design targets and refine knobs of ra_cl, the refined point (generated by liagm refine) and the layout's wiring capacitors (generated by liagm wiring) |
| benches/ | the sign-off benches, their shared include, the VICM window deck and the powerup and kick benches; probes/ holds the review probes, the class-AB pull-up probe and the step-size probe |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet sections (cells, tables, sizing, refine, benches, layout) and the design review table |
| tests/ | pytest; cases/ holds own inputs, faults/ the planted faults |

## Tools it needs

On PATH: ngspice, Magic, Netgen, KLayout, and `signoff`; `PDK_ROOT` pointing
at a tree that holds sky130A. From PyPI (installed by make): jinja2, gdstk,
numpy, scipy (the refine), klayout, pytest, matplotlib (the plots).

## Sign-off

`signoff` is the project's sign-off command: `signoff run signoff/ra_cl.toml`
runs DRC (the kit's KLayout deck and Magic's full rules), LVS (Magic and
Netgen), extraction, the specification's rows on the five benches, the
lock, and the planted faults of tests/faults/. Every row is measured on
the extracted netlist of ra_cl (`liagm pex`'s merge of Magic's
extraction), and `liagm signoff build/ra_cl` runs the same command. Its
last line is
the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that
all that failed is listed in `signoff/pending`; CI (`.ci/run`) runs it whole on
what it has just built and prints that list. ra_cl is not signed off yet: the run
gives SIGNOFF OPEN, with eight rows that miss on the extracted netlist,
three faults that can't catch and the hand-over views on that list
(doc/benches.md, section 3.1).
