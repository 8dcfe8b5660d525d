* ideal first-order closed loop with a time constant per edge
* =============================================================================
* step_ideal.sp  first-order steps for the settling measurement
* =============================================================================
* The test puts .param lines for tau_rise and tau_fall in front. The
* source is the step bench's: -0.2 V from 1 ns, +0.2 V at 61 ns, -0.2 V at
* 121 ns, so V(OUTP,OUTN) steps by 0.8 V at gain 2 around an output CM of
* 0.6 V. The stack nodes of Xdut sit still, so at the step's ends the
* output cascodes keep known VDS: M6 on the low side 0.23 V, M7 on the
* high side 0.2 V, M5 0.17 V and M8 0.2 V.
Vdiff   VD     0      pwl(0 0  1n 0  6n -0.2  61n -0.2  61.01n 0.2  121n 0.2  121.01n -0.2  181n -0.2)
Ea      A      0      VD     0      1
Bo      0      OUTP   I = (V(A) + 0.6 - V(OUTP)) / (time < 121n ? {tau_rise} : {tau_fall})
Co      OUTP   0      1
.ic     V(OUTP) = 0.6
En      OUTN   0      VDD    OUTP   1
Vinp    INP    0      0.4
Vinn    INN    0      0.4
Vdd     VDD    0      1.2

.subckt stack OUTP OUTN
V5p     N5P    0      0.17
V5n     N5N    0      0.17
V8p     N8P    0      1.0
V8n     N8N    0      1.0
.ends stack
Xdut    OUTP   OUTN   stack

.control
set noaskquit
tran 10p 181n 0 20p
write step.raw v(vd) v(outp) v(outn) v(inp) v(inn) v(vdd) v(xdut.n5p) v(xdut.n5n) v(xdut.n8p) v(xdut.n8n)
.endc
.end
