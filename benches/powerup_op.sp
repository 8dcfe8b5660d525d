* ra_cl node voltages at the closed-loop operating point
* =============================================================================
* powerup_op.sp  operating point of the nodes the power-up watches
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
Xdut    VDD 0 INP INN VICM OUTP OUTN OUTP OUTN VOCM IBIAS ra_cl

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* The same nodes as powerup.sp saves.
.save v(outp) v(outn) v(inp) v(inn) v(vicm) v(vdd)
.save v(xdut.vbp) v(xdut.vbpc) v(xdut.vbnc) v(xdut.xp) v(xdut.xn) v(xdut.tail)
.save v(xdut.g2) v(xdut.g4) v(xdut.su)

.control
set noaskquit
op
write powerup_op.raw
.endc
.end
