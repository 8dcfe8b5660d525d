* ra_cl power-up from an all-zero state, supply and bias ramped together
* =============================================================================
* powerup.sp  supply ramp with the summing-node CM held to VICM
* =============================================================================
.param tramp   = 10n
.param tend    = 20u
.param ibias   = 10u
.param dvicm   = 0
.param vtarget = 0
.param greset  = 1m
.param trelease = 15u

* -----------------------------------------------------------------------------
* Supply, bias reference, output CM reference
* -----------------------------------------------------------------------------
* The sources of operating_point.inc, ramped. IBIAS rises with VDD and is
* drawn from it, and VOCM stays at half of VDD throughout.
Vdd     VDD    0      pwl(0 0  {tramp} {vdd})
Bibias  VDD    IBIAS  I = {ibias} * min(time / {tramp}, 1)
Bvocm   VOCM   0      V = V(VDD) / 2

* -----------------------------------------------------------------------------
* Input CM: VICM plus dvicm, held at the summing nodes
* -----------------------------------------------------------------------------
* The parent holds its reset while the supply comes up, which ties INP and
* INN to VICM through the reset switches. A conductance of greset on the
* mean of the two stands for them, so the differential stays free; it opens
* over a few ns at trelease and the summing nodes float from then on.
Ecm     CMB    0      VICM   0      1
Vdvicm  CMREF  CMB    {dvicm}
Bhp     INP    0      I = {greset} * 0.5 * (1 - tanh((time - {trelease}) / 2n)) * ((V(INP) + V(INN)) / 2 - V(CMREF))
Bhn     INN    0      I = {greset} * 0.5 * (1 - tanh((time - {trelease}) / 2n)) * ((V(INP) + V(INN)) / 2 - V(CMREF))

* -----------------------------------------------------------------------------
* Differential DC servo
* -----------------------------------------------------------------------------
Eerr    ERR    0      OUTP   OUTN   1
Vtgt    ERR    ERRT   {vtarget}
Gserv   SERV   0      ERRT   0      1
Cserv   SERV   0      1meg
Rserv   SERV   0      100k
Bfbp    FBP    0      V = V(CMREF) + 0.1*tanh(V(SERV)/0.2)
Bfbn    FBN    0      V = V(CMREF) - 0.1*tanh(V(SERV)/0.2)
Gfbp    FBP    INP    FBP    INP    1e-11
Gfbn    FBN    INN    FBN    INN    1e-11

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
* A node that the block lacks drops out of .save without a message; the
* code that reads powerup.raw reports it.
.save time v(outp) v(outn) v(inp) v(inn) v(vicm) v(vdd)
.save v(xdut.vbp) v(xdut.vbpc) v(xdut.vbnc) v(xdut.xp) v(xdut.xn) v(xdut.tail)
.save v(xdut.g2) v(xdut.g4) v(xdut.su)
.tran 1n {tend} uic

.control
set noaskquit
run
write powerup.raw
.endc
.end
