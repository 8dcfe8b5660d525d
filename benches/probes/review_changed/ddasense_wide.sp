* ra_cl review probe: same DDA, pfet loads five times wider
* =============================================================================
* ddasense_wide.sp  same DDA, pfet loads five times wider
* =============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.option threads=1
.temp TEMP
.param vdd=VDDV vd=VDIFF
vdd   vdd   0  {vdd}
vocm  vocm  0  {vdd/2}
vcm   cmx   0  0
esp   snsp  vocm  cmx 0  1
* SNSP = VOCM + vcm + vd, SNSN = VOCM + vcm - vd
vsp   snsp2 snsp {vd}
esn   snsn  vocm  cmx 0  1
vsn   snsn2 snsn {-vd}
* bias
ib    vdd   g1   10u
xb1   g1 g1 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 m=2 mult=2
xta   ta g1 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 m=2 mult=2
xtb   tb g1 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 m=2 mult=2
* pair A: SNSP against VOCM, pair B: SNSN against VOCM
xa1   ds snsp2 ta 0 sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 nf=1 m=5 mult=5
xa2   dr vocm  ta 0 sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 nf=1 m=5 mult=5
xb1s  ds snsn2 tb 0 sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 nf=1 m=5 mult=5
xb2   dr vocm  tb 0 sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 nf=1 m=5 mult=5
* pfet diode loads
vids  vdd  ds1 0
vidr  vdd  dr1 0
xls   ds ds ds1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 m=10 mult=10
xlr   dr dr dr1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 m=10 mult=10
.control
dc vcm -0.02 0.02 0.01
let idr = i(vidr)
let gcm = (idr[3]-idr[1])/0.02
print v(ta)[2] v(tb)[2] v(ds)[2] v(dr)[2] idr[2] gcm
.endc
.end
