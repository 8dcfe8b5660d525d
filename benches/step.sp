* ra_cl settling of a differential output step, rising and falling
* =============================================================================
* step.sp  settling to 0.1 % of a vstep_out output step, both edges
* =============================================================================
.include benches/operating_point.inc
.options reltol=1e-4 abstol=1e-13 vntol=1e-7

* -----------------------------------------------------------------------------
* Closed-loop gain-2 network
* -----------------------------------------------------------------------------
* The source first moves the output to -vstep_out/2, then steps it to
* +vstep_out/2 at 61 ns and back at 121 ns; each edge has 60 ns to settle.
.param vin_step = {vstep_out * cfb / csamp}
Vdiff   VD     0      pwl(0 0  1n 0  6n {-vin_step/2}  61n {-vin_step/2}  61.01n {vin_step/2}
+                         121n {vin_step/2}  121.01n {-vin_step/2}  181n {-vin_step/2})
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

tran 10p 181n 0 20p
write step.raw v(vd) v(outp) v(outn) v(inp) v(inn) v(vdd) v(xdut.n5p) v(xdut.n5n) v(xdut.n8p) v(xdut.n8n)
.endc
.end
