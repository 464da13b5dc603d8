* Written by python3 -m meridian_mac.bench.rf_stimulus; the schedule is in meridian_mac/bench/rf_stimulus.py.
* 7 writes and 7 reads in cycles of 6.25 ns, 51.75 ns in all.
* CLOCKS
vwclk wclk 0 pwl(
+ 0n 0 1.7n 0 1.8n {vdd} 6.2n {vdd} 6.3n 0 7.95n 0
+ 8.05n {vdd} 12.45n {vdd} 12.55n 0 14.2n 0 14.3n {vdd} 18.7n {vdd}
+ 18.8n 0 20.45n 0 20.55n {vdd} 24.95n {vdd} 25.05n 0 26.7n 0
+ 26.8n {vdd} 31.2n {vdd} 31.3n 0 32.95n 0 33.05n {vdd} 37.45n {vdd}
+ 37.55n 0 39.2n 0 39.3n {vdd} 43.7n {vdd} 43.8n 0 51.75n 0)
vrclk rclk 0 pwl(
+ 0n 0 7.95n 0 8.05n {vdd} 12.45n {vdd} 12.55n 0 14.2n 0
+ 14.3n {vdd} 18.7n {vdd} 18.8n 0 20.45n 0 20.55n {vdd} 24.95n {vdd}
+ 25.05n 0 26.7n 0 26.8n {vdd} 31.2n {vdd} 31.3n 0 32.95n 0
+ 33.05n {vdd} 37.45n {vdd} 37.55n 0 39.2n 0 39.3n {vdd} 43.7n {vdd}
+ 43.8n 0 45.45n 0 45.55n {vdd} 49.95n {vdd} 50.05n 0 51.75n 0)

* WRITE PORT
vwe we 0 {vdd}
vwaddr0 waddr0 0 pwl(
+ 0n {vdd} 1.9n {vdd} 2n 0 8.15n 0 8.25n {vdd} 14.4n {vdd}
+ 14.5n 0 26.9n 0 27n {vdd} 33.15n {vdd} 33.25n 0 39.4n 0
+ 39.5n {vdd} 51.75n {vdd})
vwaddr1 waddr1 0 pwl(
+ 0n 0 1.9n 0 2n {vdd} 14.4n {vdd} 14.5n 0 20.65n 0
+ 20.75n {vdd} 26.9n {vdd} 27n 0 39.4n 0 39.5n {vdd} 51.75n {vdd})
vwaddr2 waddr2 0 pwl(
+ 0n 0 1.9n 0 2n {vdd} 14.4n {vdd} 14.5n 0 26.9n 0
+ 27n {vdd} 39.4n {vdd} 39.5n 0 51.75n 0)
vwaddr3 waddr3 0 pwl(
+ 0n {vdd} 1.9n {vdd} 2n 0 8.15n 0 8.25n {vdd} 14.4n {vdd}
+ 14.5n 0 20.65n 0 20.75n {vdd} 26.9n {vdd} 27n 0 33.15n 0
+ 33.25n {vdd} 39.4n {vdd} 39.5n 0 51.75n 0)
vwdata0 wdata0 0 pwl(
+ 0n 0 1.9n 0 2n {vdd} 8.15n {vdd} 8.25n 0 26.9n 0
+ 27n {vdd} 39.4n {vdd} 39.5n 0 51.75n 0)
vwdata1 wdata1 0 pwl(
+ 0n {vdd} 1.9n {vdd} 2n 0 8.15n 0 8.25n {vdd} 14.4n {vdd}
+ 14.5n 0 26.9n 0 27n {vdd} 39.4n {vdd} 39.5n 0 51.75n 0)
vwdata2 wdata2 0 pwl(
+ 0n 0 1.9n 0 2n {vdd} 8.15n {vdd} 8.25n 0 26.9n 0
+ 27n {vdd} 39.4n {vdd} 39.5n 0 51.75n 0)
vwdata3 wdata3 0 pwl(
+ 0n {vdd} 1.9n {vdd} 2n 0 8.15n 0 8.25n {vdd} 14.4n {vdd}
+ 14.5n 0 26.9n 0 27n {vdd} 39.4n {vdd} 39.5n 0 51.75n 0)
vwdata4 wdata4 0 pwl(
+ 0n 0 1.9n 0 2n {vdd} 8.15n {vdd} 8.25n 0 26.9n 0
+ 27n {vdd} 39.4n {vdd} 39.5n 0 51.75n 0)
vwdata5 wdata5 0 pwl(
+ 0n {vdd} 1.9n {vdd} 2n 0 8.15n 0 8.25n {vdd} 14.4n {vdd}
+ 14.5n 0 26.9n 0 27n {vdd} 39.4n {vdd} 39.5n 0 51.75n 0)
vwdata6 wdata6 0 pwl(
+ 0n 0 1.9n 0 2n {vdd} 8.15n {vdd} 8.25n 0 26.9n 0
+ 27n {vdd} 39.4n {vdd} 39.5n 0 51.75n 0)
vwdata7 wdata7 0 pwl(
+ 0n {vdd} 1.9n {vdd} 2n 0 8.15n 0 8.25n {vdd} 14.4n {vdd}
+ 14.5n 0 26.9n 0 27n {vdd} 39.4n {vdd} 39.5n 0 51.75n 0)

* READ PORT
vraddr0 raddr0 0 pwl(
+ 0n {vdd} 8.15n {vdd} 8.25n 0 14.4n 0 14.5n {vdd} 20.65n {vdd}
+ 20.75n 0 33.15n 0 33.25n {vdd} 39.4n {vdd} 39.5n 0 51.75n 0)
vraddr1 raddr1 0 pwl(
+ 0n 0 8.15n 0 8.25n {vdd} 20.65n {vdd} 20.75n 0 26.9n 0
+ 27n {vdd} 33.15n {vdd} 33.25n 0 51.75n 0)
vraddr2 raddr2 0 pwl(
+ 0n 0 8.15n 0 8.25n {vdd} 20.65n {vdd} 20.75n 0 33.15n 0
+ 33.25n {vdd} 45.65n {vdd} 45.75n 0 51.75n 0)
vraddr3 raddr3 0 pwl(
+ 0n {vdd} 8.15n {vdd} 8.25n 0 14.4n 0 14.5n {vdd} 20.65n {vdd}
+ 20.75n 0 26.9n 0 27n {vdd} 33.15n {vdd} 33.25n 0 39.4n 0
+ 39.5n {vdd} 45.65n {vdd} 45.75n 0 51.75n 0)
