* pex_passives.spice  lines the merger passes through as they stand
.subckt pex_passives P N OUT VSS
X0 OUT P VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=1.2
X1 VSS P OUT VSS sky130_fd_pr__nfet_01v8_lvt ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=1.2
XR0 P N VSS sky130_fd_pr__res_high_po_0p35 l=9.094
XR1 N VSS VSS sky130_fd_pr__res_high_po
+ w=0.35 l=16.356
XC0 OUT P sky130_fd_pr__cap_mim_m3_1 w=9.784 l=9.784
XC1 OUT N sky130_fd_pr__cap_mim_m3_1 w=9.784 l=9.784
XD0 VSS N sky130_fd_pr__diode_pw2nd_05v5 a=0.5 p=3
D1 VSS P sky130_fd_pr__model__parasitic__diode_ps2dn area=0.25
Cw0 OUT P 1.2e-15
Cw1 OUT VSS 3.4e-15
Cw2 P untied_substrate 5.6e-17
C3 N VSS 0.25f
Rw0 N OUT 0.61
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends pex_passives
