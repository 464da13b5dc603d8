* Written by python3 -m meridian_mac.bench.tile_window stimulus; the schedule is in meridian_mac/bench/tile_window.py.
* 29 RCLK edges of 6.25 ns. The window is read at 176.75 ns, and the run ends at 177.25 ns.
* MEASURE
.csparam window_at = 176.75e-9

* CLOCK
vrclk rclk 0 pwl(
+ 0n 0 1.7n 0 1.8n {vdd} 6.2n {vdd} 6.3n 0 7.95n 0
+ 8.05n {vdd} 12.45n {vdd} 12.55n 0 14.2n 0 14.3n {vdd} 18.7n {vdd}
+ 18.8n 0 20.45n 0 20.55n {vdd} 24.95n {vdd} 25.05n 0 26.7n 0
+ 26.8n {vdd} 31.2n {vdd} 31.3n 0 32.95n 0 33.05n {vdd} 37.45n {vdd}
+ 37.55n 0 39.2n 0 39.3n {vdd} 43.7n {vdd} 43.8n 0 45.45n 0
+ 45.55n {vdd} 49.95n {vdd} 50.05n 0 51.7n 0 51.8n {vdd} 56.2n {vdd}
+ 56.3n 0 57.95n 0 58.05n {vdd} 62.45n {vdd} 62.55n 0 64.2n 0
+ 64.3n {vdd} 68.7n {vdd} 68.8n 0 70.45n 0 70.55n {vdd} 74.95n {vdd}
+ 75.05n 0 76.7n 0 76.8n {vdd} 81.2n {vdd} 81.3n 0 82.95n 0
+ 83.05n {vdd} 87.45n {vdd} 87.55n 0 89.2n 0 89.3n {vdd} 93.7n {vdd}
+ 93.8n 0 95.45n 0 95.55n {vdd} 99.95n {vdd} 100.05n 0 101.7n 0
+ 101.8n {vdd} 106.2n {vdd} 106.3n 0 107.95n 0 108.05n {vdd} 112.45n {vdd}
+ 112.55n 0 114.2n 0 114.3n {vdd} 118.7n {vdd} 118.8n 0 120.45n 0
+ 120.55n {vdd} 124.95n {vdd} 125.05n 0 126.7n 0 126.8n {vdd} 131.2n {vdd}
+ 131.3n 0 132.95n 0 133.05n {vdd} 137.45n {vdd} 137.55n 0 139.2n 0
+ 139.3n {vdd} 143.7n {vdd} 143.8n 0 145.45n 0 145.55n {vdd} 149.95n {vdd}
+ 150.05n 0 151.7n 0 151.8n {vdd} 156.2n {vdd} 156.3n 0 157.95n 0
+ 158.05n {vdd} 162.45n {vdd} 162.55n 0 164.2n 0 164.3n {vdd} 168.7n {vdd}
+ 168.8n 0 170.45n 0 170.55n {vdd} 174.95n {vdd} 175.05n 0 176.7n 0
+ 176.8n {vdd} 177.25n {vdd})

* SEQUENCER
vraddr0 raddr0 0 pwl(
+ 0n 0 8.15n 0 8.25n {vdd} 14.4n {vdd} 14.5n 0 26.9n 0
+ 27n {vdd} 39.4n {vdd} 39.5n 0 51.9n 0 52n {vdd} 64.4n {vdd}
+ 64.5n 0 76.9n 0 77n {vdd} 89.4n {vdd} 89.5n 0 101.9n 0
+ 102n {vdd} 114.4n {vdd} 114.5n 0 126.9n 0 127n {vdd} 139.4n {vdd}
+ 139.5n 0 151.9n 0 152n {vdd} 177.25n {vdd})
vraddr1 raddr1 0 pwl(
+ 0n 0 8.15n 0 8.25n {vdd} 14.4n {vdd} 14.5n 0 39.4n 0
+ 39.5n {vdd} 64.4n {vdd} 64.5n 0 89.4n 0 89.5n {vdd} 114.4n {vdd}
+ 114.5n 0 139.4n 0 139.5n {vdd} 177.25n {vdd})
vraddr2 raddr2 0 pwl(
+ 0n {vdd} 14.4n {vdd} 14.5n 0 64.4n 0 64.5n {vdd} 114.4n {vdd}
+ 114.5n 0 177.25n 0)
vraddr3 raddr3 0 pwl(
+ 0n {vdd} 14.4n {vdd} 14.5n 0 114.4n 0 114.5n {vdd} 177.25n {vdd})
vnsel nsel 0 pwl(
+ 0n 0 20.65n 0 20.75n {vdd} 26.9n {vdd} 27n 0 33.15n 0
+ 33.25n {vdd} 39.4n {vdd} 39.5n 0 45.65n 0 45.75n {vdd} 51.9n {vdd}
+ 52n 0 58.15n 0 58.25n {vdd} 64.4n {vdd} 64.5n 0 70.65n 0
+ 70.75n {vdd} 76.9n {vdd} 77n 0 83.15n 0 83.25n {vdd} 89.4n {vdd}
+ 89.5n 0 95.65n 0 95.75n {vdd} 101.9n {vdd} 102n 0 108.15n 0
+ 108.25n {vdd} 114.4n {vdd} 114.5n 0 120.65n 0 120.75n {vdd} 126.9n {vdd}
+ 127n 0 133.15n 0 133.25n {vdd} 139.4n {vdd} 139.5n 0 145.65n 0
+ 145.75n {vdd} 151.9n {vdd} 152n 0 158.15n 0 158.25n {vdd} 177.25n {vdd})
vtload tload 0 pwl(
+ 0n 0 8.15n 0 8.25n {vdd} 14.4n {vdd} 14.5n 0 177.25n 0)
vpresetn presetn 0 pwl(
+ 0n 0 8.15n 0 8.25n {vdd} 177.25n {vdd})

* RESET
vrst rst 0 pwl(
+ 0n {vdd} 32.95n {vdd} 33.05n 0 177.25n 0)

* REFERENCE MAC
vrefb0 refb0 0 pwl(
+ 0n 0 32.95n 0 33.05n {vdd} 51.7n {vdd} 51.8n 0 57.95n 0
+ 58.05n {vdd} 64.2n {vdd} 64.3n 0 101.7n 0 101.8n {vdd} 107.95n {vdd}
+ 108.05n 0 145.45n 0 145.55n {vdd} 151.7n {vdd} 151.8n 0 157.95n 0
+ 158.05n {vdd} 177.25n {vdd})
vrefb1 refb1 0 pwl(
+ 0n 0 57.95n 0 58.05n {vdd} 76.7n {vdd} 76.8n 0 132.95n 0
+ 133.05n {vdd} 151.7n {vdd} 151.8n 0 177.25n 0)
vrefb2 refb2 0 pwl(
+ 0n 0 82.95n 0 83.05n {vdd} 89.2n {vdd} 89.3n 0 95.45n 0
+ 95.55n {vdd} 114.2n {vdd} 114.3n 0 120.45n 0 120.55n {vdd} 126.7n {vdd}
+ 126.8n 0 177.25n 0)
vrefb3 refb3 0 pwl(
+ 0n 0 89.2n 0 89.3n {vdd} 120.45n {vdd} 120.55n 0 177.25n 0)
vreftrim0 reftrim0 0 {vdd}
vreftrim1 reftrim1 0 0
vreftrim2 reftrim2 0 {vdd}

* REGISTER FILE
.ic v(xtile.xregfile_xbit0_0_q)=0 v(xtile.xregfile_xbit0_0_qb)={vdd} v(xtile.xregfile_xbit0_1_q)=0 v(xtile.xregfile_xbit0_1_qb)={vdd} v(xtile.xregfile_xbit0_2_q)=0 v(xtile.xregfile_xbit0_2_qb)={vdd} v(xtile.xregfile_xbit0_3_q)=0 v(xtile.xregfile_xbit0_3_qb)={vdd}
+ v(xtile.xregfile_xbit0_4_q)={vdd} v(xtile.xregfile_xbit0_4_qb)=0 v(xtile.xregfile_xbit0_5_q)=0 v(xtile.xregfile_xbit0_5_qb)={vdd} v(xtile.xregfile_xbit0_6_q)=0 v(xtile.xregfile_xbit0_6_qb)={vdd} v(xtile.xregfile_xbit0_7_q)=0 v(xtile.xregfile_xbit0_7_qb)={vdd}
.ic v(xtile.xregfile_xbit1_0_q)={vdd} v(xtile.xregfile_xbit1_0_qb)=0 v(xtile.xregfile_xbit1_1_q)=0 v(xtile.xregfile_xbit1_1_qb)={vdd} v(xtile.xregfile_xbit1_2_q)=0 v(xtile.xregfile_xbit1_2_qb)={vdd} v(xtile.xregfile_xbit1_3_q)=0 v(xtile.xregfile_xbit1_3_qb)={vdd}
+ v(xtile.xregfile_xbit1_4_q)={vdd} v(xtile.xregfile_xbit1_4_qb)=0 v(xtile.xregfile_xbit1_5_q)=0 v(xtile.xregfile_xbit1_5_qb)={vdd} v(xtile.xregfile_xbit1_6_q)=0 v(xtile.xregfile_xbit1_6_qb)={vdd} v(xtile.xregfile_xbit1_7_q)=0 v(xtile.xregfile_xbit1_7_qb)={vdd}
.ic v(xtile.xregfile_xbit2_0_q)=0 v(xtile.xregfile_xbit2_0_qb)={vdd} v(xtile.xregfile_xbit2_1_q)=0 v(xtile.xregfile_xbit2_1_qb)={vdd} v(xtile.xregfile_xbit2_2_q)=0 v(xtile.xregfile_xbit2_2_qb)={vdd} v(xtile.xregfile_xbit2_3_q)=0 v(xtile.xregfile_xbit2_3_qb)={vdd}
+ v(xtile.xregfile_xbit2_4_q)={vdd} v(xtile.xregfile_xbit2_4_qb)=0 v(xtile.xregfile_xbit2_5_q)={vdd} v(xtile.xregfile_xbit2_5_qb)=0 v(xtile.xregfile_xbit2_6_q)=0 v(xtile.xregfile_xbit2_6_qb)={vdd} v(xtile.xregfile_xbit2_7_q)=0 v(xtile.xregfile_xbit2_7_qb)={vdd}
.ic v(xtile.xregfile_xbit3_0_q)=0 v(xtile.xregfile_xbit3_0_qb)={vdd} v(xtile.xregfile_xbit3_1_q)={vdd} v(xtile.xregfile_xbit3_1_qb)=0 v(xtile.xregfile_xbit3_2_q)=0 v(xtile.xregfile_xbit3_2_qb)={vdd} v(xtile.xregfile_xbit3_3_q)=0 v(xtile.xregfile_xbit3_3_qb)={vdd}
+ v(xtile.xregfile_xbit3_4_q)=0 v(xtile.xregfile_xbit3_4_qb)={vdd} v(xtile.xregfile_xbit3_5_q)={vdd} v(xtile.xregfile_xbit3_5_qb)=0 v(xtile.xregfile_xbit3_6_q)=0 v(xtile.xregfile_xbit3_6_qb)={vdd} v(xtile.xregfile_xbit3_7_q)=0 v(xtile.xregfile_xbit3_7_qb)={vdd}
.ic v(xtile.xregfile_xbit4_0_q)=0 v(xtile.xregfile_xbit4_0_qb)={vdd} v(xtile.xregfile_xbit4_1_q)=0 v(xtile.xregfile_xbit4_1_qb)={vdd} v(xtile.xregfile_xbit4_2_q)=0 v(xtile.xregfile_xbit4_2_qb)={vdd} v(xtile.xregfile_xbit4_3_q)=0 v(xtile.xregfile_xbit4_3_qb)={vdd}
+ v(xtile.xregfile_xbit4_4_q)=0 v(xtile.xregfile_xbit4_4_qb)={vdd} v(xtile.xregfile_xbit4_5_q)=0 v(xtile.xregfile_xbit4_5_qb)={vdd} v(xtile.xregfile_xbit4_6_q)={vdd} v(xtile.xregfile_xbit4_6_qb)=0 v(xtile.xregfile_xbit4_7_q)=0 v(xtile.xregfile_xbit4_7_qb)={vdd}
.ic v(xtile.xregfile_xbit5_0_q)=0 v(xtile.xregfile_xbit5_0_qb)={vdd} v(xtile.xregfile_xbit5_1_q)=0 v(xtile.xregfile_xbit5_1_qb)={vdd} v(xtile.xregfile_xbit5_2_q)=0 v(xtile.xregfile_xbit5_2_qb)={vdd} v(xtile.xregfile_xbit5_3_q)={vdd} v(xtile.xregfile_xbit5_3_qb)=0
+ v(xtile.xregfile_xbit5_4_q)=0 v(xtile.xregfile_xbit5_4_qb)={vdd} v(xtile.xregfile_xbit5_5_q)=0 v(xtile.xregfile_xbit5_5_qb)={vdd} v(xtile.xregfile_xbit5_6_q)={vdd} v(xtile.xregfile_xbit5_6_qb)=0 v(xtile.xregfile_xbit5_7_q)={vdd} v(xtile.xregfile_xbit5_7_qb)=0
.ic v(xtile.xregfile_xbit6_0_q)={vdd} v(xtile.xregfile_xbit6_0_qb)=0 v(xtile.xregfile_xbit6_1_q)=0 v(xtile.xregfile_xbit6_1_qb)={vdd} v(xtile.xregfile_xbit6_2_q)={vdd} v(xtile.xregfile_xbit6_2_qb)=0 v(xtile.xregfile_xbit6_3_q)={vdd} v(xtile.xregfile_xbit6_3_qb)=0
+ v(xtile.xregfile_xbit6_4_q)=0 v(xtile.xregfile_xbit6_4_qb)={vdd} v(xtile.xregfile_xbit6_5_q)=0 v(xtile.xregfile_xbit6_5_qb)={vdd} v(xtile.xregfile_xbit6_6_q)={vdd} v(xtile.xregfile_xbit6_6_qb)=0 v(xtile.xregfile_xbit6_7_q)={vdd} v(xtile.xregfile_xbit6_7_qb)=0
.ic v(xtile.xregfile_xbit7_0_q)=0 v(xtile.xregfile_xbit7_0_qb)={vdd} v(xtile.xregfile_xbit7_1_q)=0 v(xtile.xregfile_xbit7_1_qb)={vdd} v(xtile.xregfile_xbit7_2_q)=0 v(xtile.xregfile_xbit7_2_qb)={vdd} v(xtile.xregfile_xbit7_3_q)={vdd} v(xtile.xregfile_xbit7_3_qb)=0
+ v(xtile.xregfile_xbit7_4_q)=0 v(xtile.xregfile_xbit7_4_qb)={vdd} v(xtile.xregfile_xbit7_5_q)=0 v(xtile.xregfile_xbit7_5_qb)={vdd} v(xtile.xregfile_xbit7_6_q)={vdd} v(xtile.xregfile_xbit7_6_qb)=0 v(xtile.xregfile_xbit7_7_q)=0 v(xtile.xregfile_xbit7_7_qb)={vdd}
.ic v(xtile.xregfile_xbit8_0_q)=0 v(xtile.xregfile_xbit8_0_qb)={vdd} v(xtile.xregfile_xbit8_1_q)=0 v(xtile.xregfile_xbit8_1_qb)={vdd} v(xtile.xregfile_xbit8_2_q)=0 v(xtile.xregfile_xbit8_2_qb)={vdd} v(xtile.xregfile_xbit8_3_q)=0 v(xtile.xregfile_xbit8_3_qb)={vdd}
+ v(xtile.xregfile_xbit8_4_q)=0 v(xtile.xregfile_xbit8_4_qb)={vdd} v(xtile.xregfile_xbit8_5_q)={vdd} v(xtile.xregfile_xbit8_5_qb)=0 v(xtile.xregfile_xbit8_6_q)=0 v(xtile.xregfile_xbit8_6_qb)={vdd} v(xtile.xregfile_xbit8_7_q)=0 v(xtile.xregfile_xbit8_7_qb)={vdd}
.ic v(xtile.xregfile_xbit9_0_q)=0 v(xtile.xregfile_xbit9_0_qb)={vdd} v(xtile.xregfile_xbit9_1_q)={vdd} v(xtile.xregfile_xbit9_1_qb)=0 v(xtile.xregfile_xbit9_2_q)=0 v(xtile.xregfile_xbit9_2_qb)={vdd} v(xtile.xregfile_xbit9_3_q)=0 v(xtile.xregfile_xbit9_3_qb)={vdd}
+ v(xtile.xregfile_xbit9_4_q)={vdd} v(xtile.xregfile_xbit9_4_qb)=0 v(xtile.xregfile_xbit9_5_q)={vdd} v(xtile.xregfile_xbit9_5_qb)=0 v(xtile.xregfile_xbit9_6_q)=0 v(xtile.xregfile_xbit9_6_qb)={vdd} v(xtile.xregfile_xbit9_7_q)=0 v(xtile.xregfile_xbit9_7_qb)={vdd}
.ic v(xtile.xregfile_xbit10_0_q)=0 v(xtile.xregfile_xbit10_0_qb)={vdd} v(xtile.xregfile_xbit10_1_q)=0 v(xtile.xregfile_xbit10_1_qb)={vdd} v(xtile.xregfile_xbit10_2_q)=0 v(xtile.xregfile_xbit10_2_qb)={vdd} v(xtile.xregfile_xbit10_3_q)=0 v(xtile.xregfile_xbit10_3_qb)={vdd}
+ v(xtile.xregfile_xbit10_4_q)={vdd} v(xtile.xregfile_xbit10_4_qb)=0 v(xtile.xregfile_xbit10_5_q)=0 v(xtile.xregfile_xbit10_5_qb)={vdd} v(xtile.xregfile_xbit10_6_q)=0 v(xtile.xregfile_xbit10_6_qb)={vdd} v(xtile.xregfile_xbit10_7_q)=0 v(xtile.xregfile_xbit10_7_qb)={vdd}
.ic v(xtile.xregfile_xbit11_0_q)={vdd} v(xtile.xregfile_xbit11_0_qb)=0 v(xtile.xregfile_xbit11_1_q)=0 v(xtile.xregfile_xbit11_1_qb)={vdd} v(xtile.xregfile_xbit11_2_q)=0 v(xtile.xregfile_xbit11_2_qb)={vdd} v(xtile.xregfile_xbit11_3_q)=0 v(xtile.xregfile_xbit11_3_qb)={vdd}
+ v(xtile.xregfile_xbit11_4_q)={vdd} v(xtile.xregfile_xbit11_4_qb)=0 v(xtile.xregfile_xbit11_5_q)=0 v(xtile.xregfile_xbit11_5_qb)={vdd} v(xtile.xregfile_xbit11_6_q)=0 v(xtile.xregfile_xbit11_6_qb)={vdd} v(xtile.xregfile_xbit11_7_q)=0 v(xtile.xregfile_xbit11_7_qb)={vdd}
.ic v(xtile.xregfile_xbit12_0_q)=0 v(xtile.xregfile_xbit12_0_qb)={vdd} v(xtile.xregfile_xbit12_1_q)=0 v(xtile.xregfile_xbit12_1_qb)={vdd} v(xtile.xregfile_xbit12_2_q)=0 v(xtile.xregfile_xbit12_2_qb)={vdd} v(xtile.xregfile_xbit12_3_q)=0 v(xtile.xregfile_xbit12_3_qb)={vdd}
+ v(xtile.xregfile_xbit12_4_q)=0 v(xtile.xregfile_xbit12_4_qb)={vdd} v(xtile.xregfile_xbit12_5_q)=0 v(xtile.xregfile_xbit12_5_qb)={vdd} v(xtile.xregfile_xbit12_6_q)=0 v(xtile.xregfile_xbit12_6_qb)={vdd} v(xtile.xregfile_xbit12_7_q)=0 v(xtile.xregfile_xbit12_7_qb)={vdd}
.ic v(xtile.xregfile_xbit13_0_q)=0 v(xtile.xregfile_xbit13_0_qb)={vdd} v(xtile.xregfile_xbit13_1_q)=0 v(xtile.xregfile_xbit13_1_qb)={vdd} v(xtile.xregfile_xbit13_2_q)=0 v(xtile.xregfile_xbit13_2_qb)={vdd} v(xtile.xregfile_xbit13_3_q)=0 v(xtile.xregfile_xbit13_3_qb)={vdd}
+ v(xtile.xregfile_xbit13_4_q)=0 v(xtile.xregfile_xbit13_4_qb)={vdd} v(xtile.xregfile_xbit13_5_q)=0 v(xtile.xregfile_xbit13_5_qb)={vdd} v(xtile.xregfile_xbit13_6_q)=0 v(xtile.xregfile_xbit13_6_qb)={vdd} v(xtile.xregfile_xbit13_7_q)=0 v(xtile.xregfile_xbit13_7_qb)={vdd}
.ic v(xtile.xregfile_xbit14_0_q)=0 v(xtile.xregfile_xbit14_0_qb)={vdd} v(xtile.xregfile_xbit14_1_q)=0 v(xtile.xregfile_xbit14_1_qb)={vdd} v(xtile.xregfile_xbit14_2_q)=0 v(xtile.xregfile_xbit14_2_qb)={vdd} v(xtile.xregfile_xbit14_3_q)=0 v(xtile.xregfile_xbit14_3_qb)={vdd}
+ v(xtile.xregfile_xbit14_4_q)=0 v(xtile.xregfile_xbit14_4_qb)={vdd} v(xtile.xregfile_xbit14_5_q)=0 v(xtile.xregfile_xbit14_5_qb)={vdd} v(xtile.xregfile_xbit14_6_q)=0 v(xtile.xregfile_xbit14_6_qb)={vdd} v(xtile.xregfile_xbit14_7_q)=0 v(xtile.xregfile_xbit14_7_qb)={vdd}
.ic v(xtile.xregfile_xbit15_0_q)={vdd} v(xtile.xregfile_xbit15_0_qb)=0 v(xtile.xregfile_xbit15_1_q)=0 v(xtile.xregfile_xbit15_1_qb)={vdd} v(xtile.xregfile_xbit15_2_q)={vdd} v(xtile.xregfile_xbit15_2_qb)=0 v(xtile.xregfile_xbit15_3_q)=0 v(xtile.xregfile_xbit15_3_qb)={vdd}
+ v(xtile.xregfile_xbit15_4_q)=0 v(xtile.xregfile_xbit15_4_qb)={vdd} v(xtile.xregfile_xbit15_5_q)={vdd} v(xtile.xregfile_xbit15_5_qb)=0 v(xtile.xregfile_xbit15_6_q)=0 v(xtile.xregfile_xbit15_6_qb)={vdd} v(xtile.xregfile_xbit15_7_q)={vdd} v(xtile.xregfile_xbit15_7_qb)=0
