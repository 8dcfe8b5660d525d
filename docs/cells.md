# Central cells: ra_pair and ra_mirror

Sizes from `specs/cells.toml`; layout by `liagm layout CELL`, schematic by
`liagm render CELL` (both through `make cells`).

| cell | devices (schematic) | drawn | ports |
|---|---|---|---|
| ra_pair | 2 x pfet_01v8_lvt, W 2 um, L 0.35 um, m = mult = 8 | 18 fingers in one row: dummy, A B B A A B B A two-finger units, dummy; INP gates contacted above the row, INN gates below; n+ guard ring in the n-well | INP INN DP DN TAIL VDD |
| ra_mirror | nfet_01v8_lvt, W 2 um, L 0.5 um: reference m = mult = 2, output m = mult = 8 | 12 fingers in one row: dummy, O O R O O two-finger units, dummy; p+ guard ring | IREF IOUT VSS |

The row-end dummies are shorted on all terminals (gate, source and drain on
TAIL in ra_pair, on VSS in ra_mirror) and are not in the schematics.

## Sign-off figures

Run: `signoff run signoff/ra_cl.toml` (signoff 1.6c) on `make cells` of this
commit; its last line was `SIGNOFF OPEN ra_cl (not signed off): 4 passed;
open: spec; not applicable: lef, rebuilt, goals, faults`.

| cell | drc (KLayout deck and Magic full) | lvs (Magic and Netgen) | area_um2 | wiring_fF (pex, "c") |
|---|---|---|---|---|
| ra_pair | no violation | 2 devices and 6 ports match | 71.59 | 27.53 |
| ra_mirror | no violation | 2 devices and 3 ports match | 59.60 | 7.89 |

The areas equal the bounding boxes of build/CELL/CELL.gds read with gdstk
(`gdstk.read_gds(...).top_level()[0].bounding_box()`: 14.01 x 5.11 um and
11.92 x 5.00 um). The pex netlist of ra_pair holds wiring capacitance to
an untied substrate node: the pair alone has no substrate tap, which ra_cl
will have.

## Mirror ratio

Run: `pytest tests/test_mirror.py` (ngspice 45, tt, 27 °C, deck
`tests/cases/mirror_ratio.sp`: 20 uA into IREF, IOUT held at V(IREF)).

| netlist | iout_ua | ratio |
|---|---|---|
| as rendered (m = mult) | 80.0 | 4.000 |
| same, `m` taken out, `mult` left | 20.0 | 1.000 |

With equal VDS the copies are exact, so the ratio is 4 to the printed digits;
the second line shows that `mult` alone multiplies nothing.
