* resistor divider, prints a figure that is no number
* =============================================================================
* garbled.sp  a bench deck whose gain line is garbled
* =============================================================================
Vs      TOP    0      {vdd}
R1      TOP    MID    1k
R2      MID    0      1k

.control
set noaskquit
op
let vicm_v = v(mid)
print vicm_v
echo a0_db = abc
.endc
.end
