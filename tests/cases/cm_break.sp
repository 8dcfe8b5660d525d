* ra_cl CM loop gain, broken at the sense pins
* =============================================================================
* cm_break.sp  CM loop gain with the sense pins fed apart from the outputs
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

* -----------------------------------------------------------------------------
* Summing-node CM held to VICM
* -----------------------------------------------------------------------------
* A CM-only conductance of 1 mS, as the parent's reset switches would give,
* ties the mean of INP and INN to CMREF. The summing-node CM can then not
* follow the outputs through cfb, which opens the second CM path (outputs,
* cfb, summing nodes, TAIL, X) and leaves the sense path alone.
Bhp     INP    0      I = 1m * ((V(INP) + V(INN)) / 2 - V(CMREF))
Bhn     INN    0      I = 1m * ((V(INP) + V(INN)) / 2 - V(CMREF))

* -----------------------------------------------------------------------------
* Break: each sense pin follows its output at DC only, plus a test source
* -----------------------------------------------------------------------------
Rbp     OUTP   SP0    1G
Cbp     SP0    0      1
Rbn     OUTN   SN0    1G
Cbn     SN0    0      1
Vtp     SNP    SP0    dc 0 ac 1
Vtn     SNN    SN0    dc 0 ac 1

.control
set noaskquit
op
ac dec 50 10 10g
write cm_break.raw v(outp) v(outn)
.endc
.end
