* ra_cl review probe: plain pfet diode mirror vs mirror VSD
* =============================================================================
* pmirror.sp  plain pfet diode mirror vs mirror VSD
* =============================================================================
.param corner_vdd=1.2
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.option threads=1
.temp TEMP
* reference diode at 3 uA/um, 2 um fingers x 4
vdd vdd 0 1.2
iref g 0 24u
xd g g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=LL nf=1 m=4 mult=4
* mirror copies at fixed VSD
xm1 d1 g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=LL nf=1 m=4 mult=4
xm2 d2 g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=LL nf=1 m=4 mult=4
xm3 d3 g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=LL nf=1 m=4 mult=4
xm4 d4 g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=LL nf=1 m=4 mult=4
xm5 d5 g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=LL nf=1 m=4 mult=4
v1 d1 0 1.05
v2 d2 0 1.0
v3 d3 0 0.9
v4 d4 0 0.75
v5 d5 0 0.6
.control
op
let vsg = 1.2 - v(g)
print vsg
let r15=abs(i(v1))/24u
let r20=abs(i(v2))/24u
let r30=abs(i(v3))/24u
let r45=abs(i(v4))/24u
let r60=abs(i(v5))/24u
print r15 r20 r30 r45 r60
.endc
.end
