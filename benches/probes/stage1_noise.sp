* ra_cl stage 1: differential noise at X referred to the inputs, 1 MHz
* =============================================================================
* stage1_noise.sp  stage-1 noise of the ra_cl input stage
* =============================================================================
.option threads=1
.temp 125

* -----------------------------------------------------------------------------
* Stage 1: pair, M3 diode, M4 sink
* -----------------------------------------------------------------------------
* The tail is ideal and noiseless, so the supply does not enter.
.subckt stage1 inp inn xp xn vdd mp=160 m3=20 m4=8 itail=800u r4=1m
It      vdd   tail  {itail}
XM1P    dp    inp   tail  tail  sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 m={mp} mult={mp}
XM1N    dn    inn   tail  tail  sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 m={mp} mult={mp}
VSP     dp    xp    0
VSN     dn    xn    0

XM3P    d3p   xp    0     0     sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5  nf=1 m={m3} mult={m3}
XM3N    d3n   xn    0     0     sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5  nf=1 m={m3} mult={m3}
V3P     xp    d3p   0
V3N     xn    d3n   0

XM4P    xp    g4    s4p   0     sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5  nf=1 m={m4} mult={m4}
XM4N    xn    g4    s4n   0     sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5  nf=1 m={m4} mult={m4}
R4P     s4p   0     {r4}
R4N     s4n   0     {r4}

* Ideal CMFB that sets I3 to a quarter of each side at DC. The 1 F
* capacitor kills it at 1 MHz, and it drives both gates alike, so its own
* noise stays common mode.
F1      g4    0     VSP   0.25
F2      g4    0     VSN   0.25
F3      0     g4    V3P   1
F4      0     g4    V3N   1
Rcm     g4    0     10Meg
Ccm     g4    0     1
.ends stage1

* -----------------------------------------------------------------------------
* Probes a (gm1 near 2 mS) and b (0.8 mA), each with M4 plain and degenerated
* -----------------------------------------------------------------------------
* Probe a is probe b scaled to 0.6 in current, widths and 1/R4. M4 plain
* runs near gm/ID 5, the degenerated M4 near gm/ID 12 over 0.24 V, and
* 1 mOhm stands for no degeneration.
Vdd          vdd          0            1.08

Vcm_a_plain  cm_a_plain   0            0.45
Vdn_a_plain  inn_a_plain  cm_a_plain   0
Vd_a_plain   inp_a_plain  inn_a_plain  dc 0 ac 1
X_a_plain    inp_a_plain  inn_a_plain  xp_a_plain  xn_a_plain  vdd  stage1 mp=96  m3=12 m4=5  itail=480u r4=1m

Vcm_a_degen  cm_a_degen   0            0.45
Vdn_a_degen  inn_a_degen  cm_a_degen   0
Vd_a_degen   inp_a_degen  inn_a_degen  dc 0 ac 1
X_a_degen    inp_a_degen  inn_a_degen  xp_a_degen  xn_a_degen  vdd  stage1 mp=96  m3=12 m4=22 itail=480u r4=1.33k

Vcm_b_plain  cm_b_plain   0            0.45
Vdn_b_plain  inn_b_plain  cm_b_plain   0
Vd_b_plain   inp_b_plain  inn_b_plain  dc 0 ac 1
X_b_plain    inp_b_plain  inn_b_plain  xp_b_plain  xn_b_plain  vdd  stage1 mp=160 m3=20 m4=8  itail=800u r4=1m

Vcm_b_degen  cm_b_degen   0            0.45
Vdn_b_degen  inn_b_degen  cm_b_degen   0
Vd_b_degen   inp_b_degen  inn_b_degen  dc 0 ac 1
X_b_degen    inp_b_degen  inn_b_degen  xp_b_degen  xn_b_degen  vdd  stage1 mp=160 m3=20 m4=36 itail=800u r4=0.8k

* -----------------------------------------------------------------------------
* Operating point and noise
* -----------------------------------------------------------------------------
.control
set probes = ( a_plain a_degen b_plain b_degen )

* input CM moved until the pair sees VSD1 = 0.25 V, as VICM would set it
foreach pass 1 2 3
  op
  foreach s $probes
    let vin = v(cm_{$s}) + 0.25 - (v(x_{$s}.tail) - v(xp_{$s}))
    alter vcm_{$s} dc = $&vin
  end
end
op

* operating point
foreach s $probes
  let {$s}_vicm     = v(cm_{$s})
  let {$s}_vsd_pair = v(x_{$s}.tail) - v(xp_{$s})
  let {$s}_i3_ua    = i(v.x_{$s}.v3p) * 1e6
  let {$s}_i4_ua    = (i(v.x_{$s}.vsp) - i(v.x_{$s}.v3p)) * 1e6
  let {$s}_gm1_ms   = @m.x_{$s}.xm1p.msky130_fd_pr__pfet_01v8_lvt[gm] * 1e3
  let {$s}_gm3_ms   = @m.x_{$s}.xm3p.msky130_fd_pr__nfet_01v8_lvt[gm] * 1e3
  let {$s}_gm4_ms   = @m.x_{$s}.xm4p.msky130_fd_pr__nfet_01v8_lvt[gm] * 1e3
  print {$s}_vicm {$s}_vsd_pair {$s}_i3_ua {$s}_i4_ua {$s}_gm1_ms {$s}_gm3_ms {$s}_gm4_ms
end

* feedback network of the limits, which the runner does not pass
set csamp = 1e-12
set cfb   = 0.5e-12

* noise at 1 MHz, shares of the output noise power
foreach s $probes
  noise v(xp_{$s},xn_{$s}) vd_{$s} dec 1 1meg 1meg 1
  let pair  = onoise.m.x_{$s}.xm1p.msky130_fd_pr__pfet_01v8_lvt^2 + onoise.m.x_{$s}.xm1n.msky130_fd_pr__pfet_01v8_lvt^2
  let m3    = onoise.m.x_{$s}.xm3p.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.x_{$s}.xm3n.msky130_fd_pr__nfet_01v8_lvt^2
  let m4    = onoise.m.x_{$s}.xm4p.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.x_{$s}.xm4n.msky130_fd_pr__nfet_01v8_lvt^2
  let r4    = onoise_r.x_{$s}.r4p^2 + onoise_r.x_{$s}.r4n^2
  let total = onoise_spectrum^2
  let cin   = @m.x_{$s}.xm1p.msky130_fd_pr__pfet_01v8_lvt[cgg]
  let beta  = $cfb / ($cfb + $csamp + cin)

  let {$s}_a1       = onoise_spectrum / inoise_spectrum
  let {$s}_f_pair   = total / pair
  let {$s}_m3_pct   = 100 * m3 / total
  let {$s}_m4_pct   = 100 * (m4 + r4) / total
  let {$s}_cin_ff   = cin * 1e15
  let {$s}_beta     = beta
  let {$s}_vn_ota   = inoise_spectrum * 1e9
  let {$s}_vn_in    = {$s}_vn_ota / (beta * $csamp / $cfb)
  print {$s}_a1 {$s}_f_pair {$s}_m3_pct {$s}_m4_pct {$s}_cin_ff {$s}_beta {$s}_vn_ota {$s}_vn_in
end
.endc
.end
