* ra_mirror current ratio at .op
* =============================================================================
* mirror_ratio.sp  output to reference current of ra_mirror
* =============================================================================
.option threads=1

* mirror and 20 uA reference
XDUT    iref  iout  0     ra_mirror
Iref    0     iref  DC    20u

* The output drain follows the reference drain, so both devices see the
* same VDS.
Ehold   hold  0     iref  0     1
Vsense  hold  iout  DC    0

* ratio
.control
op
let iref_ua = 20
let iout_ua = i(vsense) * 1e6
let ratio = iout_ua / iref_ua
print iref_ua iout_ua ratio
.endc
.end
