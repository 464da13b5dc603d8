rf_drive_op: drive currents, gate and drain capacitance of the register file's devices, for the hand estimate of read access

* One finger of each device on its own supply. The currents are saturation
* currents at |Vgs| = |Vds| = VDD. The read stack is the bitcell's two devices
* in series with RBL at VDD. The keeper is on, with RBL at the sense trip point.
* Capacitances come from .ac at 100 MHz on a device that is off, so only its
* gate (or its drain junction and overlap) loads the source.

* IDLE UNIT
* Sign-off runs only benches that hold a cell of the library. The register
* file's operating point takes minutes, so one unit transconductor sits idle on
* its own supply instead.
vunit vdd_unit 0 {vdd}
xunit 0 0 idle_p idle_n vdd_unit 0 gm_unit

* SATURATION CURRENTS
vn dn 0 {vdd}
xn dn dn 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
vp dp 0 {vdd}
xp 0 0 dp dp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
vstack ds 0 {vdd}
xread ds ds stack 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xread_pd stack ds 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* SENSE TRIP POINT
* A NAND2 with its inputs joined, as the sense gate of every column.
vsense vdd_sense 0 {vdd}
vtrip rbl_trip 0 0
xsn_a out rbl_trip mid 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
xsn_b mid rbl_trip 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
xsp_a out rbl_trip vdd_sense vdd_sense sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xsp_b out rbl_trip vdd_sense vdd_sense sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

* KEEPER
vkeep dk 0 {vdd}
vkeep_rbl rk 0 {vdd / 2}
xkeeper rk 0 dk dk sky130_fd_pr__pfet_01v8 w=0.42 l=1.0

* GATE OF ONE INVERTER FINGER
vg_supply vdd_g 0 {vdd}
vgate g 0 dc 0 ac 1
xgn outg g 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
xgp outg g vdd_g vdd_g sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

* DRAIN OF ONE NMOS FINGER
vdrain dd 0 dc {vdd / 2} ac 1
xdn dd 0 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15

.control
op
let i_n_ua = -i(vn) * 1e6
let i_p_ua = -i(vp) * 1e6
let i_stack_ua = -i(vstack) * 1e6
let i_keeper_ua = -i(vkeep) * 1e6
print i_n_ua i_p_ua i_stack_ua i_keeper_ua

let half = v(vdd_sense) / 2
set half = $&half
dc vtrip 0 1.5 0.001
meas dc sense_trip_v when v(out) = $half

ac lin 1 100meg 100meg
let c_gate_ff = mag(i(vgate)) / (2 * pi * 100e6) * 1e15
let c_drain_ff = mag(i(vdrain)) / (2 * pi * 100e6) * 1e15
print c_gate_ff c_drain_ff
.endc
.end
