* ra_mirror at .op: reference current in, output drain held at the reference drain's voltage
.option threads=1
XDUT iref iout 0 ra_mirror
* 20 uA into the diode-connected reference
Iref 0 iref DC 20u
* the output drain follows the reference drain, so both see the same VDS
Ehold hold 0 iref 0 1
Vsense hold iout DC 0
.control
op
let iref_ua = 20
let iout_ua = i(vsense) * 1e6
let ratio = iout_ua / iref_ua
print iref_ua iout_ua ratio
.endc
.end
