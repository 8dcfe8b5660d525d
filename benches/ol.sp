* ra_cl open-loop gain, supply current, output CM error, offset, PSRR and VICM impedance
* =============================================================================
* ol.sp  open-loop figures at the closed-loop operating point
* =============================================================================
.include benches/operating_point.inc

* -----------------------------------------------------------------------------
* Closed-loop gain-2 network
* -----------------------------------------------------------------------------
Vdiff   VD     0      dc 0 ac 0
Esp     SRCP   CMREF  VD     0      0.5
Esn     SRCN   CMREF  VD     0      -0.5
Csp     SRCP   INP    {csamp}
Csn     SRCN   INN    {csamp}
Cfp     OUTP   INN    {cfb}
Cfn     OUTN   INP    {cfb}
Clp     OUTP   0      {cload}
Cln     OUTN   0      {cload}
Ivicm   0      VICM   dc 0 ac 0
Xdut    VDD 0 INP INN VICM OUTP OUTN OUTP OUTN VOCM IBIAS ra_cl

.control
set noaskquit
op
let vicm_v      = v(vicm)
let vin_cm_v    = (v(inp) + v(inn)) / 2
let vout_cm_v   = (v(outp) + v(outn)) / 2
let vocm_err_mv = (vout_cm_v - v(vocm)) * 1e3
let vos_mv      = (v(inp) - v(inn)) * 1e3
let idd_ma      = -i(vdd) * 1e3
print vicm_v vin_cm_v vout_cm_v vocm_err_mv vos_mv idd_ma

* open-loop gain at the OTA's own pins; point 0 is 10 Hz, point 100 1 kHz
alter @vdiff[acmag] = 1
alter @vdd[acmag]   = 0
ac dec 50 10 10g
write ol_ac.raw v(outp) v(outn) v(inp) v(inn)
let ad      = v(outp, outn) / v(inp, inn)
let a0_db   = db(ad[0])
print a0_db

* supply to differential output, the OTA's share at 1 kHz
alter @vdiff[acmag] = 0
alter @vdd[acmag]   = 1
ac dec 50 10 10g
let avdd    = v(outp, outn) - ac1.ad * v(inp, inn)
let psrr_db = db(ac1.ad[100]) - db(avdd[100])
let f_psrr  = real(frequency[100])
print psrr_db f_psrr

* output impedance of VICM, an AC current into the pin at 100 kHz
alter @vdd[acmag]   = 0
alter @ivicm[acmag] = 1
ac dec 50 10 10g
let zvicm_kohm = abs(v(vicm)[200]) / 1e3
let f_zvicm    = real(frequency[200])
print zvicm_kohm f_zvicm
.endc
.end
