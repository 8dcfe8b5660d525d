* ra_cl input CM window around VICM: pair and tail headroom against dvicm
* =============================================================================
* vicm_window.sp  DC sweep of the input CM offset from VICM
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

.control
set noaskquit
op
let vicm_v    = v(vicm)
let vin_cm_v  = (v(inp) + v(inn)) / 2
let vout_cm_v = (v(outp) + v(outn)) / 2
print vicm_v vin_cm_v vout_cm_v

dc vdvicm -0.25 0.25 1m
let vsd_tail = v(vdd) - v(xdut.tail)
let vsd_p    = v(xdut.tail) - v(xdut.xp)
let vsd_n    = v(xdut.tail) - v(xdut.xn)
write vicm_window.raw vsd_tail vsd_p vsd_n v(inp) v(inn) v(vicm)
.endc
.end
