* ra_cl input stage: tail and pair headroom against the input common mode
* =============================================================================
* input_cm.sp  input CM window of the ra_cl first stage
* =============================================================================
.option threads=1
.temp -40

* -----------------------------------------------------------------------------
* Supply and tail bias
* -----------------------------------------------------------------------------
Vdd     vdd   0     1.08
Vcm     cm    0     0.25

* Eg holds the reference drain 0.2 V below VDD, near the tail's VSD in the
* cold window, so the tail copies 800 uA there. Elsewhere it gains or
* loses current only by its own drain conductance and triode.
Iref    dref  0     800u
Vset    vdd   dset  0.2
Eg      gref  0     dref  dset  1000
XMR     dref  gref  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt W=2 L=1    nf=1 m=640 mult=640

* -----------------------------------------------------------------------------
* Tail, pair, loads
* -----------------------------------------------------------------------------
XM0     t0    gref  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt W=2 L=1    nf=1 m=640 mult=640
V0      t0    tail  0

* pair in its own well at TAIL
XM1P    dp    cm    tail  tail  sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 m=160 mult=160
XM1N    dn    cm    tail  tail  sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 m=160 mult=160
VSP     dp    xp    0
VSN     dn    xn    0

* M3 diode at a quarter of each side
XM3P    xp    xp    0     0     sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5  nf=1 m=20  mult=20
XM3N    xn    xn    0     0     sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5  nf=1 m=20  mult=20

* M4 as an ideal sink of three quarters of the side current. A fixed sink
* would drag X below ground once the tail starves.
F4P     xp    0     VSP   0.75
F4N     xn    0     VSN   0.75

* -----------------------------------------------------------------------------
* Cold low supply, then hot high supply
* -----------------------------------------------------------------------------
.control
set temps = ( -40 125 )
set vdds  = ( 1.08 1.32 )
let k = 0
foreach cond cold hot
  let k = k + 1
  option temp = $temps[$&k]
  alter vdd dc = $vdds[$&k]

  * figures at fixed input CM (mV in the name)
  foreach cm 220 250 280 540 660
    let vin = $cm / 1000
    alter vcm dc = $&vin
    op
    let {$cond}_x_$cm        = v(xp)
    let {$cond}_vsd_tail_$cm = v(vdd) - v(tail)
    let {$cond}_vsd_pair_$cm = v(tail) - v(xp)
    let {$cond}_i_tail_$cm   = i(v0) * 1e6
    print {$cond}_x_$cm {$cond}_vsd_tail_$cm {$cond}_vsd_pair_$cm {$cond}_i_tail_$cm
  end

  * window where VSD1 >= 0.20 V and VSD0 >= 0.15 V
  dc vcm 0.10 1.30 0.005
  let ok = ((v(vdd) - v(tail)) ge 0.15) and ((v(tail) - v(xp)) ge 0.20)
  let {$cond}_window_lo = vecmin(v(cm) * ok + 10 * (1 - ok))
  let {$cond}_window_hi = vecmax(v(cm) * ok - 10 * (1 - ok))
  print {$cond}_window_lo {$cond}_window_hi
end
.endc
.end
