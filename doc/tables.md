# gm/ID tables of the sky130A devices

## 1. Tables

The sizing reads the kit's devices from tables made by ngspice, one run per
device, process corner and temperature: nfet_01v8_lvt, pfet_01v8_lvt and
nfet_03v3_nvt at tt, ss and ff and at -40, 27 and 125 °C, 27 runs in all.
`make tables` builds them into build/tables/ (never committed) with
`liagm tables`, JOBS runs at a time (default: the machine's processor count),
one ngspice thread and one run folder each. A run loads the files that the
kit's combined library lists in the corner's `.lib` section, read from that
library when the run starts.

Every table is made per unit finger width (1, 2 and 4 um, nf = 1), because
the current per um of a finger depends on its width. In the tables built
by `make tables`, `liagm.tables.lookup` at tt/27 °C, gm/ID 12 /V, VDS 0.6 V
and VSB 0 gives the current per um below for each width.

| device | L (um) | 1 um | 2 um | 4 um | 4 um against 1 um |
|---|---|---|---|---|---|
| nfet_01v8_lvt | 0.15 | 20.21 uA/um | 22.14 uA/um | 22.02 uA/um | +9.0 % |
| nfet_01v8_lvt | 0.5 | 5.67 uA/um | 5.94 uA/um | 6.16 uA/um | +8.7 % |
| pfet_01v8_lvt | 0.35 | 0.772 uA/um | 0.747 uA/um | 0.876 uA/um | +13.4 % |

## 2. Grid

The grid is fixed by count in liagm/kit.py. VGS and VDS are swept as a
DC sweep for every VSB value, with every L and finger width of the table
in one netlist. The table below gives the axes.

| axis | values | count |
|---|---|---|
| VGS | 0 to 1.4 V in 25 mV steps; nfet_03v3_nvt from -0.3 V | 57; 69 |
| VDS | 0 to 1.4 V in 25 mV steps | 57 |
| VSB | 0 to 1.32 V in 0.165 V steps | 9 |
| L | 0.15, 0.18, 0.25, 0.35, 0.5, 0.7, 0.9, 1.2, 1.6, 2.0 um, within each device's model bins | 10, 7, 3 |
| finger width | 1, 2, 4 um | 3 |
| noise VDS | 0.15 and 1.0 V, at VSB 0 | 2 |
| noise gm/ID | 30 points from 0.99 times the peak gm/ID down to 1.01 times its value at VGS 1.4 V | 30 |

All devices share one L list, but a table holds only the lengths its
device's model bins cover. pfet_01v8_lvt is binned from 0.35 um, so its
table holds 7 lengths. nfet_03v3_nvt is binned from 0.5 to 0.908 um, so its
table holds 0.5, 0.7 and 0.9 um.

Voltages are magnitudes in the tables (VSG, VSD and VBS for the pfet). The
build printed the figures below for each table (`make tables`).

| device | DC points per table | noise points per table |
|---|---|---|
| nfet_01v8_lvt | 877,230 (10 L x 3 W x 9 VSB x 57 VGS x 57 VDS) | 1,800 |
| pfet_01v8_lvt | 614,061 (7 L x 3 W x 9 VSB x 57 VGS x 57 VDS) | 1,260 |
| nfet_03v3_nvt | 318,573 (3 L x 3 W x 9 VSB x 69 VGS x 57 VDS) | 540 |

## 3. Stored quantities

Each point of the DC grid holds the quantities below, named with their
units. The model's own figures are read from the device during the sweep.

| name | quantity |
|---|---|
| id_a | drain current of one finger |
| gm_s, gds_s, gmb_s | transconductance, output conductance, body transconductance |
| vth_v, vdsat_v | threshold and saturation voltage |
| cgg_f, cgs_f, cgd_f, cdd_f | gate, gate-source, gate-drain and drain capacitance |

The models' operating-point capacitances leave out the overlap
capacitances, which are about 1 fF of the 5.9 fF gate capacitance of a
2 um nfet finger at L 0.5 um. The build therefore runs three AC analyses at
1 MHz at every point of the noise sub-grid (gates, drains and sources
driven in turn) and adds, per L and finger width, the median excess of the
AC capacitance over the model's figure to every point. The drain
capacitance holds no junction: the model's capbd at each sub-grid point is
taken off the AC figure before the median, because the junction depends on
the drawn diffusion and on its own reverse bias (table format version 2).

Each run also writes a junction table beside the gm/ID table
(`{device}_{corner}_{temp}_junction.npz`). One DC sweep of the drain's
reverse bias to the body, 0 to 1.4 V in 25 mV steps, reads the models'
capbd of five one-finger devices at the shortest L: one with no diffusion
(its capbd is the gate-edge sidewall alone), one with AD = 10 um² and one
with PD = 10 um, and one with no diffusion at each unit finger width. The
table holds the area capacitance per um² of AD, the sidewall per um of PD
beyond the gate edge (the models read PD with the gate edge in it, perMod
1, and take the gate edge off), and the gate edge of one finger of each
width. `liagm.tables.junction(device, corner, temp, reverse_v, finger_w)`
interpolates them. A missing or garbled file, a wrong version, kit, device,
corner or temperature, a finger width off the list and a reverse bias off
0 to 1.4 V are errors. At tt/27 °C and 0.4 V the nfet_01v8_lvt reads
1.008 fF/um² and 0.032 fF/um, the pfet_01v8_lvt 0.656 fF/um² and
0.082 fF/um, and the nfet_03v3_nvt 0.726 fF/um² and 0.087 fF/um.

tests/test_junctions.py holds the models' capbd of one nfet_01v8_lvt
finger (W 2 um, L 0.5 um, tt, 27 °C, 0.5 V reverse) to a hand figure from
the card's cjs, cjsws and cjswgs with their grading and built-in
potentials, within 10 %. With AD 0.56 um² and PD 2.56 um ngspice gave
0.802 fF against 0.806 fF by hand (-0.6 %), and with no diffusion, the
gate edge alone, 0.237 fF against 0.243 fF (-2.6 %, the card's gate edge
being W less twice dwj).

Drain noise is stored on the sub-grid of §2 as two densities at 1 MHz in
A²/Hz: `sid_flicker_a2_hz` from the flicker generator and
`sid_thermal_a2_hz` from all the others. Each sub-grid run holds at most 120
devices, because ngspice takes time that grows faster than the device count
to set up a netlist. Every drain drives a 1 Ω CCVS in one series chain, so
the per-device summary of one .noise keeps the devices apart.

## 4. Look-up

`liagm.tables.lookup(device, corner, temp, L, finger_w, vds, vsb, gm_id)`
(and `liagm lookup` on the command line) returns one finger at the given
gm/ID: VGS, ID, gm, gds, gmb, VTH, VDSAT, the four capacitances, fT =
gm/(2π·cgg) and the two noise densities. vds and vsb carry the device's own
sign (negative for a pfet). VGS, VTH and VDSAT come back with that sign,
and currents, conductances and capacitances as magnitudes. On each of the
four neighbouring (VDS, VSB) planes the look-up finds the VGS where gm/ID
falls through the asked value, above the gm/ID peak, interpolating ID and
gds in their logarithm. It then blends the four planes linearly. Noise is
carried as sid/gm (thermal) and sid/gm² (flicker) at the same gm/ID, blended
between the two noise VDS values, and scaled by the point's own gm.

A look-up fails with a message that names the device, the quantity and the
value in these cases:

- an unknown kit (for example `nokit`), device or corner, or a table file
  that is missing, truncated, garbled or lacks a quantity
- vds or vsb of the wrong sign for the device
- vds or vsb off the grid, or vds outside 0.15 to 1.0 V when noise is asked
- L or finger width not on the table's list, or L below the device's
  shortest table length
- gm/ID outside the range found on a plane, or outside the noise sub-grid

It never extrapolates. `noise=False` skips the noise densities, which then
read NaN.

## 5. Agreement with ngspice

The tests of tests/test_tables.py build a small table (L 0.5 um, finger
width 2 um, VSB 0, 0.165 and 0.33 V, the kit's VGS and VDS axes and noise
sub-grid) at tt/27 °C and compare its look-ups with direct ngspice runs of
one finger at the VGS the look-up returns. The figures below were printed
by `.venv/bin/python -m pytest -q -s tests/test_tables.py`.

| check | point | table | direct run | limit |
|---|---|---|---|---|
| gm, ID, gds against .op | nfet, gm/ID 12, VDS 0.61 V, VSB 0.2 V (between grid points) | -0.15 %, -0.26 %, -0.11 % | .op | 1 % |
| fT against gm/(2π·cgg) of the .op, cgg from an AC run | same | 3.880 GHz | 3.890 GHz | 1 % |
| drain noise at 1 MHz | nfet, gm/ID 14, VDS 0.15 V, VSB 0 | 2.675e-24 A²/Hz | 2.675e-24 A²/Hz | 10 % |
| drain noise at 1 MHz | nfet, gm/ID 14, VDS 0.6 V (between noise VDS values), VSB 0 | 3.345e-24 A²/Hz | 3.455e-24 A²/Hz | 10 % |
| pfet ID and gm against .op | gm/ID 12, VDS -0.31 V, VSB -0.2 V | +0.07 %, -0.01 % | .op | 1 % |

The fT hand figure with the model's operating-point cgg alone (4.914 fF
against 5.912 fF from the AC run) would read 20 % high, which the test also
asserts. The thermal part of the nfet's drain noise is 2.53 (VDS 0.15 V) and
2.58 (VDS 0.6 V) times 8kT/(3gm), in line with the 2.4 to 2.6 that the design
review found on the kit's models.

The full tables give the figures below at gm/ID 12 /V, L 0.5 um, finger
width 2 um, VDS 0.6 V (-0.6 V for the pfet), VSB 0 (0.7 V for the native
follower), from `liagm lookup DEVICE --corner C --temp T --l 0.5 --w 2
--vds 0.6 --gm-id 12` after `make tables`.

| device | corner, temperature | ID per finger | VGS | fT | gm/gds | thermal / (8kT·gm/3) | flicker / thermal |
|---|---|---|---|---|---|---|---|
| nfet_01v8_lvt | tt, 27 °C | 11.89 uA | 0.662 V | 3.81 GHz | 77.2 | 2.64 | 0.11 |
| pfet_01v8_lvt | tt, 27 °C | 1.36 uA | -0.454 V | 0.77 GHz | 23.6 | 1.16 | 0.25 |
| nfet_03v3_nvt | tt, 27 °C | 13.85 uA | -0.004 V | 10.62 GHz | 8.7 | 1.81 | 4.02 |
| nfet_01v8_lvt | ss, 125 °C | 7.26 uA | 0.617 V | 2.45 GHz | 81.2 | 2.79 | 0.05 |
| pfet_01v8_lvt | ss, 125 °C | 0.75 uA | -0.329 V | 0.43 GHz | 24.5 | 1.16 | 0.12 |
| nfet_03v3_nvt | ss, 125 °C | 6.19 uA | -0.102 V | 5.18 GHz | 8.2 | 1.85 | 1.33 |
| nfet_01v8_lvt | ff, -40 °C | 17.52 uA | 0.688 V | 5.38 GHz | 73.6 | 2.46 | 0.21 |
| pfet_01v8_lvt | ff, -40 °C | 2.18 uA | -0.518 V | 1.17 GHz | 23.1 | 1.17 | 0.44 |
| nfet_03v3_nvt | ff, -40 °C | 23.29 uA | 0.035 V | 16.76 GHz | 9.3 | 1.70 | 9.80 |

The pfet's low gate-drain capacitance (0.04 fF for a 2 um finger) is the
model's own: its cgdo is 2e-11 F/m against 4.34e-10 F/m for the nfet.

## 6. Build time

`make tables` (`liagm tables --jobs 8`) on this machine (8 processors seen,
sized as 2 cores) built the 27 tables in 466 s wall and 60.5 min of
processor time, and wrote 640 MB. The plan's estimate for this step on
2 cores is 5 minutes or less, and this build took 7.8 minutes. The kit's
models report `Eta0 = -0.00301874 is negative` for one nlowvt bin at ss and
ff. ngspice writes that warning to bsim4v5.out in the run folder, and it
does not fail the run.

ngspice starts one thread per processor it sees unless `num_threads` is
set, and two such runs on two cores ran about 26 times slower than two
single-threaded ones (558 s against 22 s a table). Every run folder now
gets a .spiceinit with `set num_threads=1`. The `.ci/run` of commit eaa906e,
on two cores (`taskset -c 0,1`) with an empty HOME, built the 27 tables in
194 s wall, and the whole of `.ci/run` took 915 s. With the junction run
added (version 2), `liagm tables --jobs 7 --out build/tables_v2`, run on
cores 1 to 7 of this machine while nothing else ran there, built the 27
tables in 67 s wall; each junction run took under a second.

## 7. Limits

- The noise sub-grid holds VSB 0 only. At other VSB the look-up scales the
  VSB-0 densities by the point's own gm.
- The overlap capacitance added to the DC grid is one value per L and
  finger width, the median over the 60 sub-grid points. Its spread over
  bias is not stored.
- nfet_01v8_lvt look-ups at L 0.15 to 0.25 um in a pfet table fail rather
  than give a number, because the pfet model has no bin there.
