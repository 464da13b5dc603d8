tapreg_taps: tapreg loads the 24 tap codes and the trim code from a model of the register file's RDATA

* SIMULATION SETUP
* As rf_read. The run starts with every node at 0 V (uic), and PRESETN is low until TRIM must hold.
.options klu trtol=1 vntol=1e-4 abstol=1e-10
.tran 10p 183n 0 100p uic
.save v(rclk) v(b0) v(b1) v(b2) v(b3) v(trim0) v(trim1) v(trim2)

.include benches/tapreg_taps_stimulus.inc

vsupply vdd 0 {vdd}
xdut rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7 rclk nsel tload presetn
+ b0 b1 b2 b3 trim0 trim1 trim2 vdd 0 tapreg

* B LOAD
* Each B bit drives the enables of its switch slices in the MAC, one slice for B0 and eight for B3, so the
* cell itself is the load and the bits see their own unequal capacitance. Its analog ports sit at mid-supply.
vinp inp 0 {vdd/2}
vinn inn 0 {vdd/2}
vvcm vcm 0 {vdd/2}
xload inp inn vcm b0 b1 b2 b3 sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3 vdd 0 switch_boxes

* TRIM LOAD
ctrim0 trim0 0 20f
ctrim1 trim1 0 20f
ctrim2 trim2 0 20f

.control
run
* A .meas card would make ngspice -b run the transient twice, so B3 is measured here instead.
meas tran b3_mid find v(b3) at=$&b3_mid_at
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata taps.txt v(rclk) v(b0) v(b1) v(b2) v(b3) v(trim0) v(trim1) v(trim2)
.endc
.end
