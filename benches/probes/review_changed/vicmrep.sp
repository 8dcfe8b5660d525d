* ra_cl review probe: VICM replica with RX, plain pfet bias
* =============================================================================
* vicmrep.sp  VICM replica with RX, plain pfet bias
* =============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.option threads=1
.temp TEMP
.param vdd=VDDV
.param rx=RXV
vdd   vdd  0  {vdd}
ib    vdd  g1  10u
* bias: MB1 diode, MB2 loads the pfet diode MBP, VBP
xmb1  g1  g1  0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 m=2 mult=2
xmb2  vbp g1  0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 m=2 mult=2
xmbp  vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 m=4 mult=4
* replica: MRA 1.25x MBP feeds XS; RX to M3R; M1R diode XS to VICM; MRS sinks 10u
xmra  xs  vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 m=5 mult=5
rx    xs  xr  {rx}
xm3r  xr  xr  0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 m=1 mult=1
xm1r  vicm vicm xs xs sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 m=4 mult=4
xmrs  vicm g1 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 m=2 mult=2
.control
op
let i3r = (v(xs)-v(xr))/RXV
let vsd1 = v(xs)-v(xr)
let vsdra = VDDV-v(xs)
print v(xr) v(xs) v(vicm) vsd1 vsdra i3r
.endc
.end
