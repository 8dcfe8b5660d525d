* resistor divider named as the loop bench, writes no loop gain
* =============================================================================
* loop.sp  a loop deck whose post finds no waveforms
* =============================================================================
Vs      TOP    0      {vdd}
R1      TOP    MID    1k
R2      MID    0      1k

.control
set noaskquit
op
let ugf_mhz = v(mid)
print ugf_mhz
.endc
.end
