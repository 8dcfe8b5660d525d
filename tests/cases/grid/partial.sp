* resistor divider, prints one figure of the ol bench's many
* =============================================================================
* partial.sp  a bench deck that lacks the rows' figures
* =============================================================================
Vs      TOP    0      {vdd}
R1      TOP    MID    1k
R2      MID    0      1k

.control
set noaskquit
op
let vicm_v = v(mid)
print vicm_v
.endc
.end
