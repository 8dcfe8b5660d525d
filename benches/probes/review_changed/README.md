# Review probes of the changed ra_cl circuit

The seven decks here were written and run by the reviewer of the changed
circuit (design review table, section 2, findings 19 to 23). They carry
test sizes of the reviewer's own, not the sizes of sizing.json, and they
close no loop. Each deck names its corner, temperature and supply by
placeholders that are replaced before a run, for example
`sed 's/CORNER/ss/; s/TEMP/-40/; s/VDDV/1.08/' ddasense.sp > run.sp`
followed by `ngspice -b run.sp`. The `.lib` line names the combined model
library under this machine's PDK_ROOT (/opt/pdk).

## 1. Decks and placeholders

The table lists each deck, what it measures, its placeholders and the
figures its runs gave, as the reviewer recorded them.

| deck | measures | placeholders | figures |
|---|---|---|---|
| pmirror.sp | plain pfet diode mirror, ratio against the output's VSD, L 0.35 and 1 um, 3 uA/um | CORNER, TEMP, LL | ratio at L 0.35 um 0.52 to 0.69 at VSD 0.15 V, 0.60 to 0.84 at 0.2 V, 0.84 to 1.21 at 0.45 V, over tt, ss, ff and -40, 27, 125 °C |
| ddasense.sp | native differential-difference sense, 10 uA tails, pfet diode loads at 2.5 uA/um | CORNER, TEMP, VDDV, VDIFF | native VDS 5 mV and CM transconductance 2.9 uS at ss/-40 °C/1.08 V, 11 to 83 uS elsewhere, 3 to 55 times less at ±0.2 V per side |
| ddasense_wide.sp | the same sense with loads at 0.5 uA/um | CORNER, TEMP, VDDV, VDIFF | native VDS 34 mV and 53 uS at ss/-40 °C/1.08 V, 53 to 108 uS at zero difference, 1.4 to 10.7 uS at ±0.2 V per side |
| g4pole.sp | pole of G4, M4D at 15 uA and 0.25 V of degeneration driving M4P and M4N of NN times its size | CORNER, TEMP, NN | 60 to 67 MHz at NN = 10, 30 to 34 MHz at NN = 20 (tt/27, ss/125, ss/-40), G4 at 0.91 to 0.97 V |
| g4stack.sp | MLR to MLM mirror (1.5 times, L 0.35 um) into the degenerated M4D | CORNER, TEMP, VDDV | 9.5, 14.3 and 24.2 uA against 15 uA at ss/-40/1.08, tt/27/1.2 and ff/125/1.32, MLM at VSD 0.23 to 0.30 V |
| rhpo.sp | res_high_po over corner and temperature | CORNER, TEMP | 6.88 kΩ at tt/27 °C, +14 % at the high corner, -15 % at the low corner, -3 to +6 % over temperature |
| vicmrep.sp | VICM replica at 1/40 ratios, RX 74 kΩ, plain pfet bias | CORNER, TEMP, VDDV, RXV | pair VSD from 0.08 V at ss/-40/1.08 to 0.44 V at ff/125/1.32, against 0.21 V at tt/27/1.2 |

Of the decks, only rhpo.sp was run again here (tt, 27 °C: 6.876 kΩ, as recorded). No test runs them.
