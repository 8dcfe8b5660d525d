* lossless LC outputs that ring on after the kick
* =============================================================================
* kick_ring.sp  sustained CM oscillation for the kick measure
* =============================================================================
* Each output is 1 pF to ground and 63.3 uH to VOCM, a tank at 20 MHz
* without loss, so the kick leaves the CM ringing to the end of the run.
Vocm    VOCM   0      0.6
Lp      OUTP   VOCM   63.3u
Ln      OUTN   VOCM   63.3u
Cp      OUTP   0      1p
Cn      OUTN   0      1p
Ikp     0      OUTP   pulse(0 50u 5n 0.1n 0.1n 2n 1)
Ikn     0      OUTN   pulse(0 50u 5n 0.1n 0.1n 2n 1)

.save time v(outp) v(outn) v(vocm) @ikp[current]
.tran 0.1n 1u

.control
set noaskquit
run
write kick.raw
.endc
.end
