unit_op: one gm_unit inverter at the trip point of a shorted replica

* Inverter B of the unit under test is switched off (B on VSS), so vdut carries
* inverter A's current and only the leakage of one off NMOS besides.
* gm and gds are small-signal values at the operating point (.ac at 1 Hz).

* REPLICA
vrep vdd_rep 0 {vdd}
xrep vc vc_b vc_b vc vdd_rep 0 gm_unit
evc vc_copy 0 vc 0 1

* UNIT UNDER TEST
vin a vc_copy dc 0 ac 1
vout outn vc_copy dc 0 ac 0
vdut vdd_dut 0 {vdd}
xdut a 0 outp outn vdd_dut 0 gm_unit

.control
op
let vc_v = v(vc)
let i_ua = -i(vdut) * 1e6
print vc_v i_ua

* The current into vout is the inverter's output current, hence the minus signs.
ac lin 1 1 1
let gm_us = -real(i(vout)) * 1e6
print gm_us
set gm = "$&gm_us"

alter @vin[acmag] = 0
alter @vout[acmag] = 1
ac lin 1 1 1
let gds_us = -real(i(vout)) * 1e6
let gm_over_gds = $gm / gds_us
print gds_us gm_over_gds
.endc
.end
