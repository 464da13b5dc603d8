trim_cell_op: one trim cell, switched on, at the trip point of a shorted replica unit

* The trim cell's input and output are held at the replica's trip point, as
* unit_op holds a unit inverter. gm and gds are small-signal values at that
* operating point (.ac at 1 Hz). unit_i_ua is the current of one inverter of
* the replica (half of its unit's), for the count of currents in the MAC.
* trim_trip_v is the trip point of a second trim cell with its input on its
* output.

* REPLICA UNIT
vrep vdd_rep 0 {vdd}
xrep vc vc vc vc vdd_rep 0 gm_unit
evc vc_copy 0 vc 0 1

* TRIM CELL UNDER TEST
vin in vc_copy dc 0 ac 1
vout out vc_copy dc 0 ac 0
vdut vdd_dut 0 {vdd}
xdut in out vdd_dut 0 vdd_dut 0 trim_cell

* TRIM CELL ON ITS OWN TRIP POINT
vself vdd_self 0 {vdd}
xself trip trip vdd_self 0 vdd_self 0 trim_cell

.control
op
let vc_v = v(vc)
let unit_i_ua = -i(vrep) / 2 * 1e6
let trim_i_ua = -i(vdut) * 1e6
let trim_trip_v = v(trip)
print vc_v unit_i_ua trim_i_ua trim_trip_v

* The current into vout is the cell's output current, hence the minus signs.
ac lin 1 1 1
let trim_gm_us = -real(i(vout)) * 1e6
print trim_gm_us

alter @vin[acmag] = 0
alter @vout[acmag] = 1
ac lin 1 1 1
let trim_gds_us = -real(i(vout)) * 1e6
print trim_gds_us
.endc
.end
