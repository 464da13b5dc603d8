tapreg_setup_hold: setup and hold of RDATA, NSEL and TLOAD to RCLK on tapreg
* Written by python3 -m meridian_mac.bench.tap_setup_hold deck benches/study/tapreg_setup_hold.sp; the schedule is in meridian_mac/bench/tap_setup_hold.py.

.func bit(word, index) {floor(word/pow(2, index)) - 2*floor(word/pow(2, index + 1))}
.param rdata_low_delay=2500 rdata_low_1=0 rdata_low_2=0 rdata_low_3=0
.param rdata_high_delay=2500 rdata_high_1=0 rdata_high_2=0 rdata_high_3=0
.param nsel_delay=2500 nsel_1=0 nsel_2=0 nsel_3=0
.param tload_delay=2500 tload_1=0 tload_2=0 tload_3=0

vsupply vdd 0 {vdd}
xdut rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7 rclk nsel tload presetn
+ b0 b1 b2 b3 trim0 trim1 trim2 vdd 0 tapreg

* B LOAD
* The switch slices of the MAC, as in tapreg_taps, with their analog ports at mid-supply.
vinp inp 0 {vdd/2}
vinn inn 0 {vdd/2}
vvcm vcm 0 {vdd/2}
xload inp inn vcm b0 b1 b2 b3 sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3 vdd 0 switch_boxes

* TRIM LOAD
ctrim0 trim0 0 20f
ctrim1 trim1 0 20f
ctrim2 trim2 0 20f

* RCLK
vrclk rclk 0 pwl(
+ 0n 0 1.95n 0 2.05n {vdd} 6.45n {vdd} 6.55n 0 8.2n 0
+ 8.3n {vdd} 12.7n {vdd} 12.8n 0 14.45n 0 14.55n {vdd} 18.95n {vdd}
+ 19.05n 0 20.7n 0 20.8n {vdd} 25.2n {vdd} 25.3n 0 26n 0)

* PRESETN
* Low through edge 0, so TRIM starts at 111 whatever the load flip-flop held.
vpresetn presetn 0 pwl(
+ 0 0 4.45n 0 4.55n {vdd} 26n {vdd})

* RDATA_LOW
vrdata0 rdata0 0 pwl(
+ 0 {vdd*bit(rdata_low_1, 0)} {8.25n + rdata_low_delay*1p - 0.05n} {vdd*bit(rdata_low_1, 0)}
+ {8.25n + rdata_low_delay*1p + 0.05n} {vdd*bit(rdata_low_2, 0)} {14.5n + rdata_low_delay*1p - 0.05n} {vdd*bit(rdata_low_2, 0)}
+ {14.5n + rdata_low_delay*1p + 0.05n} {vdd*bit(rdata_low_3, 0)} 26n {vdd*bit(rdata_low_3, 0)})
vrdata1 rdata1 0 pwl(
+ 0 {vdd*bit(rdata_low_1, 1)} {8.25n + rdata_low_delay*1p - 0.05n} {vdd*bit(rdata_low_1, 1)}
+ {8.25n + rdata_low_delay*1p + 0.05n} {vdd*bit(rdata_low_2, 1)} {14.5n + rdata_low_delay*1p - 0.05n} {vdd*bit(rdata_low_2, 1)}
+ {14.5n + rdata_low_delay*1p + 0.05n} {vdd*bit(rdata_low_3, 1)} 26n {vdd*bit(rdata_low_3, 1)})
vrdata2 rdata2 0 pwl(
+ 0 {vdd*bit(rdata_low_1, 2)} {8.25n + rdata_low_delay*1p - 0.05n} {vdd*bit(rdata_low_1, 2)}
+ {8.25n + rdata_low_delay*1p + 0.05n} {vdd*bit(rdata_low_2, 2)} {14.5n + rdata_low_delay*1p - 0.05n} {vdd*bit(rdata_low_2, 2)}
+ {14.5n + rdata_low_delay*1p + 0.05n} {vdd*bit(rdata_low_3, 2)} 26n {vdd*bit(rdata_low_3, 2)})
vrdata3 rdata3 0 pwl(
+ 0 {vdd*bit(rdata_low_1, 3)} {8.25n + rdata_low_delay*1p - 0.05n} {vdd*bit(rdata_low_1, 3)}
+ {8.25n + rdata_low_delay*1p + 0.05n} {vdd*bit(rdata_low_2, 3)} {14.5n + rdata_low_delay*1p - 0.05n} {vdd*bit(rdata_low_2, 3)}
+ {14.5n + rdata_low_delay*1p + 0.05n} {vdd*bit(rdata_low_3, 3)} 26n {vdd*bit(rdata_low_3, 3)})

* RDATA_HIGH
vrdata4 rdata4 0 pwl(
+ 0 {vdd*bit(rdata_high_1, 0)} {8.25n + rdata_high_delay*1p - 0.05n} {vdd*bit(rdata_high_1, 0)}
+ {8.25n + rdata_high_delay*1p + 0.05n} {vdd*bit(rdata_high_2, 0)} {14.5n + rdata_high_delay*1p - 0.05n} {vdd*bit(rdata_high_2, 0)}
+ {14.5n + rdata_high_delay*1p + 0.05n} {vdd*bit(rdata_high_3, 0)} 26n {vdd*bit(rdata_high_3, 0)})
vrdata5 rdata5 0 pwl(
+ 0 {vdd*bit(rdata_high_1, 1)} {8.25n + rdata_high_delay*1p - 0.05n} {vdd*bit(rdata_high_1, 1)}
+ {8.25n + rdata_high_delay*1p + 0.05n} {vdd*bit(rdata_high_2, 1)} {14.5n + rdata_high_delay*1p - 0.05n} {vdd*bit(rdata_high_2, 1)}
+ {14.5n + rdata_high_delay*1p + 0.05n} {vdd*bit(rdata_high_3, 1)} 26n {vdd*bit(rdata_high_3, 1)})
vrdata6 rdata6 0 pwl(
+ 0 {vdd*bit(rdata_high_1, 2)} {8.25n + rdata_high_delay*1p - 0.05n} {vdd*bit(rdata_high_1, 2)}
+ {8.25n + rdata_high_delay*1p + 0.05n} {vdd*bit(rdata_high_2, 2)} {14.5n + rdata_high_delay*1p - 0.05n} {vdd*bit(rdata_high_2, 2)}
+ {14.5n + rdata_high_delay*1p + 0.05n} {vdd*bit(rdata_high_3, 2)} 26n {vdd*bit(rdata_high_3, 2)})
vrdata7 rdata7 0 pwl(
+ 0 {vdd*bit(rdata_high_1, 3)} {8.25n + rdata_high_delay*1p - 0.05n} {vdd*bit(rdata_high_1, 3)}
+ {8.25n + rdata_high_delay*1p + 0.05n} {vdd*bit(rdata_high_2, 3)} {14.5n + rdata_high_delay*1p - 0.05n} {vdd*bit(rdata_high_2, 3)}
+ {14.5n + rdata_high_delay*1p + 0.05n} {vdd*bit(rdata_high_3, 3)} 26n {vdd*bit(rdata_high_3, 3)})

* NSEL
vnsel nsel 0 pwl(
+ 0 {vdd*bit(nsel_1, 0)} {8.25n + nsel_delay*1p - 0.05n} {vdd*bit(nsel_1, 0)}
+ {8.25n + nsel_delay*1p + 0.05n} {vdd*bit(nsel_2, 0)} {14.5n + nsel_delay*1p - 0.05n} {vdd*bit(nsel_2, 0)}
+ {14.5n + nsel_delay*1p + 0.05n} {vdd*bit(nsel_3, 0)} 26n {vdd*bit(nsel_3, 0)})

* TLOAD
vtload tload 0 pwl(
+ 0 {vdd*bit(tload_1, 0)} {8.25n + tload_delay*1p - 0.05n} {vdd*bit(tload_1, 0)}
+ {8.25n + tload_delay*1p + 0.05n} {vdd*bit(tload_2, 0)} {14.5n + tload_delay*1p - 0.05n} {vdd*bit(tload_2, 0)}
+ {14.5n + tload_delay*1p + 0.05n} {vdd*bit(tload_3, 0)} 26n {vdd*bit(tload_3, 0)})

.save v(vdd) v(b0) v(b1) v(b2) v(b3) v(trim0) v(trim1) v(trim2)
+ v(rdata0) v(rdata1) v(rdata2) v(rdata3) v(rdata4) v(rdata5) v(rdata6) v(rdata7)
+ v(xdut.tap0_d) v(xdut.tap1_d) v(xdut.tap2_d) v(xdut.tap3_d)

.options klu noinit
.tran 10p 26n 0 100p

.control
let coarse = 100
let fine = 20
let sign = 0
let offset = 0
let delay = 0
let phase = 0
let passed = 0
let first_passed = 0
let direction = 0
let pass_side = 0
let fail_side = 0
let sweep = 0
while sweep lt 10
  if sweep eq 0
    set name = tap_low_setup
    set swept = rdata_low_delay
    let sign = -1
    let offset = 500
    alterparam rdata_low_delay = 2500
    alterparam rdata_high_delay = 2500
    alterparam nsel_delay = 2500
    alterparam tload_delay = 2500
    alterparam rdata_low_1 = 5
    alterparam rdata_low_2 = 10
    alterparam rdata_low_3 = 5
    alterparam rdata_high_1 = 10
    alterparam rdata_high_2 = 5
    alterparam rdata_high_3 = 10
    alterparam nsel_1 = 0
    alterparam nsel_2 = 0
    alterparam nsel_3 = 0
    alterparam tload_1 = 0
    alterparam tload_2 = 0
    alterparam tload_3 = 0
    compose expect1 values 0 1 0 1 1 1 1
    compose expect2 values 1 0 1 0 1 1 1
    compose expect3 values 1 0 1 0 1 1 1
    set source0 = rdata0
    set source1 = rdata1
    set source2 = rdata2
    set source3 = rdata3
  end
  if sweep eq 1
    set name = tap_low_hold
    set swept = rdata_low_delay
    let sign = 1
    let offset = -500
    alterparam rdata_low_delay = 2500
    alterparam rdata_high_delay = 2500
    alterparam nsel_delay = 2500
    alterparam tload_delay = 2500
    alterparam rdata_low_1 = 5
    alterparam rdata_low_2 = 10
    alterparam rdata_low_3 = 5
    alterparam rdata_high_1 = 10
    alterparam rdata_high_2 = 5
    alterparam rdata_high_3 = 10
    alterparam nsel_1 = 0
    alterparam nsel_2 = 0
    alterparam nsel_3 = 0
    alterparam tload_1 = 0
    alterparam tload_2 = 0
    alterparam tload_3 = 0
    compose expect1 values 1 0 1 0 1 1 1
    compose expect2 values 0 1 0 1 1 1 1
    compose expect3 values 1 0 1 0 1 1 1
    set source0 = rdata0
    set source1 = rdata1
    set source2 = rdata2
    set source3 = rdata3
  end
  if sweep eq 2
    set name = tap_high_setup
    set swept = rdata_high_delay
    let sign = -1
    let offset = 500
    alterparam rdata_low_delay = 2500
    alterparam rdata_high_delay = 2500
    alterparam nsel_delay = 2500
    alterparam tload_delay = 2500
    alterparam rdata_low_1 = 10
    alterparam rdata_low_2 = 5
    alterparam rdata_low_3 = 10
    alterparam rdata_high_1 = 5
    alterparam rdata_high_2 = 10
    alterparam rdata_high_3 = 5
    alterparam nsel_1 = 1
    alterparam nsel_2 = 1
    alterparam nsel_3 = 1
    alterparam tload_1 = 0
    alterparam tload_2 = 0
    alterparam tload_3 = 0
    compose expect1 values 0 1 0 1 1 1 1
    compose expect2 values 1 0 1 0 1 1 1
    compose expect3 values 1 0 1 0 1 1 1
    set source0 = rdata4
    set source1 = rdata5
    set source2 = rdata6
    set source3 = rdata7
  end
  if sweep eq 3
    set name = tap_high_hold
    set swept = rdata_high_delay
    let sign = 1
    let offset = -500
    alterparam rdata_low_delay = 2500
    alterparam rdata_high_delay = 2500
    alterparam nsel_delay = 2500
    alterparam tload_delay = 2500
    alterparam rdata_low_1 = 10
    alterparam rdata_low_2 = 5
    alterparam rdata_low_3 = 10
    alterparam rdata_high_1 = 5
    alterparam rdata_high_2 = 10
    alterparam rdata_high_3 = 5
    alterparam nsel_1 = 1
    alterparam nsel_2 = 1
    alterparam nsel_3 = 1
    alterparam tload_1 = 0
    alterparam tload_2 = 0
    alterparam tload_3 = 0
    compose expect1 values 1 0 1 0 1 1 1
    compose expect2 values 0 1 0 1 1 1 1
    compose expect3 values 1 0 1 0 1 1 1
    set source0 = rdata4
    set source1 = rdata5
    set source2 = rdata6
    set source3 = rdata7
  end
  if sweep eq 4
    set name = trim_setup
    set swept = rdata_low_delay
    let sign = -1
    let offset = 500
    alterparam rdata_low_delay = 2500
    alterparam rdata_high_delay = 2500
    alterparam nsel_delay = 2500
    alterparam tload_delay = 2500
    alterparam rdata_low_1 = 5
    alterparam rdata_low_2 = 10
    alterparam rdata_low_3 = 5
    alterparam rdata_high_1 = 10
    alterparam rdata_high_2 = 10
    alterparam rdata_high_3 = 10
    alterparam nsel_1 = 1
    alterparam nsel_2 = 1
    alterparam nsel_3 = 1
    alterparam tload_1 = 1
    alterparam tload_2 = 1
    alterparam tload_3 = 1
    compose expect1 values 0 1 0 1 0 1 0
    compose expect2 values 0 1 0 1 1 0 1
    compose expect3 values 0 1 0 1 1 0 1
  end
  if sweep eq 5
    set name = trim_hold
    set swept = rdata_low_delay
    let sign = 1
    let offset = -500
    alterparam rdata_low_delay = 2500
    alterparam rdata_high_delay = 2500
    alterparam nsel_delay = 2500
    alterparam tload_delay = 2500
    alterparam rdata_low_1 = 5
    alterparam rdata_low_2 = 10
    alterparam rdata_low_3 = 5
    alterparam rdata_high_1 = 10
    alterparam rdata_high_2 = 10
    alterparam rdata_high_3 = 10
    alterparam nsel_1 = 1
    alterparam nsel_2 = 1
    alterparam nsel_3 = 1
    alterparam tload_1 = 1
    alterparam tload_2 = 1
    alterparam tload_3 = 1
    compose expect1 values 0 1 0 1 1 0 1
    compose expect2 values 0 1 0 1 0 1 0
    compose expect3 values 0 1 0 1 1 0 1
  end
  if sweep eq 6
    set name = nsel_setup
    set swept = nsel_delay
    let sign = -1
    let offset = 500
    alterparam rdata_low_delay = 2500
    alterparam rdata_high_delay = 2500
    alterparam nsel_delay = 2500
    alterparam tload_delay = 2500
    alterparam rdata_low_1 = 5
    alterparam rdata_low_2 = 5
    alterparam rdata_low_3 = 5
    alterparam rdata_high_1 = 10
    alterparam rdata_high_2 = 10
    alterparam rdata_high_3 = 10
    alterparam nsel_1 = 0
    alterparam nsel_2 = 1
    alterparam nsel_3 = 0
    alterparam tload_1 = 0
    alterparam tload_2 = 0
    alterparam tload_3 = 0
    compose expect1 values 1 0 1 0 1 1 1
    compose expect2 values 0 1 0 1 1 1 1
    compose expect3 values 1 0 1 0 1 1 1
  end
  if sweep eq 7
    set name = nsel_hold
    set swept = nsel_delay
    let sign = 1
    let offset = -500
    alterparam rdata_low_delay = 2500
    alterparam rdata_high_delay = 2500
    alterparam nsel_delay = 2500
    alterparam tload_delay = 2500
    alterparam rdata_low_1 = 5
    alterparam rdata_low_2 = 5
    alterparam rdata_low_3 = 5
    alterparam rdata_high_1 = 10
    alterparam rdata_high_2 = 10
    alterparam rdata_high_3 = 10
    alterparam nsel_1 = 0
    alterparam nsel_2 = 1
    alterparam nsel_3 = 0
    alterparam tload_1 = 0
    alterparam tload_2 = 0
    alterparam tload_3 = 0
    compose expect1 values 1 0 1 0 1 1 1
    compose expect2 values 1 0 1 0 1 1 1
    compose expect3 values 0 1 0 1 1 1 1
  end
  if sweep eq 8
    set name = tload_setup
    set swept = tload_delay
    let sign = -1
    let offset = 500
    alterparam rdata_low_delay = 2500
    alterparam rdata_high_delay = 2500
    alterparam nsel_delay = 2500
    alterparam tload_delay = 2500
    alterparam rdata_low_1 = 15
    alterparam rdata_low_2 = 0
    alterparam rdata_low_3 = 15
    alterparam rdata_high_1 = 10
    alterparam rdata_high_2 = 10
    alterparam rdata_high_3 = 10
    alterparam nsel_1 = 1
    alterparam nsel_2 = 1
    alterparam nsel_3 = 1
    alterparam tload_1 = 0
    alterparam tload_2 = 1
    alterparam tload_3 = 0
    compose expect1 values 0 1 0 1 1 1 1
    compose expect2 values 0 1 0 1 0 0 0
    compose expect3 values 0 1 0 1 0 0 0
  end
  if sweep eq 9
    set name = tload_hold
    set swept = tload_delay
    let sign = 1
    let offset = -500
    alterparam rdata_low_delay = 2500
    alterparam rdata_high_delay = 2500
    alterparam nsel_delay = 2500
    alterparam tload_delay = 2500
    alterparam rdata_low_1 = 15
    alterparam rdata_low_2 = 0
    alterparam rdata_low_3 = 15
    alterparam rdata_high_1 = 10
    alterparam rdata_high_2 = 10
    alterparam rdata_high_3 = 10
    alterparam nsel_1 = 1
    alterparam nsel_2 = 1
    alterparam nsel_3 = 1
    alterparam tload_1 = 1
    alterparam tload_2 = 0
    alterparam tload_3 = 1
    compose expect1 values 0 1 0 1 1 1 1
    compose expect2 values 0 1 0 1 0 0 0
    compose expect3 values 0 1 0 1 0 0 0
  end

  * coarse steps from the start towards the boundary, then fine steps back from the coarse pass
  let phase = 1
  let first_passed = -1
  while phase gt 0
    let delay = sign*offset
    alterparam $swept = $&delay
    reset
    run
    linearize
    let rail = vecmax(v(vdd))
    let tolerance = 0.1*rail
    let wrong0 = 0
    let wrong1 = 0
    let wrong2 = 0
    let wrong3 = 0
    let wrong4 = 0
    let wrong5 = 0
    let wrong6 = 0
    * after edge 1
    let wrong0 = wrong0 + (vecmax(abs(v(b0)[1285,1450] - rail*expect1[0])) gt tolerance)
    let wrong1 = wrong1 + (vecmax(abs(v(b1)[1285,1450] - rail*expect1[1])) gt tolerance)
    let wrong2 = wrong2 + (vecmax(abs(v(b2)[1285,1450] - rail*expect1[2])) gt tolerance)
    let wrong3 = wrong3 + (vecmax(abs(v(b3)[1285,1450] - rail*expect1[3])) gt tolerance)
    let wrong4 = wrong4 + (vecmax(abs(v(trim0)[1285,1450] - rail*expect1[4])) gt tolerance)
    let wrong5 = wrong5 + (vecmax(abs(v(trim1)[1285,1450] - rail*expect1[5])) gt tolerance)
    let wrong6 = wrong6 + (vecmax(abs(v(trim2)[1285,1450] - rail*expect1[6])) gt tolerance)
    * after edge 2
    let wrong0 = wrong0 + (vecmax(abs(v(b0)[1910,2075] - rail*expect2[0])) gt tolerance)
    let wrong1 = wrong1 + (vecmax(abs(v(b1)[1910,2075] - rail*expect2[1])) gt tolerance)
    let wrong2 = wrong2 + (vecmax(abs(v(b2)[1910,2075] - rail*expect2[2])) gt tolerance)
    let wrong3 = wrong3 + (vecmax(abs(v(b3)[1910,2075] - rail*expect2[3])) gt tolerance)
    let wrong4 = wrong4 + (vecmax(abs(v(trim0)[1910,2075] - rail*expect2[4])) gt tolerance)
    let wrong5 = wrong5 + (vecmax(abs(v(trim1)[1910,2075] - rail*expect2[5])) gt tolerance)
    let wrong6 = wrong6 + (vecmax(abs(v(trim2)[1910,2075] - rail*expect2[6])) gt tolerance)
    * after edge 3
    let wrong0 = wrong0 + (vecmax(abs(v(b0)[2535,2600] - rail*expect3[0])) gt tolerance)
    let wrong1 = wrong1 + (vecmax(abs(v(b1)[2535,2600] - rail*expect3[1])) gt tolerance)
    let wrong2 = wrong2 + (vecmax(abs(v(b2)[2535,2600] - rail*expect3[2])) gt tolerance)
    let wrong3 = wrong3 + (vecmax(abs(v(b3)[2535,2600] - rail*expect3[3])) gt tolerance)
    let wrong4 = wrong4 + (vecmax(abs(v(trim0)[2535,2600] - rail*expect3[4])) gt tolerance)
    let wrong5 = wrong5 + (vecmax(abs(v(trim1)[2535,2600] - rail*expect3[5])) gt tolerance)
    let wrong6 = wrong6 + (vecmax(abs(v(trim2)[2535,2600] - rail*expect3[6])) gt tolerance)
    let wrong = wrong0 + wrong1 + wrong2 + wrong3 + wrong4 + wrong5 + wrong6
    if wrong eq 0
      echo sweep $name $&offset pass $&wrong0 $&wrong1 $&wrong2 $&wrong3 $&wrong4 $&wrong5 $&wrong6
    else
      echo sweep $name $&offset fail $&wrong0 $&wrong1 $&wrong2 $&wrong3 $&wrong4 $&wrong5 $&wrong6
    end
    let half = rail/2
    if (sweep eq 0) + (sweep eq 1) + (sweep eq 2) + (sweep eq 3)
      * RDATA to D of bit 0 at edge 1
      let input = vecmin(time[650,1045] + ((v($source0)[650,1045] gt half) eq (v($source0)[650] gt half)))
      let output = vecmin(time[650,1045] + ((v(xdut.tap0_d)[650,1045] gt half) eq (v(xdut.tap0_d)[650] gt half)))
      let change1 = output - input + (input gt 1) + (output gt 1)
      * RDATA to D of bit 0 at edge 2
      let input = vecmin(time[1275,1670] + ((v($source0)[1275,1670] gt half) eq (v($source0)[1275] gt half)))
      let output = vecmin(time[1275,1670] + ((v(xdut.tap0_d)[1275,1670] gt half) eq (v(xdut.tap0_d)[1275] gt half)))
      let change2 = output - input + (input gt 1) + (output gt 1)
      let path0 = floor((change1 + change2 + abs(change1 - change2))/2/1p + 0.5)
      let path0 = (path0 + 999999 - abs(path0 - 999999))/2
      * RDATA to D of bit 1 at edge 1
      let input = vecmin(time[650,1045] + ((v($source1)[650,1045] gt half) eq (v($source1)[650] gt half)))
      let output = vecmin(time[650,1045] + ((v(xdut.tap1_d)[650,1045] gt half) eq (v(xdut.tap1_d)[650] gt half)))
      let change1 = output - input + (input gt 1) + (output gt 1)
      * RDATA to D of bit 1 at edge 2
      let input = vecmin(time[1275,1670] + ((v($source1)[1275,1670] gt half) eq (v($source1)[1275] gt half)))
      let output = vecmin(time[1275,1670] + ((v(xdut.tap1_d)[1275,1670] gt half) eq (v(xdut.tap1_d)[1275] gt half)))
      let change2 = output - input + (input gt 1) + (output gt 1)
      let path1 = floor((change1 + change2 + abs(change1 - change2))/2/1p + 0.5)
      let path1 = (path1 + 999999 - abs(path1 - 999999))/2
      * RDATA to D of bit 2 at edge 1
      let input = vecmin(time[650,1045] + ((v($source2)[650,1045] gt half) eq (v($source2)[650] gt half)))
      let output = vecmin(time[650,1045] + ((v(xdut.tap2_d)[650,1045] gt half) eq (v(xdut.tap2_d)[650] gt half)))
      let change1 = output - input + (input gt 1) + (output gt 1)
      * RDATA to D of bit 2 at edge 2
      let input = vecmin(time[1275,1670] + ((v($source2)[1275,1670] gt half) eq (v($source2)[1275] gt half)))
      let output = vecmin(time[1275,1670] + ((v(xdut.tap2_d)[1275,1670] gt half) eq (v(xdut.tap2_d)[1275] gt half)))
      let change2 = output - input + (input gt 1) + (output gt 1)
      let path2 = floor((change1 + change2 + abs(change1 - change2))/2/1p + 0.5)
      let path2 = (path2 + 999999 - abs(path2 - 999999))/2
      * RDATA to D of bit 3 at edge 1
      let input = vecmin(time[650,1045] + ((v($source3)[650,1045] gt half) eq (v($source3)[650] gt half)))
      let output = vecmin(time[650,1045] + ((v(xdut.tap3_d)[650,1045] gt half) eq (v(xdut.tap3_d)[650] gt half)))
      let change1 = output - input + (input gt 1) + (output gt 1)
      * RDATA to D of bit 3 at edge 2
      let input = vecmin(time[1275,1670] + ((v($source3)[1275,1670] gt half) eq (v($source3)[1275] gt half)))
      let output = vecmin(time[1275,1670] + ((v(xdut.tap3_d)[1275,1670] gt half) eq (v(xdut.tap3_d)[1275] gt half)))
      let change2 = output - input + (input gt 1) + (output gt 1)
      let path3 = floor((change1 + change2 + abs(change1 - change2))/2/1p + 0.5)
      let path3 = (path3 + 999999 - abs(path3 - 999999))/2
    end
    if (sweep eq 6) + (sweep eq 7)
      let path0 = 999999
      * RCLK to D of bit 0 at edge 1
      let output = vecmin(time[775,1045] + ((v(xdut.tap0_d)[775,1045] gt half) eq (v(xdut.tap0_d)[775] gt half)))
      let lag = floor((output - 8.25n)/1p + 0.5)
      let path0 = (path0 + lag - abs(path0 - lag))/2
      * RCLK to D of bit 0 at edge 2
      let output = vecmin(time[1400,1670] + ((v(xdut.tap0_d)[1400,1670] gt half) eq (v(xdut.tap0_d)[1400] gt half)))
      let lag = floor((output - 14.5n)/1p + 0.5)
      let path0 = (path0 + lag - abs(path0 - lag))/2
      * RCLK to D of bit 0 at edge 3
      let output = vecmin(time[2025,2295] + ((v(xdut.tap0_d)[2025,2295] gt half) eq (v(xdut.tap0_d)[2025] gt half)))
      let lag = floor((output - 20.75n)/1p + 0.5)
      let path0 = (path0 + lag - abs(path0 - lag))/2
      let path1 = 999999
      * RCLK to D of bit 1 at edge 1
      let output = vecmin(time[775,1045] + ((v(xdut.tap1_d)[775,1045] gt half) eq (v(xdut.tap1_d)[775] gt half)))
      let lag = floor((output - 8.25n)/1p + 0.5)
      let path1 = (path1 + lag - abs(path1 - lag))/2
      * RCLK to D of bit 1 at edge 2
      let output = vecmin(time[1400,1670] + ((v(xdut.tap1_d)[1400,1670] gt half) eq (v(xdut.tap1_d)[1400] gt half)))
      let lag = floor((output - 14.5n)/1p + 0.5)
      let path1 = (path1 + lag - abs(path1 - lag))/2
      * RCLK to D of bit 1 at edge 3
      let output = vecmin(time[2025,2295] + ((v(xdut.tap1_d)[2025,2295] gt half) eq (v(xdut.tap1_d)[2025] gt half)))
      let lag = floor((output - 20.75n)/1p + 0.5)
      let path1 = (path1 + lag - abs(path1 - lag))/2
      let path2 = 999999
      * RCLK to D of bit 2 at edge 1
      let output = vecmin(time[775,1045] + ((v(xdut.tap2_d)[775,1045] gt half) eq (v(xdut.tap2_d)[775] gt half)))
      let lag = floor((output - 8.25n)/1p + 0.5)
      let path2 = (path2 + lag - abs(path2 - lag))/2
      * RCLK to D of bit 2 at edge 2
      let output = vecmin(time[1400,1670] + ((v(xdut.tap2_d)[1400,1670] gt half) eq (v(xdut.tap2_d)[1400] gt half)))
      let lag = floor((output - 14.5n)/1p + 0.5)
      let path2 = (path2 + lag - abs(path2 - lag))/2
      * RCLK to D of bit 2 at edge 3
      let output = vecmin(time[2025,2295] + ((v(xdut.tap2_d)[2025,2295] gt half) eq (v(xdut.tap2_d)[2025] gt half)))
      let lag = floor((output - 20.75n)/1p + 0.5)
      let path2 = (path2 + lag - abs(path2 - lag))/2
      let path3 = 999999
      * RCLK to D of bit 3 at edge 1
      let output = vecmin(time[775,1045] + ((v(xdut.tap3_d)[775,1045] gt half) eq (v(xdut.tap3_d)[775] gt half)))
      let lag = floor((output - 8.25n)/1p + 0.5)
      let path3 = (path3 + lag - abs(path3 - lag))/2
      * RCLK to D of bit 3 at edge 2
      let output = vecmin(time[1400,1670] + ((v(xdut.tap3_d)[1400,1670] gt half) eq (v(xdut.tap3_d)[1400] gt half)))
      let lag = floor((output - 14.5n)/1p + 0.5)
      let path3 = (path3 + lag - abs(path3 - lag))/2
      * RCLK to D of bit 3 at edge 3
      let output = vecmin(time[2025,2295] + ((v(xdut.tap3_d)[2025,2295] gt half) eq (v(xdut.tap3_d)[2025] gt half)))
      let lag = floor((output - 20.75n)/1p + 0.5)
      let path3 = (path3 + lag - abs(path3 - lag))/2
    end
    if (sweep eq 0) + (sweep eq 1) + (sweep eq 2) + (sweep eq 3) + (sweep eq 6) + (sweep eq 7)
      echo path $name $&offset $&path0 $&path1 $&path2 $&path3
    end
    let passed = wrong eq 0
    destroy all

    if first_passed lt 0
      let first_passed = passed
      let direction = 1 - 2*passed
    end
    if phase eq 1
      if passed eq first_passed
        let offset = offset + direction*coarse
        if (offset lt -1500) + (offset gt 1500)
          let phase = 0
        end
      else
        let phase = 2
        let pass_side = offset + (1 - passed)*coarse
        let fail_side = pass_side - coarse
        let offset = pass_side - fine
      end
    else
      let offset = offset - fine
      if (passed eq 0) + (offset le fail_side)
        let phase = 0
      end
    end
  end
  let sweep = sweep + 1
end
.endc
.end
