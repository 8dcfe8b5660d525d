* ra_cl input-referred noise at 1 MHz, closed-loop gain 2
* =============================================================================
* noise.sp  closed-loop-input-referred noise density
* =============================================================================
.include benches/operating_point.inc

* -----------------------------------------------------------------------------
* Closed-loop gain-2 network
* -----------------------------------------------------------------------------
Vdiff   VD     0      dc 0 ac 1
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

* output noise over the gain from VD, at 1 MHz
noise v(outp, outn) vdiff dec 10 100k 10meg
setplot noise1
write noise.raw inoise_spectrum onoise_spectrum
let vn_nv   = inoise_spectrum[10] * 1e9
let freq_hz = frequency[10]
let gain    = onoise_spectrum[10] / inoise_spectrum[10]
print freq_hz vn_nv gain
.endc
.end
