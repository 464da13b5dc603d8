mac_vcm_mismatch: replicas of 1, 2, 8 and 16 inverters against the trip point of the mac array

* The trip point of the array is the level V at which the outputs draw no
* current when VCM, both inputs and both outputs are all held at V. It takes in
* the 30 array inverters and the gm2 and gm3 cells of the trim code, at code 13.
* The cell's own replica (4 units, 8 inverters) is read with VCM free. The
* bench replicas stand for the other sizes and have their own supplies, so
* their currents are read apart from the cell's.

.param trim_code = 7

vsupply vdd 0 {vdd}

* BENCH REPLICAS
vsupply_one vdd_one 0 {vdd}
xone r_one 0 high_one r_one vdd_one 0 gm_unit
vsupply_unit vdd_unit 0 {vdd}
xunit r_unit r_unit r_unit r_unit vdd_unit 0 gm_unit
vsupply_eight vdd_eight 0 {vdd}
xeight1 r_eight r_eight r_eight r_eight vdd_eight 0 gm_unit
xeight2 r_eight r_eight r_eight r_eight vdd_eight 0 gm_unit
xeight3 r_eight r_eight r_eight r_eight vdd_eight 0 gm_unit
xeight4 r_eight r_eight r_eight r_eight vdd_eight 0 gm_unit
xeight5 r_eight r_eight r_eight r_eight vdd_eight 0 gm_unit
xeight6 r_eight r_eight r_eight r_eight vdd_eight 0 gm_unit
xeight7 r_eight r_eight r_eight r_eight vdd_eight 0 gm_unit
xeight8 r_eight r_eight r_eight r_eight vdd_eight 0 gm_unit

* VCM, FREE UNTIL RFORCE CLOSES
vforce force 0 dc 0.7
rforce force vcm 1e15
evcm vcm_copy 0 vcm 0 1

* INPUTS AND OUTPUTS ON VCM
vinp inp vcm_copy dc 0
vinn inn vcm_copy dc 0
voutp outp vcm_copy dc 0
voutn outn vcm_copy dc 0

* CODE 13, RESET OPEN, TRIM FROM TRIM_CODE
vb0 b0 0 {vdd}
vb1 b1 0 0
vb2 b2 0 {vdd}
vb3 b3 0 {vdd}
vrst rst 0 0
vtrim0 trim0 0 {vdd * (trim_code - 2 * floor(trim_code / 2))}
vtrim1 trim1 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vtrim2 trim2 0 {vdd * floor(trim_code / 4)}

xdut inp inn vcm b0 b1 b2 b3 trim0 trim1 trim2 rst outp outn vdd 0 mac

.control
op
let vcm_v = v(vcm)
let one_v = v(r_one)
let unit_v = v(r_unit)
let eight_v = v(r_eight)
let i_one_ua = -i(vsupply_one) * 1e6
let i_unit_ua = -i(vsupply_unit) * 1e6
let i_eight_ua = -i(vsupply_eight) * 1e6
print vcm_v i_one_ua i_unit_ua i_eight_ua
set vcm = "$&vcm_v"
set one = "$&one_v"
set unit = "$&unit_v"
set eight = "$&eight_v"
let low = vcm_v - 0.08
let high = vcm_v + 0.08
set low = "$&low"
set high = "$&high"

* TRIP POINT OF THE ARRAY
alter rforce = 1e-3
dc vforce $low $high 0.0005
let i_out = i(voutp) + i(voutn)
meas dc trip_v when i_out = 0
let trip_mv = trip_v * 1000
let replica8_mv = ($vcm - trip_v) * 1000
let replica1_mv = ($one - trip_v) * 1000
let replica2_mv = ($unit - trip_v) * 1000
let replica16_mv = ($eight - trip_v) * 1000
print trip_mv replica1_mv replica2_mv replica8_mv replica16_mv
.endc
.end
