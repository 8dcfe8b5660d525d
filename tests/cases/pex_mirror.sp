* ra_mirror output current and output capacitance
* =============================================================================
* pex_mirror.sp  ra_mirror at .op and 100 MHz, for merged and flat netlists
* =============================================================================
.option threads=1

* mirror, 20 uA reference, output held at 0.6 V
XDUT    iref  iout  vss   ra_mirror
Iref    0     iref  DC    20u
Vss     vss   0     DC    0
Vout    iout  0     DC    0.6   AC 1

.control
op
let iout_ua = -i(vout) * 1e6
print iout_ua
ac lin 1 100meg 100meg
let cout_ff = -imag(i(vout)) / (2 * pi * 100e6) * 1e15
print cout_ff
.endc
.end
