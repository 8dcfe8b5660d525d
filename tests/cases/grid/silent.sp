* resistor divider, prints no figure
* =============================================================================
* silent.sp  a bench deck whose run prints nothing
* =============================================================================
Vs      TOP    0      {vdd}
R1      TOP    MID    1k
R2      MID    0      1k

.control
set noaskquit
op
.endc
.end
