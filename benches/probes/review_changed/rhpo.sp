* ra_cl review probe: res_high_po value over corner and temperature
* =============================================================================
* rhpo.sp  res_high_po value over corner and temperature
* =============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.option threads=1
.temp TEMP
v1 a 0 0.2
xr a 0 0 sky130_fd_pr__res_high_po w=1 l=20 mult=1
.control
op
let r = 0.2/abs(i(v1))
print r
.endc
.end
