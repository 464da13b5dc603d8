* Written by python3 -m meridian_mac.bench.taps stimulus; the schedule is in meridian_mac/bench/taps.py.
* 29 RCLK edges of 6.25 ns, 183 ns in all.
* MEASURE
.csparam b3_mid_at = 111.125e-9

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
+ 176.8n {vdd} 181.2n {vdd} 181.3n 0 183n 0)

* SEQUENCER
vnsel nsel 0 pwl(
+ 0n 0 26.9n 0 27n {vdd} 33.15n {vdd} 33.25n 0 39.4n 0
+ 39.5n {vdd} 45.65n {vdd} 45.75n 0 51.9n 0 52n {vdd} 58.15n {vdd}
+ 58.25n 0 64.4n 0 64.5n {vdd} 70.65n {vdd} 70.75n 0 76.9n 0
+ 77n {vdd} 83.15n {vdd} 83.25n 0 89.4n 0 89.5n {vdd} 95.65n {vdd}
+ 95.75n 0 101.9n 0 102n {vdd} 108.15n {vdd} 108.25n 0 114.4n 0
+ 114.5n {vdd} 120.65n {vdd} 120.75n 0 126.9n 0 127n {vdd} 133.15n {vdd}
+ 133.25n 0 139.4n 0 139.5n {vdd} 145.65n {vdd} 145.75n 0 151.9n 0
+ 152n {vdd} 158.15n {vdd} 158.25n 0 164.4n 0 164.5n {vdd} 183n {vdd})
vtload tload 0 pwl(
+ 0n {vdd} 8.15n {vdd} 8.25n 0 14.4n 0 14.5n {vdd} 20.65n {vdd}
+ 20.75n 0 183n 0)
vpresetn presetn 0 pwl(
+ 0n 0 20.65n 0 20.75n {vdd} 183n {vdd})

* REGISTER FILE
vrdata0 rdata0 0 pwl(
+ 0n 0 2.75n 0 2.85n {vdd} 5.65n {vdd} 5.75n 0 9n 0
+ 9.1n {vdd} 11.9n {vdd} 12n 0 15.25n 0 15.35n {vdd} 18.15n {vdd}
+ 18.25n 0 24.4n 0 24.5n {vdd} 30.65n {vdd} 30.75n 0 34n 0
+ 34.1n {vdd} 36.9n {vdd} 37n 0 43.15n 0 43.25n {vdd} 46.5n {vdd}
+ 46.6n 0 49.4n 0 49.5n {vdd} 55.65n {vdd} 55.75n 0 59n 0
+ 59.1n {vdd} 61.9n {vdd} 62n 0 65.25n 0 65.35n {vdd} 68.15n {vdd}
+ 68.25n 0 71.5n 0 71.6n {vdd} 74.4n {vdd} 74.5n 0 77.75n 0
+ 77.85n {vdd} 80.65n {vdd} 80.75n 0 84n 0 84.1n {vdd} 86.9n {vdd}
+ 87n 0 90.25n 0 90.35n {vdd} 93.15n {vdd} 93.25n 0 96.5n 0
+ 96.6n {vdd} 99.4n {vdd} 99.5n 0 105.65n 0 105.75n {vdd} 109n {vdd}
+ 109.1n 0 111.9n 0 112n {vdd} 118.15n {vdd} 118.25n 0 121.5n 0
+ 121.6n {vdd} 124.4n {vdd} 124.5n 0 127.75n 0 127.85n {vdd} 130.65n {vdd}
+ 130.75n 0 134n 0 134.1n {vdd} 136.9n {vdd} 137n 0 140.25n 0
+ 140.35n {vdd} 143.15n {vdd} 143.25n 0 146.5n 0 146.6n {vdd} 149.4n {vdd}
+ 149.5n 0 152.75n 0 152.85n {vdd} 155.65n {vdd} 155.75n 0 159n 0
+ 159.1n {vdd} 161.9n {vdd} 162n 0 168.15n 0 168.25n {vdd} 171.5n {vdd}
+ 171.6n 0 174.4n 0 174.5n {vdd} 177.75n {vdd} 177.85n 0 180.65n 0
+ 180.75n {vdd} 183n {vdd})
vrdata1 rdata1 0 pwl(
+ 0n 0 2.75n 0 2.85n {vdd} 5.65n {vdd} 5.75n 0 9n 0
+ 9.1n {vdd} 11.9n {vdd} 12n 0 15.25n 0 15.35n {vdd} 18.15n {vdd}
+ 18.25n 0 21.5n 0 21.6n {vdd} 24.4n {vdd} 24.5n 0 27.75n 0
+ 27.85n {vdd} 30.65n {vdd} 30.75n 0 34n 0 34.1n {vdd} 36.9n {vdd}
+ 37n 0 40.25n 0 40.35n {vdd} 43.15n {vdd} 43.25n 0 46.5n 0
+ 46.6n {vdd} 49.4n {vdd} 49.5n 0 52.75n 0 52.85n {vdd} 55.65n {vdd}
+ 55.75n 0 59n 0 59.1n {vdd} 61.9n {vdd} 62n 0 68.15n 0
+ 68.25n {vdd} 71.5n {vdd} 71.6n 0 74.4n 0 74.5n {vdd} 80.65n {vdd}
+ 80.75n 0 84n 0 84.1n {vdd} 86.9n {vdd} 87n 0 90.25n 0
+ 90.35n {vdd} 93.15n {vdd} 93.25n 0 96.5n 0 96.6n {vdd} 99.4n {vdd}
+ 99.5n 0 102.75n 0 102.85n {vdd} 105.65n {vdd} 105.75n 0 109n 0
+ 109.1n {vdd} 111.9n {vdd} 112n 0 115.25n 0 115.35n {vdd} 118.15n {vdd}
+ 118.25n 0 121.5n 0 121.6n {vdd} 124.4n {vdd} 124.5n 0 127.75n 0
+ 127.85n {vdd} 130.65n {vdd} 130.75n 0 134n 0 134.1n {vdd} 136.9n {vdd}
+ 137n 0 143.15n 0 143.25n {vdd} 146.5n {vdd} 146.6n 0 149.4n 0
+ 149.5n {vdd} 155.65n {vdd} 155.75n 0 159n 0 159.1n {vdd} 161.9n {vdd}
+ 162n 0 165.25n 0 165.35n {vdd} 168.15n {vdd} 168.25n 0 171.5n 0
+ 171.6n {vdd} 174.4n {vdd} 174.5n 0 177.75n 0 177.85n {vdd} 180.65n {vdd}
+ 180.75n 0 183n 0)
vrdata2 rdata2 0 pwl(
+ 0n 0 2.75n 0 2.85n {vdd} 5.65n {vdd} 5.75n 0 9n 0
+ 9.1n {vdd} 11.9n {vdd} 12n 0 15.25n 0 15.35n {vdd} 18.15n {vdd}
+ 18.25n 0 24.4n 0 24.5n {vdd} 30.65n {vdd} 30.75n 0 34n 0
+ 34.1n {vdd} 36.9n {vdd} 37n 0 40.25n 0 40.35n {vdd} 43.15n {vdd}
+ 43.25n 0 46.5n 0 46.6n {vdd} 49.4n {vdd} 49.5n 0 52.75n 0
+ 52.85n {vdd} 55.65n {vdd} 55.75n 0 59n 0 59.1n {vdd} 61.9n {vdd}
+ 62n 0 65.25n 0 65.35n {vdd} 68.15n {vdd} 68.25n 0 71.5n 0
+ 71.6n {vdd} 74.4n {vdd} 74.5n 0 77.75n 0 77.85n {vdd} 80.65n {vdd}
+ 80.75n 0 84n 0 84.1n {vdd} 86.9n {vdd} 87n 0 90.25n 0
+ 90.35n {vdd} 93.15n {vdd} 93.25n 0 96.5n 0 96.6n {vdd} 99.4n {vdd}
+ 99.5n 0 105.65n 0 105.75n {vdd} 109n {vdd} 109.1n 0 111.9n 0
+ 112n {vdd} 118.15n {vdd} 118.25n 0 121.5n 0 121.6n {vdd} 124.4n {vdd}
+ 124.5n 0 127.75n 0 127.85n {vdd} 130.65n {vdd} 130.75n 0 134n 0
+ 134.1n {vdd} 136.9n {vdd} 137n 0 140.25n 0 140.35n {vdd} 143.15n {vdd}
+ 143.25n 0 146.5n 0 146.6n {vdd} 149.4n {vdd} 149.5n 0 152.75n 0
+ 152.85n {vdd} 155.65n {vdd} 155.75n 0 159n 0 159.1n {vdd} 161.9n {vdd}
+ 162n 0 165.25n 0 165.35n {vdd} 168.15n {vdd} 168.25n 0 171.5n 0
+ 171.6n {vdd} 174.4n {vdd} 174.5n 0 177.75n 0 177.85n {vdd} 180.65n {vdd}
+ 180.75n 0 183n 0)
vrdata3 rdata3 0 pwl(
+ 0n 0 2.75n 0 2.85n {vdd} 5.65n {vdd} 5.75n 0 9n 0
+ 9.1n {vdd} 11.9n {vdd} 12n 0 15.25n 0 15.35n {vdd} 18.15n {vdd}
+ 18.25n 0 21.5n 0 21.6n {vdd} 24.4n {vdd} 24.5n 0 27.75n 0
+ 27.85n {vdd} 30.65n {vdd} 30.75n 0 34n 0 34.1n {vdd} 36.9n {vdd}
+ 37n 0 40.25n 0 40.35n {vdd} 43.15n {vdd} 43.25n 0 46.5n 0
+ 46.6n {vdd} 49.4n {vdd} 49.5n 0 52.75n 0 52.85n {vdd} 55.65n {vdd}
+ 55.75n 0 59n 0 59.1n {vdd} 61.9n {vdd} 62n 0 65.25n 0
+ 65.35n {vdd} 68.15n {vdd} 68.25n 0 71.5n 0 71.6n {vdd} 74.4n {vdd}
+ 74.5n 0 77.75n 0 77.85n {vdd} 80.65n {vdd} 80.75n 0 84n 0
+ 84.1n {vdd} 86.9n {vdd} 87n 0 93.15n 0 93.25n {vdd} 96.5n {vdd}
+ 96.6n 0 99.4n 0 99.5n {vdd} 102.75n {vdd} 102.85n 0 105.65n 0
+ 105.75n {vdd} 109n {vdd} 109.1n 0 111.9n 0 112n {vdd} 115.25n {vdd}
+ 115.35n 0 118.15n 0 118.25n {vdd} 121.5n {vdd} 121.6n 0 124.4n 0
+ 124.5n {vdd} 130.65n {vdd} 130.75n 0 134n 0 134.1n {vdd} 136.9n {vdd}
+ 137n 0 140.25n 0 140.35n {vdd} 143.15n {vdd} 143.25n 0 146.5n 0
+ 146.6n {vdd} 149.4n {vdd} 149.5n 0 152.75n 0 152.85n {vdd} 155.65n {vdd}
+ 155.75n 0 159n 0 159.1n {vdd} 161.9n {vdd} 162n 0 165.25n 0
+ 165.35n {vdd} 168.15n {vdd} 168.25n 0 171.5n 0 171.6n {vdd} 174.4n {vdd}
+ 174.5n 0 177.75n 0 177.85n {vdd} 180.65n {vdd} 180.75n 0 183n 0)
vrdata4 rdata4 0 pwl(
+ 0n 0 2.75n 0 2.85n {vdd} 5.65n {vdd} 5.75n 0 9n 0
+ 9.1n {vdd} 11.9n {vdd} 12n 0 15.25n 0 15.35n {vdd} 18.15n {vdd}
+ 18.25n 0 21.5n 0 21.6n {vdd} 24.4n {vdd} 24.5n 0 30.65n 0
+ 30.75n {vdd} 34n {vdd} 34.1n 0 36.9n 0 37n {vdd} 40.25n {vdd}
+ 40.35n 0 43.15n 0 43.25n {vdd} 46.5n {vdd} 46.6n 0 49.4n 0
+ 49.5n {vdd} 52.75n {vdd} 52.85n 0 55.65n 0 55.75n {vdd} 59n {vdd}
+ 59.1n 0 61.9n 0 62n {vdd} 68.15n {vdd} 68.25n 0 71.5n 0
+ 71.6n {vdd} 74.4n {vdd} 74.5n 0 77.75n 0 77.85n {vdd} 80.65n {vdd}
+ 80.75n 0 84n 0 84.1n {vdd} 86.9n {vdd} 87n 0 90.25n 0
+ 90.35n {vdd} 93.15n {vdd} 93.25n 0 96.5n 0 96.6n {vdd} 99.4n {vdd}
+ 99.5n 0 102.75n 0 102.85n {vdd} 105.65n {vdd} 105.75n 0 109n 0
+ 109.1n {vdd} 111.9n {vdd} 112n 0 115.25n 0 115.35n {vdd} 118.15n {vdd}
+ 118.25n 0 121.5n 0 121.6n {vdd} 124.4n {vdd} 124.5n 0 127.75n 0
+ 127.85n {vdd} 130.65n {vdd} 130.75n 0 134n 0 134.1n {vdd} 136.9n {vdd}
+ 137n 0 143.15n 0 143.25n {vdd} 146.5n {vdd} 146.6n 0 149.4n 0
+ 149.5n {vdd} 152.75n {vdd} 152.85n 0 155.65n 0 155.75n {vdd} 159n {vdd}
+ 159.1n 0 161.9n 0 162n {vdd} 165.25n {vdd} 165.35n 0 168.15n 0
+ 168.25n {vdd} 171.5n {vdd} 171.6n 0 174.4n 0 174.5n {vdd} 177.75n {vdd}
+ 177.85n 0 180.65n 0 180.75n {vdd} 183n {vdd})
vrdata5 rdata5 0 pwl(
+ 0n 0 2.75n 0 2.85n {vdd} 5.65n {vdd} 5.75n 0 9n 0
+ 9.1n {vdd} 11.9n {vdd} 12n 0 15.25n 0 15.35n {vdd} 18.15n {vdd}
+ 18.25n 0 24.4n 0 24.5n {vdd} 30.65n {vdd} 30.75n 0 34n 0
+ 34.1n {vdd} 36.9n {vdd} 37n 0 40.25n 0 40.35n {vdd} 43.15n {vdd}
+ 43.25n 0 46.5n 0 46.6n {vdd} 49.4n {vdd} 49.5n 0 55.65n 0
+ 55.75n {vdd} 59n {vdd} 59.1n 0 61.9n 0 62n {vdd} 65.25n {vdd}
+ 65.35n 0 68.15n 0 68.25n {vdd} 71.5n {vdd} 71.6n 0 74.4n 0
+ 74.5n {vdd} 80.65n {vdd} 80.75n 0 84n 0 84.1n {vdd} 86.9n {vdd}
+ 87n 0 90.25n 0 90.35n {vdd} 93.15n {vdd} 93.25n 0 96.5n 0
+ 96.6n {vdd} 99.4n {vdd} 99.5n 0 102.75n 0 102.85n {vdd} 105.65n {vdd}
+ 105.75n 0 109n 0 109.1n {vdd} 111.9n {vdd} 112n 0 115.25n 0
+ 115.35n {vdd} 118.15n {vdd} 118.25n 0 121.5n 0 121.6n {vdd} 124.4n {vdd}
+ 124.5n 0 130.65n 0 130.75n {vdd} 134n {vdd} 134.1n 0 136.9n 0
+ 137n {vdd} 140.25n {vdd} 140.35n 0 143.15n 0 143.25n {vdd} 146.5n {vdd}
+ 146.6n 0 149.4n 0 149.5n {vdd} 155.65n {vdd} 155.75n 0 159n 0
+ 159.1n {vdd} 161.9n {vdd} 162n 0 165.25n 0 165.35n {vdd} 168.15n {vdd}
+ 168.25n 0 171.5n 0 171.6n {vdd} 174.4n {vdd} 174.5n 0 177.75n 0
+ 177.85n {vdd} 180.65n {vdd} 180.75n 0 183n 0)
vrdata6 rdata6 0 pwl(
+ 0n 0 2.75n 0 2.85n {vdd} 5.65n {vdd} 5.75n 0 9n 0
+ 9.1n {vdd} 11.9n {vdd} 12n 0 15.25n 0 15.35n {vdd} 18.15n {vdd}
+ 18.25n 0 21.5n 0 21.6n {vdd} 24.4n {vdd} 24.5n 0 27.75n 0
+ 27.85n {vdd} 30.65n {vdd} 30.75n 0 34n 0 34.1n {vdd} 36.9n {vdd}
+ 37n 0 40.25n 0 40.35n {vdd} 43.15n {vdd} 43.25n 0 46.5n 0
+ 46.6n {vdd} 49.4n {vdd} 49.5n 0 52.75n 0 52.85n {vdd} 55.65n {vdd}
+ 55.75n 0 59n 0 59.1n {vdd} 61.9n {vdd} 62n 0 65.25n 0
+ 65.35n {vdd} 68.15n {vdd} 68.25n 0 71.5n 0 71.6n {vdd} 74.4n {vdd}
+ 74.5n 0 80.65n 0 80.75n {vdd} 84n {vdd} 84.1n 0 86.9n 0
+ 87n {vdd} 90.25n {vdd} 90.35n 0 93.15n 0 93.25n {vdd} 96.5n {vdd}
+ 96.6n 0 99.4n 0 99.5n {vdd} 102.75n {vdd} 102.85n 0 105.65n 0
+ 105.75n {vdd} 109n {vdd} 109.1n 0 111.9n 0 112n {vdd} 115.25n {vdd}
+ 115.35n 0 118.15n 0 118.25n {vdd} 121.5n {vdd} 121.6n 0 124.4n 0
+ 124.5n {vdd} 130.65n {vdd} 130.75n 0 134n 0 134.1n {vdd} 136.9n {vdd}
+ 137n 0 140.25n 0 140.35n {vdd} 143.15n {vdd} 143.25n 0 146.5n 0
+ 146.6n {vdd} 149.4n {vdd} 149.5n 0 152.75n 0 152.85n {vdd} 155.65n {vdd}
+ 155.75n 0 159n 0 159.1n {vdd} 161.9n {vdd} 162n 0 165.25n 0
+ 165.35n {vdd} 168.15n {vdd} 168.25n 0 171.5n 0 171.6n {vdd} 174.4n {vdd}
+ 174.5n 0 177.75n 0 177.85n {vdd} 180.65n {vdd} 180.75n 0 183n 0)
vrdata7 rdata7 0 pwl(
+ 0n 0 2.75n 0 2.85n {vdd} 5.65n {vdd} 5.75n 0 9n 0
+ 9.1n {vdd} 11.9n {vdd} 12n 0 15.25n 0 15.35n {vdd} 18.15n {vdd}
+ 18.25n 0 24.4n 0 24.5n {vdd} 30.65n {vdd} 30.75n 0 34n 0
+ 34.1n {vdd} 36.9n {vdd} 37n 0 40.25n 0 40.35n {vdd} 43.15n {vdd}
+ 43.25n 0 46.5n 0 46.6n {vdd} 49.4n {vdd} 49.5n 0 52.75n 0
+ 52.85n {vdd} 55.65n {vdd} 55.75n 0 59n 0 59.1n {vdd} 61.9n {vdd}
+ 62n 0 65.25n 0 65.35n {vdd} 68.15n {vdd} 68.25n 0 71.5n 0
+ 71.6n {vdd} 74.4n {vdd} 74.5n 0 77.75n 0 77.85n {vdd} 80.65n {vdd}
+ 80.75n 0 84n 0 84.1n {vdd} 86.9n {vdd} 87n 0 93.15n 0
+ 93.25n {vdd} 96.5n {vdd} 96.6n 0 99.4n 0 99.5n {vdd} 102.75n {vdd}
+ 102.85n 0 105.65n 0 105.75n {vdd} 109n {vdd} 109.1n 0 111.9n 0
+ 112n {vdd} 118.15n {vdd} 118.25n 0 121.5n 0 121.6n {vdd} 124.4n {vdd}
+ 124.5n 0 127.75n 0 127.85n {vdd} 130.65n {vdd} 130.75n 0 134n 0
+ 134.1n {vdd} 136.9n {vdd} 137n 0 140.25n 0 140.35n {vdd} 143.15n {vdd}
+ 143.25n 0 146.5n 0 146.6n {vdd} 149.4n {vdd} 149.5n 0 152.75n 0
+ 152.85n {vdd} 155.65n {vdd} 155.75n 0 159n 0 159.1n {vdd} 161.9n {vdd}
+ 162n 0 165.25n 0 165.35n {vdd} 168.15n {vdd} 168.25n 0 171.5n 0
+ 171.6n {vdd} 174.4n {vdd} 174.5n 0 177.75n 0 177.85n {vdd} 180.65n {vdd}
+ 180.75n 0 183n 0)
