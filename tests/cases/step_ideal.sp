* ideal first-order closed loop with a time constant per edge
* =============================================================================
* step_ideal.sp  first-order steps for the settling measurement
* =============================================================================
* The test puts .param lines for tau_rise and tau_fall in front. The
* source is the step bench's: -0.2 V from 1 ns, +0.2 V at 61 ns, -0.2 V at
* 121 ns, so V(OUTP,OUTN) steps by 0.8 V at gain 2.
Vdiff   VD     0      pwl(0 0  1n 0  6n -0.2  61n -0.2  61.01n 0.2  121n 0.2  121.01n -0.2  181n -0.2)
Ea      A      0      VD     0      1
Bo      0      OUTP   I = (V(A) - V(OUTP)) / (time < 121n ? {tau_rise} : {tau_fall})
Co      OUTP   0      1
En      OUTN   0      OUTP   0      -1
Vinp    INP    0      0.4
Vinn    INN    0      0.4

.control
set noaskquit
tran 10p 181n 0 20p
write step.raw v(vd) v(outp) v(outn) v(inp) v(inn)
.endc
.end
