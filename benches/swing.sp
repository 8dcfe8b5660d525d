* ra_cl differential output swing at a 6 dB gain drop
* =============================================================================
* swing.sp  output swing from a DC sweep of the servo's target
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

* The servo holds V(OUTP,OUTN) at the target; V(INP,INN) is what the OTA
* needs there.
dc vtgt -1.0 1.0 40m
write swing.raw v(outp) v(outn) v(inp) v(inn)
.endc
.end
