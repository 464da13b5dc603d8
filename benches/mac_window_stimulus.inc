* Written by python3 -m meridian_mac.bench.stimulus mac_window; the schedule is in meridian_mac/bench/stimulus.py.
* 52 sub-intervals of 6.25 ns: the run, RST and B[3:0].
.tran 0.25n 325n
vrst rst 0 pwl(
+ 0n 0 6.25n 0 6.35n {vdd} 25n {vdd} 25.1n 0 168.75n 0
+ 168.85n {vdd} 175n {vdd} 175.1n 0 318.75n 0 318.85n {vdd} 325n {vdd})
vb0 b0 0 pwl(
+ 0n {vdd} 6.25n {vdd} 6.35n 0 175n 0 175.1n {vdd} 193.75n {vdd}
+ 193.85n 0 200n 0 200.1n {vdd} 206.25n {vdd} 206.35n 0 243.75n 0
+ 243.85n {vdd} 250n {vdd} 250.1n 0 287.5n 0 287.6n {vdd} 293.75n {vdd}
+ 293.85n 0 300n 0 300.1n {vdd} 318.75n {vdd} 318.85n 0 325n 0)
vb1 b1 0 pwl(
+ 0n 0 200n 0 200.1n {vdd} 218.75n {vdd} 218.85n 0 275n 0
+ 275.1n {vdd} 293.75n {vdd} 293.85n 0 325n 0)
vb2 b2 0 pwl(
+ 0n {vdd} 6.25n {vdd} 6.35n 0 225n 0 225.1n {vdd} 231.25n {vdd}
+ 231.35n 0 237.5n 0 237.6n {vdd} 256.25n {vdd} 256.35n 0 262.5n 0
+ 262.6n {vdd} 268.75n {vdd} 268.85n 0 325n 0)
vb3 b3 0 pwl(
+ 0n {vdd} 6.25n {vdd} 6.35n 0 231.25n 0 231.35n {vdd} 262.5n {vdd}
+ 262.6n 0 325n 0)
