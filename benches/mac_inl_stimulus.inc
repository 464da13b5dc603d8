* Written by python3 -m meridian_mac.bench.stimulus mac_inl; the schedule is in meridian_mac/bench/stimulus.py.
* 67 sub-intervals of 6.25 ns: the run, RST and B[3:0].
.tran 0.25n 418.75n
vrst rst 0 pwl(
+ 0n 0 6.25n 0 6.35n {vdd} 18.75n {vdd} 18.85n 0 31.25n 0
+ 31.35n {vdd} 37.5n {vdd} 37.6n 0 50n 0 50.1n {vdd} 56.25n {vdd}
+ 56.35n 0 68.75n 0 68.85n {vdd} 75n {vdd} 75.1n 0 87.5n 0
+ 87.6n {vdd} 93.75n {vdd} 93.85n 0 106.25n 0 106.35n {vdd} 112.5n {vdd}
+ 112.6n 0 125n 0 125.1n {vdd} 131.25n {vdd} 131.35n 0 143.75n 0
+ 143.85n {vdd} 150n {vdd} 150.1n 0 162.5n 0 162.6n {vdd} 168.75n {vdd}
+ 168.85n 0 181.25n 0 181.35n {vdd} 187.5n {vdd} 187.6n 0 200n 0
+ 200.1n {vdd} 206.25n {vdd} 206.35n 0 218.75n 0 218.85n {vdd} 225n {vdd}
+ 225.1n 0 237.5n 0 237.6n {vdd} 243.75n {vdd} 243.85n 0 256.25n 0
+ 256.35n {vdd} 262.5n {vdd} 262.6n 0 275n 0 275.1n {vdd} 281.25n {vdd}
+ 281.35n 0 293.75n 0 293.85n {vdd} 300n {vdd} 300.1n 0 312.5n 0
+ 312.6n {vdd} 318.75n {vdd} 318.85n 0 337.5n 0 337.6n {vdd} 343.75n {vdd}
+ 343.85n 0 362.5n 0 362.6n {vdd} 368.75n {vdd} 368.85n 0 418.75n 0)
vb0 b0 0 pwl(
+ 0n {vdd} 6.25n {vdd} 6.35n 0 18.75n 0 18.85n {vdd} 31.25n {vdd}
+ 31.35n 0 75n 0 75.1n {vdd} 87.5n {vdd} 87.6n 0 93.75n 0
+ 93.85n {vdd} 106.25n {vdd} 106.35n 0 150n 0 150.1n {vdd} 162.5n {vdd}
+ 162.6n 0 168.75n 0 168.85n {vdd} 181.25n {vdd} 181.35n 0 225n 0
+ 225.1n {vdd} 237.5n {vdd} 237.6n 0 243.75n 0 243.85n {vdd} 256.25n {vdd}
+ 256.35n 0 300n 0 300.1n {vdd} 312.5n {vdd} 312.6n 0 318.75n 0
+ 318.85n {vdd} 337.5n {vdd} 337.6n 0 368.75n 0 368.85n {vdd} 375n {vdd}
+ 375.1n 0 381.25n 0 381.35n {vdd} 387.5n {vdd} 387.6n 0 393.75n 0
+ 393.85n {vdd} 400n {vdd} 400.1n 0 406.25n 0 406.35n {vdd} 412.5n {vdd}
+ 412.6n 0 418.75n 0)
vb1 b1 0 pwl(
+ 0n 0 37.5n 0 37.6n {vdd} 50n {vdd} 50.1n 0 75n 0
+ 75.1n {vdd} 87.5n {vdd} 87.6n 0 93.75n 0 93.85n {vdd} 106.25n {vdd}
+ 106.35n 0 131.25n 0 131.35n {vdd} 143.75n {vdd} 143.85n 0 187.5n 0
+ 187.6n {vdd} 200n {vdd} 200.1n 0 225n 0 225.1n {vdd} 237.5n {vdd}
+ 237.6n 0 243.75n 0 243.85n {vdd} 256.25n {vdd} 256.35n 0 281.25n 0
+ 281.35n {vdd} 293.75n {vdd} 293.85n 0 343.75n 0 343.85n {vdd} 362.5n {vdd}
+ 362.6n 0 375n 0 375.1n {vdd} 381.25n {vdd} 381.35n 0 387.5n 0
+ 387.6n {vdd} 393.75n {vdd} 393.85n 0 400n 0 400.1n {vdd} 406.25n {vdd}
+ 406.35n 0 412.5n 0 412.6n {vdd} 418.75n {vdd})
vb2 b2 0 pwl(
+ 0n {vdd} 6.25n {vdd} 6.35n 0 18.75n 0 18.85n {vdd} 31.25n {vdd}
+ 31.35n 0 56.25n 0 56.35n {vdd} 68.75n {vdd} 68.85n 0 93.75n 0
+ 93.85n {vdd} 106.25n {vdd} 106.35n 0 131.25n 0 131.35n {vdd} 143.75n {vdd}
+ 143.85n 0 187.5n 0 187.6n {vdd} 200n {vdd} 200.1n 0 225n 0
+ 225.1n {vdd} 237.5n {vdd} 237.6n 0 262.5n 0 262.6n {vdd} 275n {vdd}
+ 275.1n 0 300n 0 300.1n {vdd} 312.5n {vdd} 312.6n 0 318.75n 0
+ 318.85n {vdd} 337.5n {vdd} 337.6n 0 368.75n 0 368.85n {vdd} 375n {vdd}
+ 375.1n 0 381.25n 0 381.35n {vdd} 387.5n {vdd} 387.6n 0 393.75n 0
+ 393.85n {vdd} 400n {vdd} 400.1n 0 406.25n 0 406.35n {vdd} 412.5n {vdd}
+ 412.6n 0 418.75n 0)
vb3 b3 0 pwl(
+ 0n {vdd} 6.25n {vdd} 6.35n 0 18.75n 0 18.85n {vdd} 31.25n {vdd}
+ 31.35n 0 56.25n 0 56.35n {vdd} 68.75n {vdd} 68.85n 0 93.75n 0
+ 93.85n {vdd} 106.25n {vdd} 106.35n 0 131.25n 0 131.35n {vdd} 143.75n {vdd}
+ 143.85n 0 168.75n 0 168.85n {vdd} 181.25n {vdd} 181.35n 0 206.25n 0
+ 206.35n {vdd} 218.75n {vdd} 218.85n 0 243.75n 0 243.85n {vdd} 256.25n {vdd}
+ 256.35n 0 281.25n 0 281.35n {vdd} 293.75n {vdd} 293.85n 0 343.75n 0
+ 343.85n {vdd} 362.5n {vdd} 362.6n 0 375n 0 375.1n {vdd} 381.25n {vdd}
+ 381.35n 0 387.5n 0 387.6n {vdd} 393.75n {vdd} 393.85n 0 400n 0
+ 400.1n {vdd} 406.25n {vdd} 406.35n 0 412.5n 0 412.6n {vdd} 418.75n {vdd})
