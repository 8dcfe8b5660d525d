* pex_fingers.spice  fingers for the merger, in both orientations and unequal
.subckt pex_fingers A B G S VDD VSS

* one device, two fingers the other way round, one split by a continuation
X0 A G S VSS sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.3 as=0.5 ps=4.5 w=2 l=0.5
X1 S G A VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=4.5 as=0.3 ps=2.3 w=2 l=0.5
X2 A G S VSS sky130_fd_pr__nfet_01v8_lvt ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.5
X3 S G A VSS sky130_fd_pr__nfet_01v8_lvt ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.5
X4 A G S VSS sky130_fd_pr__nfet_01v8_lvt
+ ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.5

* one grid step off in w or l, wider or longer first and after
X5 A G S VSS sky130_fd_pr__nfet_01v8_lvt ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2.005 l=0.5
X6 A G S VSS sky130_fd_pr__nfet_01v8_lvt ad=0.28 pd=2.28 as=0.28 ps=2.28 w=1.995 l=0.5
X7 A G S VSS sky130_fd_pr__nfet_01v8_lvt ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.505
X8 A G S VSS sky130_fd_pr__nfet_01v8_lvt ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.495
X9 S G A VSS sky130_fd_pr__nfet_01v8_lvt ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2.005 l=0.5

* another gate, bulk, model or source
X10 A B S VSS sky130_fd_pr__nfet_01v8_lvt ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.5
X11 A G S VDD sky130_fd_pr__nfet_01v8_lvt ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.5
X12 A G S VSS sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.5
X13 A G B VSS sky130_fd_pr__nfet_01v8_lvt ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.5

* dummies shorted on every terminal
X14 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.56 pd=4.56 as=4.48 ps=36.48 w=2 l=0.5
X15 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.28 pd=2.28 as=0 ps=0 w=2 l=0.5

* extended drain: the same orientation only
X16 A G S VSS sky130_fd_pr__nfet_g5v0d16v0 ad=0.6 pd=3 as=0.3 ps=2.6 w=5 l=0.7
X17 S G A VSS sky130_fd_pr__nfet_g5v0d16v0 ad=0.6 pd=3 as=0.3 ps=2.6 w=5 l=0.7
X18 A G S VSS sky130_fd_pr__nfet_g5v0d16v0 ad=0.6 pd=3 as=0.3 ps=2.6 w=5 l=0.7

Cw0 A S 1.5e-15
Cw1 A VSS 2.25e-15
.ends pex_fingers
