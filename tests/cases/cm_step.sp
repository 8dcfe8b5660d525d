* ra_cl output CM response to a 1 mV step in the CM sense's inputs
* =============================================================================
* cm_step.sp  CM loop step through offsets in front of SNSP and SNSN
* =============================================================================
.include benches/operating_point.inc

* -----------------------------------------------------------------------------
* Closed-loop gain-2 network
* -----------------------------------------------------------------------------
Vdiff   VD     0      0
Esp     SRCP   CMREF  VD     0      0.5
Esn     SRCN   CMREF  VD     0      -0.5
Csp     SRCP   INP    {csamp}
Csn     SRCN   INN    {csamp}
Cfp     OUTP   INN    {cfb}
Cfn     OUTN   INP    {cfb}
Clp     OUTP   0      {cload}
Cln     OUTN   0      {cload}
Xdut    VDD 0 INP INN VICM OUTP OUTN SNP SNN VOCM IBIAS ra_cl

* The sense sees the outputs 1 mV higher from 5 ns, so the loop moves the
* output CM down by about 1 mV.
Vsnp    SNP    OUTP   pwl(0 0  5n 0  5.01n 1m  60n 1m)
Vsnn    SNN    OUTN   pwl(0 0  5n 0  5.01n 1m  60n 1m)

.control
set noaskquit
tran 2p 60n 0 5p
write cm_step.raw v(outp) v(outn)
.endc
.end
