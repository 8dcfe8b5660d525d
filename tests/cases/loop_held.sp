* ra_cl loop gains with the summing-node CM held to VICM
* =============================================================================
* loop_held.sp  loop gains with the summing-node CM held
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
Cfp     OP     INN    {cfb}
Cfn     ON     INP    {cfb}
Clp     OP     0      {cload}
Cln     ON     0      {cload}
Xdut    VDD 0 INP INN VICM OUTP OUTN OP ON VOCM IBIAS ra_cl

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
* Probes between the output stage and all it drives
* -----------------------------------------------------------------------------
* Each output pin drives its loads (cload, cfb, the sense pin) through a
* series voltage probe; a current probe injects into the load side.
Vzp     OP     OUTP   dc 0 ac 0
Vzn     ON     OUTN   dc 0 ac 0
Izp     0      OP     dc 0 ac 0
Izn     0      ON     dc 0 ac 0

.control
set noaskquit
op
let vicm_v    = v(vicm)
let vin_cm_v  = (v(inp) + v(inn)) / 2
let vout_cm_v = (v(outp) + v(outn)) / 2
print vicm_v vin_cm_v vout_cm_v

* differential: voltage, then current injection
alter @vzp[acmag] = 1
alter @vzn[acmag] = 1
alter @vzn[acphase] = 180
ac dec 50 10 10g
write loop_dm_v.raw v(outp) v(outn) v(op) v(on) i(vzp) i(vzn)
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 1
alter @izn[acmag] = 1
alter @izn[acphase] = 180
ac dec 50 10 10g
write loop_dm_i.raw v(outp) v(outn) v(op) v(on) i(vzp) i(vzn)

* common mode: the same, both sides in phase
alter @izp[acmag] = 0
alter @izn[acmag] = 0
alter @izn[acphase] = 0
alter @vzp[acmag] = 1
alter @vzn[acmag] = 1
alter @vzn[acphase] = 0
ac dec 50 10 10g
write loop_cm_v.raw v(outp) v(outn) v(op) v(on) i(vzp) i(vzn)
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 1
alter @izn[acmag] = 1
ac dec 50 10 10g
write loop_cm_i.raw v(outp) v(outn) v(op) v(on) i(vzp) i(vzn)
.endc
.end
