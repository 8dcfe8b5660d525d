* ideal fully differential loop of known differential and CM loop gain
* =============================================================================
* loop_ideal.sp  ideal loops for the double-injection measurement
* =============================================================================
* The test puts .param lines for t0_dm, f1, f2, f3, t0_cm and fc in front.
* The driver has 1 kOhm of output resistance and the load 10 kOhm, so the
* true loop gain is the driver's gain times 10/11; the driver is set 1.1
* times higher to leave t0_dm and t0_cm as the loop gains at DC.

* -----------------------------------------------------------------------------
* Load side: sensed modes
* -----------------------------------------------------------------------------
Rlp     OP     0      10k
Rln     ON     0      10k
Bdm     DM     0      V = (V(OP) - V(ON)) / 2
Bcm     CM     0      V = (V(OP) + V(ON)) / 2

* -----------------------------------------------------------------------------
* Differential path: three poles
* -----------------------------------------------------------------------------
G1      0      D1     DM     0      1
R1      D1     0      1
C1      D1     0      {1 / (6.283185307179586 * f1)}
G2      0      D2     D1     0      1
R2      D2     0      1
C2      D2     0      {1 / (6.283185307179586 * f2)}
G3      0      D3     D2     0      1
R3      D3     0      1
C3      D3     0      {1 / (6.283185307179586 * f3)}

* -----------------------------------------------------------------------------
* CM path: one pole
* -----------------------------------------------------------------------------
G4      0      C4     CM     0      1
R4      C4     0      1
C4      C4     0      {1 / (6.283185307179586 * fc)}

* -----------------------------------------------------------------------------
* Driver, output resistance, probes
* -----------------------------------------------------------------------------
Bdp     DP     0      V = -1.1 * ({t0_dm} * V(D3) + {t0_cm} * V(C4))
Bdn     DN     0      V = -1.1 * (-{t0_dm} * V(D3) + {t0_cm} * V(C4))
Rop     DP     OUTP   1k
Ron     DN     OUTN   1k
Vzp     OP     OUTP   dc 0 ac 0
Vzn     ON     OUTN   dc 0 ac 0
Izp     0      OP     dc 0 ac 0
Izn     0      ON     dc 0 ac 0

.control
set noaskquit
op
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
