* resistor divider with an unknown model
* =============================================================================
* broken.sp  a bench deck that ngspice refuses
* =============================================================================
Vs      TOP    0      {vdd}
R1      TOP    MID    1k
M1      MID    TOP    0      0      nowhere_model  W=1u L=1u

.control
set noaskquit
op
let vicm_v = v(mid)
print vicm_v
.endc
.end
