* ideal first-order output CM, kicked as in the kick bench
* =============================================================================
* kick_ideal.sp  RC outputs of known time constant for the kick measure
* =============================================================================
* The test puts .param lines for tau and tkick in front. Each output is
* 1 pF to ground and tau/1 pF to VOCM, so after the pulse the CM falls
* back as exp(-t/tau) and stays within 10 % of its peak from tau ln 10.
Vocm    VOCM   0      0.6
Rp      OUTP   VOCM   {tau / 1p}
Rn      OUTN   VOCM   {tau / 1p}
Cp      OUTP   0      1p
Cn      OUTN   0      1p
Ikp     0      OUTP   pulse(0 50u 5n 0.1n 0.1n 2n 1)
Ikn     0      OUTN   pulse(0 50u 5n 0.1n 0.1n 2n 1)

.save time v(outp) v(outn) v(vocm) @ikp[current]
.tran 0.1n {tkick}

.control
set noaskquit
run
write kick.raw
.endc
.end
