rf_pattern: every word of regfile written and read back twice, once with its complement

* SIMULATION SETUP
* As rf_read, but with trtol at 7 instead of 1 and reltol at 3e-3: the bench counts wrong bits, and each
* setting saves about a tenth of the run while moving the read of word 6 by 20 ps at most. The run starts
* with every node at 0 V (uic); every word read is written first.
.options klu trtol=7 reltol=3e-3 vntol=1e-4 abstol=1e-10
.tran 10p 314.75n 0 100p uic
.save v(rclk) v(rdata0) v(rdata1) v(rdata2) v(rdata3) v(rdata4) v(rdata5) v(rdata6) v(rdata7)

.include benches/rf_pattern_stimulus.inc

vsupply vdd 0 {vdd}
xdut wclk we waddr0 waddr1 waddr2 waddr3 wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7
+ rclk raddr0 raddr1 raddr2 raddr3 rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7 vdd 0 regfile

* TAP REGISTER INPUTS
crdata0 rdata0 0 5f
crdata1 rdata1 0 5f
crdata2 rdata2 0 5f
crdata3 rdata3 0 5f
crdata4 rdata4 0 5f
crdata5 rdata5 0 5f
crdata6 rdata6 0 5f
crdata7 rdata7 0 5f

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata rdata.txt v(rclk) v(rdata0) v(rdata1) v(rdata2) v(rdata3) v(rdata4) v(rdata5) v(rdata6) v(rdata7)
.endc
.end
