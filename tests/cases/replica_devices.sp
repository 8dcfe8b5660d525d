* VICM replica devices alone, for a hand figure of the replica's offset
* =============================================================================
* replica_devices.sp  replica devices one by one under mismatch
* =============================================================================
* The test puts .param lines in front: each device's finger width, length,
* fingers and design current, and MRA's gate and drain voltages.
Vdd     VDD    0      {vdd}

* M1R as a diode at its current: VSG
I1r     0      S1     {i_m1r}
Xm1r    0 0 S1 S1     sky130_fd_pr__pfet_01v8_lvt W={w_m1r} L={l_m1r} nf=1 m={m_m1r} mult={m_m1r}

* M3R as a diode at its current: VGS
I3r     0      D3     {i_m3r}
Xm3r    D3 D3 0 0     sky130_fd_pr__nfet_01v8_lvt W={w_m3r} L={l_m3r} nf=1 m={m_m3r} mult={m_m3r}

* MRA at its design VSG and VSD: current
Vga     GA     0      {vdd - vsg_mra}
Vda     DA     0      {vdd - vsd_mra}
Vsa     VDD    SA     0
Xmra    DA GA SA VDD  sky130_fd_pr__pfet_01v8_lvt W={w_mra} L={l_mra} nf=1 m={m_mra} mult={m_mra}

.control
set noaskquit
op
let vsg_m1r_v = v(s1)
let vgs_m3r_v = v(d3)
let i_mra_a   = i(vsa)
print vsg_m1r_v vgs_m3r_v i_mra_a
.endc
.end
