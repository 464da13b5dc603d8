tile_window: one window of the tap vector through the tile's register file and tapreg, against a mac on ideal taps

* SIMULATION SETUP
* The operating point holds the stored words with .ic. The first RCLK edges settle the latches that it leaves
* undecided, and RST holds both macs until the first sub-interval of the window ends.
.options klu reltol=1e-3 trtol=1 vntol=1e-4 abstol=1e-10
.tran 10p 177.25n 0 100p
.save v(rclk) v(xtile.b0) v(xtile.b1) v(xtile.b2) v(xtile.b3) v(xtile.trim0) v(xtile.trim1) v(xtile.trim2) v(outp) v(outn) v(refp) v(refn)

.include benches/tile_window_stimulus.inc

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* WRITE PORT AT REST
vwclk wclk 0 0
vwe we 0 0
vwaddr0 waddr0 0 0
vwaddr1 waddr1 0 0
vwaddr2 waddr2 0 0
vwaddr3 waddr3 0 0
vwdata0 wdata0 0 0
vwdata1 wdata1 0 0
vwdata2 wdata2 0 0
vwdata3 wdata3 0 0
vwdata4 wdata4 0 0
vwdata5 wdata5 0 0
vwdata6 wdata6 0 0
vwdata7 wdata7 0 0

* INPUT
* 50 mV differential around each mac's own VCM
etile_vcm tile_vcm_copy 0 vcm 0 1
vinp inp tile_vcm_copy dc 0.025
vinn inn tile_vcm_copy dc -0.025
eref_vcm ref_vcm_copy 0 ref_vcm 0 1
vref_inp ref_inp ref_vcm_copy dc 0.025
vref_inn ref_inn ref_vcm_copy dc -0.025

xtile inp inn vcm rst outp outn wclk we waddr0 waddr1 waddr2 waddr3 wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7
+ rclk raddr0 raddr1 raddr2 raddr3 nsel tload presetn vdda vddd 0 tile

* REFERENCE
* The same mac on ideal B and TRIM sources, with the tile's RST and supply
xref ref_inp ref_inn ref_vcm refb0 refb1 refb2 refb3 reftrim0 reftrim1 reftrim2 rst refp refn vdda 0 mac

.control
run
let tile_vd = v(outp) - v(outn)
let ref_vd = v(refp) - v(refn)
* A .meas card would make ngspice -b run the transient twice, so the window is measured here instead.
meas tran tile_end find tile_vd at=$&window_at
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata window.txt v(rclk) v(xtile.b0) v(xtile.b1) v(xtile.b2) v(xtile.b3) v(xtile.trim0) v(xtile.trim1) v(xtile.trim2) tile_vd ref_vd
.endc
.end
