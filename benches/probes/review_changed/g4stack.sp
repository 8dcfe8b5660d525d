* ra_cl review probe: MLM mirror into degenerated diode M4D, headroom
* =============================================================================
* g4stack.sp  MLM mirror into degenerated diode M4D, headroom
* =============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.option threads=1
.temp TEMP
.param vdd=VDDV
vdd   vdd  0  {vdd}
* DR current 10u into pfet diode MLR, MLM 1.5x into M4D
idr   dr   0  10u
xmlr  dr dr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 m=10 mult=10
xmlm  g4 dr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 m=15 mult=15
vm    g4 g4a 0
xm4d  g4a g4a s4d 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 m=2 mult=2
r4d   s4d 0 16.67k
.control
op
let i4d = i(vm)
let vsdm = VDDV-v(g4)
print v(g4) vsdm i4d
.endc
.end
