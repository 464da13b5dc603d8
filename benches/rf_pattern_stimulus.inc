* Written by python3 -m meridian_mac.bench.pattern stimulus; the schedule is in meridian_mac/bench/pattern.py.
* 50 cycles of writes and reads, 314.75 ns in all.
* CLOCKS
vwclk wclk 0 pwl(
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
+ 176.8n {vdd} 181.2n {vdd} 181.3n 0 182.95n 0 183.05n {vdd} 187.45n {vdd}
+ 187.55n 0 189.2n 0 189.3n {vdd} 193.7n {vdd} 193.8n 0 195.45n 0
+ 195.55n {vdd} 199.95n {vdd} 200.05n 0 201.7n 0 201.8n {vdd} 206.2n {vdd}
+ 206.3n 0 207.95n 0 208.05n {vdd} 212.45n {vdd} 212.55n 0 214.2n 0
+ 214.3n {vdd} 218.7n {vdd} 218.8n 0 220.45n 0 220.55n {vdd} 224.95n {vdd}
+ 225.05n 0 226.7n 0 226.8n {vdd} 231.2n {vdd} 231.3n 0 232.95n 0
+ 233.05n {vdd} 237.45n {vdd} 237.55n 0 239.2n 0 239.3n {vdd} 243.7n {vdd}
+ 243.8n 0 245.45n 0 245.55n {vdd} 249.95n {vdd} 250.05n 0 251.7n 0
+ 251.8n {vdd} 256.2n {vdd} 256.3n 0 257.95n 0 258.05n {vdd} 262.45n {vdd}
+ 262.55n 0 264.2n 0 264.3n {vdd} 268.7n {vdd} 268.8n 0 270.45n 0
+ 270.55n {vdd} 274.95n {vdd} 275.05n 0 276.7n 0 276.8n {vdd} 281.2n {vdd}
+ 281.3n 0 282.95n 0 283.05n {vdd} 287.45n {vdd} 287.55n 0 289.2n 0
+ 289.3n {vdd} 293.7n {vdd} 293.8n 0 295.45n 0 295.55n {vdd} 299.95n {vdd}
+ 300.05n 0 301.7n 0 301.8n {vdd} 306.2n {vdd} 306.3n 0 307.95n 0
+ 308.05n {vdd} 312.45n {vdd} 312.55n 0 314.75n 0)
vrclk rclk 0 pwl(
+ 0n 0 14.2n 0 14.3n {vdd} 18.7n {vdd} 18.8n 0 20.45n 0
+ 20.55n {vdd} 24.95n {vdd} 25.05n 0 26.7n 0 26.8n {vdd} 31.2n {vdd}
+ 31.3n 0 32.95n 0 33.05n {vdd} 37.45n {vdd} 37.55n 0 39.2n 0
+ 39.3n {vdd} 43.7n {vdd} 43.8n 0 45.45n 0 45.55n {vdd} 49.95n {vdd}
+ 50.05n 0 51.7n 0 51.8n {vdd} 56.2n {vdd} 56.3n 0 57.95n 0
+ 58.05n {vdd} 62.45n {vdd} 62.55n 0 64.2n 0 64.3n {vdd} 68.7n {vdd}
+ 68.8n 0 70.45n 0 70.55n {vdd} 74.95n {vdd} 75.05n 0 76.7n 0
+ 76.8n {vdd} 81.2n {vdd} 81.3n 0 82.95n 0 83.05n {vdd} 87.45n {vdd}
+ 87.55n 0 89.2n 0 89.3n {vdd} 93.7n {vdd} 93.8n 0 95.45n 0
+ 95.55n {vdd} 99.95n {vdd} 100.05n 0 101.7n 0 101.8n {vdd} 106.2n {vdd}
+ 106.3n 0 107.95n 0 108.05n {vdd} 112.45n {vdd} 112.55n 0 114.2n 0
+ 114.3n {vdd} 118.7n {vdd} 118.8n 0 120.45n 0 120.55n {vdd} 124.95n {vdd}
+ 125.05n 0 126.7n 0 126.8n {vdd} 131.2n {vdd} 131.3n 0 132.95n 0
+ 133.05n {vdd} 137.45n {vdd} 137.55n 0 139.2n 0 139.3n {vdd} 143.7n {vdd}
+ 143.8n 0 145.45n 0 145.55n {vdd} 149.95n {vdd} 150.05n 0 151.7n 0
+ 151.8n {vdd} 156.2n {vdd} 156.3n 0 157.95n 0 158.05n {vdd} 162.45n {vdd}
+ 162.55n 0 164.2n 0 164.3n {vdd} 168.7n {vdd} 168.8n 0 170.45n 0
+ 170.55n {vdd} 174.95n {vdd} 175.05n 0 176.7n 0 176.8n {vdd} 181.2n {vdd}
+ 181.3n 0 182.95n 0 183.05n {vdd} 187.45n {vdd} 187.55n 0 189.2n 0
+ 189.3n {vdd} 193.7n {vdd} 193.8n 0 195.45n 0 195.55n {vdd} 199.95n {vdd}
+ 200.05n 0 201.7n 0 201.8n {vdd} 206.2n {vdd} 206.3n 0 207.95n 0
+ 208.05n {vdd} 212.45n {vdd} 212.55n 0 214.2n 0 214.3n {vdd} 218.7n {vdd}
+ 218.8n 0 220.45n 0 220.55n {vdd} 224.95n {vdd} 225.05n 0 226.7n 0
+ 226.8n {vdd} 231.2n {vdd} 231.3n 0 232.95n 0 233.05n {vdd} 237.45n {vdd}
+ 237.55n 0 239.2n 0 239.3n {vdd} 243.7n {vdd} 243.8n 0 245.45n 0
+ 245.55n {vdd} 249.95n {vdd} 250.05n 0 251.7n 0 251.8n {vdd} 256.2n {vdd}
+ 256.3n 0 257.95n 0 258.05n {vdd} 262.45n {vdd} 262.55n 0 264.2n 0
+ 264.3n {vdd} 268.7n {vdd} 268.8n 0 270.45n 0 270.55n {vdd} 274.95n {vdd}
+ 275.05n 0 276.7n 0 276.8n {vdd} 281.2n {vdd} 281.3n 0 282.95n 0
+ 283.05n {vdd} 287.45n {vdd} 287.55n 0 289.2n 0 289.3n {vdd} 293.7n {vdd}
+ 293.8n 0 295.45n 0 295.55n {vdd} 299.95n {vdd} 300.05n 0 301.7n 0
+ 301.8n {vdd} 306.2n {vdd} 306.3n 0 307.95n 0 308.05n {vdd} 312.45n {vdd}
+ 312.55n 0 314.2n 0 314.3n {vdd} 314.75n {vdd})

* WRITE PORT
vwe we 0 pwl(
+ 0n {vdd} 95.65n {vdd} 95.75n 0 108.15n 0 108.25n {vdd} 208.15n {vdd}
+ 208.25n 0 314.75n 0)
vwaddr0 waddr0 0 pwl(
+ 0n 0 1.9n 0 2n {vdd} 8.15n {vdd} 8.25n 0 14.4n 0
+ 14.5n {vdd} 20.65n {vdd} 20.75n 0 26.9n 0 27n {vdd} 33.15n {vdd}
+ 33.25n 0 39.4n 0 39.5n {vdd} 45.65n {vdd} 45.75n 0 51.9n 0
+ 52n {vdd} 58.15n {vdd} 58.25n 0 64.4n 0 64.5n {vdd} 70.65n {vdd}
+ 70.75n 0 76.9n 0 77n {vdd} 83.15n {vdd} 83.25n 0 89.4n 0
+ 89.5n {vdd} 101.9n {vdd} 102n 0 108.15n 0 108.25n {vdd} 114.4n {vdd}
+ 114.5n 0 120.65n 0 120.75n {vdd} 126.9n {vdd} 127n 0 133.15n 0
+ 133.25n {vdd} 139.4n {vdd} 139.5n 0 145.65n 0 145.75n {vdd} 151.9n {vdd}
+ 152n 0 158.15n 0 158.25n {vdd} 164.4n {vdd} 164.5n 0 170.65n 0
+ 170.75n {vdd} 176.9n {vdd} 177n 0 183.15n 0 183.25n {vdd} 189.4n {vdd}
+ 189.5n 0 195.65n 0 195.75n {vdd} 201.9n {vdd} 202n 0 208.15n 0
+ 208.25n {vdd} 214.4n {vdd} 214.5n 0 220.65n 0 220.75n {vdd} 226.9n {vdd}
+ 227n 0 233.15n 0 233.25n {vdd} 239.4n {vdd} 239.5n 0 245.65n 0
+ 245.75n {vdd} 251.9n {vdd} 252n 0 258.15n 0 258.25n {vdd} 264.4n {vdd}
+ 264.5n 0 270.65n 0 270.75n {vdd} 276.9n {vdd} 277n 0 283.15n 0
+ 283.25n {vdd} 289.4n {vdd} 289.5n 0 295.65n 0 295.75n {vdd} 314.75n {vdd})
vwaddr1 waddr1 0 pwl(
+ 0n 0 8.15n 0 8.25n {vdd} 20.65n {vdd} 20.75n 0 33.15n 0
+ 33.25n {vdd} 45.65n {vdd} 45.75n 0 58.15n 0 58.25n {vdd} 70.65n {vdd}
+ 70.75n 0 83.15n 0 83.25n {vdd} 120.65n {vdd} 120.75n 0 133.15n 0
+ 133.25n {vdd} 145.65n {vdd} 145.75n 0 158.15n 0 158.25n {vdd} 170.65n {vdd}
+ 170.75n 0 183.15n 0 183.25n {vdd} 195.65n {vdd} 195.75n 0 214.4n 0
+ 214.5n {vdd} 226.9n {vdd} 227n 0 239.4n 0 239.5n {vdd} 251.9n {vdd}
+ 252n 0 264.4n 0 264.5n {vdd} 276.9n {vdd} 277n 0 289.4n 0
+ 289.5n {vdd} 314.75n {vdd})
vwaddr2 waddr2 0 pwl(
+ 0n 0 20.65n 0 20.75n {vdd} 45.65n {vdd} 45.75n 0 70.65n 0
+ 70.75n {vdd} 133.15n {vdd} 133.25n 0 158.15n 0 158.25n {vdd} 183.15n {vdd}
+ 183.25n 0 226.9n 0 227n {vdd} 251.9n {vdd} 252n 0 276.9n 0
+ 277n {vdd} 314.75n {vdd})
vwaddr3 waddr3 0 pwl(
+ 0n 0 45.65n 0 45.75n {vdd} 158.15n {vdd} 158.25n 0 251.9n 0
+ 252n {vdd} 314.75n {vdd})
vwdata0 wdata0 0 pwl(
+ 0n 0 1.9n 0 2n {vdd} 8.15n {vdd} 8.25n 0 14.4n 0
+ 14.5n {vdd} 20.65n {vdd} 20.75n 0 26.9n 0 27n {vdd} 33.15n {vdd}
+ 33.25n 0 39.4n 0 39.5n {vdd} 45.65n {vdd} 45.75n 0 51.9n 0
+ 52n {vdd} 58.15n {vdd} 58.25n 0 64.4n 0 64.5n {vdd} 70.65n {vdd}
+ 70.75n 0 76.9n 0 77n {vdd} 83.15n {vdd} 83.25n 0 89.4n 0
+ 89.5n {vdd} 95.65n {vdd} 95.75n 0 101.9n 0 102n {vdd} 108.15n {vdd}
+ 108.25n 0 114.4n 0 114.5n {vdd} 120.65n {vdd} 120.75n 0 126.9n 0
+ 127n {vdd} 133.15n {vdd} 133.25n 0 139.4n 0 139.5n {vdd} 145.65n {vdd}
+ 145.75n 0 151.9n 0 152n {vdd} 158.15n {vdd} 158.25n 0 164.4n 0
+ 164.5n {vdd} 170.65n {vdd} 170.75n 0 176.9n 0 177n {vdd} 183.15n {vdd}
+ 183.25n 0 189.4n 0 189.5n {vdd} 195.65n {vdd} 195.75n 0 201.9n 0
+ 202n {vdd} 214.4n {vdd} 214.5n 0 220.65n 0 220.75n {vdd} 226.9n {vdd}
+ 227n 0 233.15n 0 233.25n {vdd} 239.4n {vdd} 239.5n 0 245.65n 0
+ 245.75n {vdd} 251.9n {vdd} 252n 0 258.15n 0 258.25n {vdd} 264.4n {vdd}
+ 264.5n 0 270.65n 0 270.75n {vdd} 276.9n {vdd} 277n 0 283.15n 0
+ 283.25n {vdd} 289.4n {vdd} 289.5n 0 295.65n 0 295.75n {vdd} 314.75n {vdd})
vwdata1 wdata1 0 pwl(
+ 0n 0 8.15n 0 8.25n {vdd} 20.65n {vdd} 20.75n 0 33.15n 0
+ 33.25n {vdd} 45.65n {vdd} 45.75n 0 58.15n 0 58.25n {vdd} 70.65n {vdd}
+ 70.75n 0 83.15n 0 83.25n {vdd} 95.65n {vdd} 95.75n 0 120.65n 0
+ 120.75n {vdd} 133.15n {vdd} 133.25n 0 145.65n 0 145.75n {vdd} 158.15n {vdd}
+ 158.25n 0 170.65n 0 170.75n {vdd} 183.15n {vdd} 183.25n 0 195.65n 0
+ 195.75n {vdd} 208.15n {vdd} 208.25n 0 214.4n 0 214.5n {vdd} 226.9n {vdd}
+ 227n 0 239.4n 0 239.5n {vdd} 251.9n {vdd} 252n 0 264.4n 0
+ 264.5n {vdd} 276.9n {vdd} 277n 0 289.4n 0 289.5n {vdd} 314.75n {vdd})
vwdata2 wdata2 0 pwl(
+ 0n 0 20.65n 0 20.75n {vdd} 45.65n {vdd} 45.75n 0 70.65n 0
+ 70.75n {vdd} 95.65n {vdd} 95.75n 0 133.15n 0 133.25n {vdd} 158.15n {vdd}
+ 158.25n 0 183.15n 0 183.25n {vdd} 208.15n {vdd} 208.25n 0 226.9n 0
+ 227n {vdd} 251.9n {vdd} 252n 0 276.9n 0 277n {vdd} 314.75n {vdd})
vwdata3 wdata3 0 pwl(
+ 0n 0 45.65n 0 45.75n {vdd} 95.65n {vdd} 95.75n 0 158.15n 0
+ 158.25n {vdd} 208.15n {vdd} 208.25n 0 251.9n 0 252n {vdd} 314.75n {vdd})
vwdata4 wdata4 0 pwl(
+ 0n {vdd} 1.9n {vdd} 2n 0 8.15n 0 8.25n {vdd} 14.4n {vdd}
+ 14.5n 0 20.65n 0 20.75n {vdd} 26.9n {vdd} 27n 0 33.15n 0
+ 33.25n {vdd} 39.4n {vdd} 39.5n 0 45.65n 0 45.75n {vdd} 51.9n {vdd}
+ 52n 0 58.15n 0 58.25n {vdd} 64.4n {vdd} 64.5n 0 70.65n 0
+ 70.75n {vdd} 76.9n {vdd} 77n 0 83.15n 0 83.25n {vdd} 89.4n {vdd}
+ 89.5n 0 95.65n 0 95.75n {vdd} 101.9n {vdd} 102n 0 108.15n 0
+ 108.25n {vdd} 114.4n {vdd} 114.5n 0 120.65n 0 120.75n {vdd} 126.9n {vdd}
+ 127n 0 133.15n 0 133.25n {vdd} 139.4n {vdd} 139.5n 0 145.65n 0
+ 145.75n {vdd} 151.9n {vdd} 152n 0 158.15n 0 158.25n {vdd} 164.4n {vdd}
+ 164.5n 0 170.65n 0 170.75n {vdd} 176.9n {vdd} 177n 0 183.15n 0
+ 183.25n {vdd} 189.4n {vdd} 189.5n 0 195.65n 0 195.75n {vdd} 201.9n {vdd}
+ 202n 0 214.4n 0 214.5n {vdd} 220.65n {vdd} 220.75n 0 226.9n 0
+ 227n {vdd} 233.15n {vdd} 233.25n 0 239.4n 0 239.5n {vdd} 245.65n {vdd}
+ 245.75n 0 251.9n 0 252n {vdd} 258.15n {vdd} 258.25n 0 264.4n 0
+ 264.5n {vdd} 270.65n {vdd} 270.75n 0 276.9n 0 277n {vdd} 283.15n {vdd}
+ 283.25n 0 289.4n 0 289.5n {vdd} 295.65n {vdd} 295.75n 0 314.75n 0)
vwdata5 wdata5 0 pwl(
+ 0n 0 1.9n 0 2n {vdd} 14.4n {vdd} 14.5n 0 26.9n 0
+ 27n {vdd} 39.4n {vdd} 39.5n 0 51.9n 0 52n {vdd} 64.4n {vdd}
+ 64.5n 0 76.9n 0 77n {vdd} 89.4n {vdd} 89.5n 0 95.65n 0
+ 95.75n {vdd} 101.9n {vdd} 102n 0 108.15n 0 108.25n {vdd} 114.4n {vdd}
+ 114.5n 0 126.9n 0 127n {vdd} 139.4n {vdd} 139.5n 0 151.9n 0
+ 152n {vdd} 164.4n {vdd} 164.5n 0 176.9n 0 177n {vdd} 189.4n {vdd}
+ 189.5n 0 201.9n 0 202n {vdd} 220.65n {vdd} 220.75n 0 233.15n 0
+ 233.25n {vdd} 245.65n {vdd} 245.75n 0 258.15n 0 258.25n {vdd} 270.65n {vdd}
+ 270.75n 0 283.15n 0 283.25n {vdd} 295.65n {vdd} 295.75n 0 314.75n 0)
vwdata6 wdata6 0 pwl(
+ 0n 0 14.4n 0 14.5n {vdd} 39.4n {vdd} 39.5n 0 64.4n 0
+ 64.5n {vdd} 89.4n {vdd} 89.5n 0 95.65n 0 95.75n {vdd} 101.9n {vdd}
+ 102n 0 108.15n 0 108.25n {vdd} 114.4n {vdd} 114.5n 0 139.4n 0
+ 139.5n {vdd} 164.4n {vdd} 164.5n 0 189.4n 0 189.5n {vdd} 208.15n {vdd}
+ 208.25n 0 220.65n 0 220.75n {vdd} 245.65n {vdd} 245.75n 0 270.65n 0
+ 270.75n {vdd} 295.65n {vdd} 295.75n 0 314.75n 0)
vwdata7 wdata7 0 pwl(
+ 0n 0 39.4n 0 39.5n {vdd} 89.4n {vdd} 89.5n 0 95.65n 0
+ 95.75n {vdd} 101.9n {vdd} 102n 0 108.15n 0 108.25n {vdd} 114.4n {vdd}
+ 114.5n 0 164.4n 0 164.5n {vdd} 208.15n {vdd} 208.25n 0 245.65n 0
+ 245.75n {vdd} 295.65n {vdd} 295.75n 0 314.75n 0)

* READ PORT
vraddr0 raddr0 0 pwl(
+ 0n 0 14.4n 0 14.5n {vdd} 20.65n {vdd} 20.75n 0 26.9n 0
+ 27n {vdd} 33.15n {vdd} 33.25n 0 39.4n 0 39.5n {vdd} 45.65n {vdd}
+ 45.75n 0 51.9n 0 52n {vdd} 58.15n {vdd} 58.25n 0 64.4n 0
+ 64.5n {vdd} 70.65n {vdd} 70.75n 0 76.9n 0 77n {vdd} 83.15n {vdd}
+ 83.25n 0 89.4n 0 89.5n {vdd} 95.65n {vdd} 95.75n 0 101.9n 0
+ 102n {vdd} 108.15n {vdd} 108.25n 0 114.4n 0 114.5n {vdd} 120.65n {vdd}
+ 120.75n 0 126.9n 0 127n {vdd} 133.15n {vdd} 133.25n 0 139.4n 0
+ 139.5n {vdd} 145.65n {vdd} 145.75n 0 151.9n 0 152n {vdd} 158.15n {vdd}
+ 158.25n 0 164.4n 0 164.5n {vdd} 170.65n {vdd} 170.75n 0 176.9n 0
+ 177n {vdd} 183.15n {vdd} 183.25n 0 189.4n 0 189.5n {vdd} 195.65n {vdd}
+ 195.75n 0 201.9n 0 202n {vdd} 208.15n {vdd} 208.25n 0 214.4n 0
+ 214.5n {vdd} 220.65n {vdd} 220.75n 0 226.9n 0 227n {vdd} 233.15n {vdd}
+ 233.25n 0 239.4n 0 239.5n {vdd} 245.65n {vdd} 245.75n 0 251.9n 0
+ 252n {vdd} 258.15n {vdd} 258.25n 0 264.4n 0 264.5n {vdd} 270.65n {vdd}
+ 270.75n 0 276.9n 0 277n {vdd} 283.15n {vdd} 283.25n 0 289.4n 0
+ 289.5n {vdd} 295.65n {vdd} 295.75n 0 301.9n 0 302n {vdd} 314.75n {vdd})
vraddr1 raddr1 0 pwl(
+ 0n 0 20.65n 0 20.75n {vdd} 33.15n {vdd} 33.25n 0 45.65n 0
+ 45.75n {vdd} 58.15n {vdd} 58.25n 0 70.65n 0 70.75n {vdd} 83.15n {vdd}
+ 83.25n 0 95.65n 0 95.75n {vdd} 114.4n {vdd} 114.5n 0 126.9n 0
+ 127n {vdd} 139.4n {vdd} 139.5n 0 151.9n 0 152n {vdd} 164.4n {vdd}
+ 164.5n 0 176.9n 0 177n {vdd} 189.4n {vdd} 189.5n 0 201.9n 0
+ 202n {vdd} 208.15n {vdd} 208.25n 0 220.65n 0 220.75n {vdd} 233.15n {vdd}
+ 233.25n 0 245.65n 0 245.75n {vdd} 258.15n {vdd} 258.25n 0 270.65n 0
+ 270.75n {vdd} 283.15n {vdd} 283.25n 0 295.65n 0 295.75n {vdd} 314.75n {vdd})
vraddr2 raddr2 0 pwl(
+ 0n 0 33.15n 0 33.25n {vdd} 58.15n {vdd} 58.25n 0 83.15n 0
+ 83.25n {vdd} 126.9n {vdd} 127n 0 151.9n 0 152n {vdd} 176.9n {vdd}
+ 177n 0 201.9n 0 202n {vdd} 208.15n {vdd} 208.25n 0 233.15n 0
+ 233.25n {vdd} 258.15n {vdd} 258.25n 0 283.15n 0 283.25n {vdd} 314.75n {vdd})
vraddr3 raddr3 0 pwl(
+ 0n 0 58.15n 0 58.25n {vdd} 151.9n {vdd} 152n 0 201.9n 0
+ 202n {vdd} 208.15n {vdd} 208.25n 0 258.15n 0 258.25n {vdd} 314.75n {vdd})
