switch_settle: one switch slice driving one unit, its enable stepped with the input 25 mV above VCM

* VCM from four replica units, as in the row
vsupply vdd 0 {vdd}
xrep0 vcm vcm vcm vcm vdd 0 gm_unit
xrep1 vcm vcm vcm vcm vdd 0 gm_unit
xrep2 vcm vcm vcm vcm vdd 0 gm_unit
xrep3 vcm vcm vcm vcm vdd 0 gm_unit
evcm vc 0 vcm 0 1

* SLICE AND ITS LOAD
vinp inp vc dc 0.025
vinn inn vc dc -0.025
ven en 0 pwl(0 0 1n 0 1.02n {vdd})
xslice inp inn vc en sa sb vdd 0 switch_slice
xunit sa sb outp outn vdd 0 gm_unit
voutp outp vc dc 0
voutn outn vc dc 0
cwire_a sa 0 3f
cwire_b sb 0 3f

.tran 1p 8n
.control
run
let error_mv = (0.025 - (v(sa) - v(vc))) * 1000
meas tran short_1ns_mv find error_mv at=2n
meas tran short_3ns_mv find error_mv at=4n
meas tran short_6ns_mv find error_mv at=7n
.endc
.end
