# =============================================================================
# op_known_misses.toml  .op misses of ra_cl that stand, with their reasons
# =============================================================================
# The CM sense's devices share one reason; entries past the 5 % edge are
# listed for both of their quantities where either came near it.

[[miss]]
device   = "MSA1"
quantity = "id"
reason   = "the CM sense's split between its two sides follows the output CM offset: at tt/27 C/1.2 V the first pass balances the sense at +4.5 mV, ngspice at -2.3 mV (liagm dc), and each mV moves the sense currents and their mirrors by about 1 %"

[[miss]]
device   = "MSA1"
quantity = "gm"
reason   = "the CM sense's split between its two sides follows the output CM offset: at tt/27 C/1.2 V the first pass balances the sense at +4.5 mV, ngspice at -2.3 mV (liagm dc), and each mV moves the sense currents and their mirrors by about 1 %"

[[miss]]
device   = "MSB1"
quantity = "id"
reason   = "the CM sense's split between its two sides follows the output CM offset: at tt/27 C/1.2 V the first pass balances the sense at +4.5 mV, ngspice at -2.3 mV (liagm dc), and each mV moves the sense currents and their mirrors by about 1 %"

[[miss]]
device   = "MSB1"
quantity = "gm"
reason   = "the CM sense's split between its two sides follows the output CM offset: at tt/27 C/1.2 V the first pass balances the sense at +4.5 mV, ngspice at -2.3 mV (liagm dc), and each mV moves the sense currents and their mirrors by about 1 %"

[[miss]]
device   = "MSA2"
quantity = "id"
reason   = "the CM sense's split between its two sides follows the output CM offset: at tt/27 C/1.2 V the first pass balances the sense at +4.5 mV, ngspice at -2.3 mV (liagm dc), and each mV moves the sense currents and their mirrors by about 1 %"

[[miss]]
device   = "MSB2"
quantity = "id"
reason   = "the CM sense's split between its two sides follows the output CM offset: at tt/27 C/1.2 V the first pass balances the sense at +4.5 mV, ngspice at -2.3 mV (liagm dc), and each mV moves the sense currents and their mirrors by about 1 %"

[[miss]]
device   = "MSA3"
quantity = "id"
reason   = "the CM sense's split between its two sides follows the output CM offset: at tt/27 C/1.2 V the first pass balances the sense at +4.5 mV, ngspice at -2.3 mV (liagm dc), and each mV moves the sense currents and their mirrors by about 1 %"

[[miss]]
device   = "MSB3"
quantity = "id"
reason   = "the CM sense's split between its two sides follows the output CM offset: at tt/27 C/1.2 V the first pass balances the sense at +4.5 mV, ngspice at -2.3 mV (liagm dc), and each mV moves the sense currents and their mirrors by about 1 %"

[[miss]]
device   = "MLS"
quantity = "id"
reason   = "the CM sense's split between its two sides follows the output CM offset: at tt/27 C/1.2 V the first pass balances the sense at +4.5 mV, ngspice at -2.3 mV (liagm dc), and each mV moves the sense currents and their mirrors by about 1 %"

[[miss]]
device   = "MLS"
quantity = "gm"
reason   = "the CM sense's split between its two sides follows the output CM offset: at tt/27 C/1.2 V the first pass balances the sense at +4.5 mV, ngspice at -2.3 mV (liagm dc), and each mV moves the sense currents and their mirrors by about 1 %"

[[miss]]
device   = "MLR"
quantity = "id"
reason   = "the CM sense's split between its two sides follows the output CM offset: at tt/27 C/1.2 V the first pass balances the sense at +4.5 mV, ngspice at -2.3 mV (liagm dc), and each mV moves the sense currents and their mirrors by about 1 %"

[[miss]]
device   = "MLR"
quantity = "gm"
reason   = "the CM sense's split between its two sides follows the output CM offset: at tt/27 C/1.2 V the first pass balances the sense at +4.5 mV, ngspice at -2.3 mV (liagm dc), and each mV moves the sense currents and their mirrors by about 1 %"

[[miss]]
device   = "MLM"
quantity = "id"
reason   = "the CM sense's split between its two sides follows the output CM offset: at tt/27 C/1.2 V the first pass balances the sense at +4.5 mV, ngspice at -2.3 mV (liagm dc), and each mV moves the sense currents and their mirrors by about 1 %"

[[miss]]
device   = "MLM"
quantity = "gm"
reason   = "the CM sense's split between its two sides follows the output CM offset: at tt/27 C/1.2 V the first pass balances the sense at +4.5 mV, ngspice at -2.3 mV (liagm dc), and each mV moves the sense currents and their mirrors by about 1 %"

[[miss]]
device   = "M4D"
quantity = "id"
reason   = "the CM sense's split between its two sides follows the output CM offset: at tt/27 C/1.2 V the first pass balances the sense at +4.5 mV, ngspice at -2.3 mV (liagm dc), and each mV moves the sense currents and their mirrors by about 1 %"

[[miss]]
device   = "MLRF"
quantity = "id"
reason   = "the CM sense's split between its two sides follows the output CM offset: at tt/27 C/1.2 V the first pass balances the sense at +4.5 mV, ngspice at -2.3 mV (liagm dc), and each mV moves the sense currents and their mirrors by about 1 %"

[[miss]]
device   = "MLRF"
quantity = "gm"
reason   = "the CM sense's split between its two sides follows the output CM offset: at tt/27 C/1.2 V the first pass balances the sense at +4.5 mV, ngspice at -2.3 mV (liagm dc), and each mV moves the sense currents and their mirrors by about 1 %"

[[miss]]
device   = "MLF"
quantity = "id"
reason   = "the CM sense's split between its two sides follows the output CM offset: at tt/27 C/1.2 V the first pass balances the sense at +4.5 mV, ngspice at -2.3 mV (liagm dc), and each mV moves the sense currents and their mirrors by about 1 %"

[[miss]]
device   = "MLF"
quantity = "gm"
reason   = "the CM sense's split between its two sides follows the output CM offset: at tt/27 C/1.2 V the first pass balances the sense at +4.5 mV, ngspice at -2.3 mV (liagm dc), and each mV moves the sense currents and their mirrors by about 1 %"

[[miss]]
device   = "M4CD"
quantity = "id"
reason   = "the CM sense's split between its two sides follows the output CM offset: at tt/27 C/1.2 V the first pass balances the sense at +4.5 mV, ngspice at -2.3 mV (liagm dc), and each mV moves the sense currents and their mirrors by about 1 %"

[[miss]]
device   = "M4CD"
quantity = "gm"
reason   = "the CM sense's split between its two sides follows the output CM offset: at tt/27 C/1.2 V the first pass balances the sense at +4.5 mV, ngspice at -2.3 mV (liagm dc), and each mV moves the sense currents and their mirrors by about 1 %"
