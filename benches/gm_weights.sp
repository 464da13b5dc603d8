gm_weights: bit and code currents of gm_row with both outputs held at V_C

* Every current here is the one that the row drives out of OUTP into vp, less
* the one it drives out of OUTN into vn, so a bit driven the normal way
* (A at V_C + 25 mV, B at V_C - 25 mV) gives a positive current.

vsupply vdd 0 {vdd}

* The row's own replica units give V_C on VCM.
evc vc_copy 0 vc 0 1

* INPUT OFFSETS FROM V_C
va0 a0 vc_copy dc 0
va1 a1 vc_copy dc 0
va2 a2 vc_copy dc 0
va3 a3 vc_copy dc 0
vb0 b0 vc_copy dc 0
vb1 b1 vc_copy dc 0
vb2 b2 vc_copy dc 0
vb3 b3 vc_copy dc 0

* ROW WITH OUTPUTS HELD
vp outp vc_copy dc 0
vn outn vc_copy dc 0
xrow a0 a1 a2 a3 b0 b1 b2 b3 outp outn vc vdd 0 gm_row

.control
let swing = 0.025

* EACH BIT ALONE
foreach q 0 1 2 3
  alter @va{$q}[dc] = swing
  alter @vb{$q}[dc] = -swing
  op
  let i_bit{$q}_ua = (i(vp) - i(vn)) * 1e6
  print i_bit{$q}_ua
  alter @va{$q}[dc] = 0
  alter @vb{$q}[dc] = 0
end

* EVERY CODE, BIT 1 CROSSED AS IN ITS SWITCH BOX
echo > code_currents.txt
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let code = $c
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit3 = floor(code / 8)
  alter @va0[dc] = swing * bit0
  alter @vb0[dc] = -swing * bit0
  alter @va1[dc] = -swing * bit1
  alter @vb1[dc] = swing * bit1
  alter @va2[dc] = swing * bit2
  alter @vb2[dc] = -swing * bit2
  alter @va3[dc] = swing * bit3
  alter @vb3[dc] = -swing * bit3
  op
  let i_code{$c}_ua = (i(vp) - i(vn)) * 1e6
  print i_code{$c}_ua
  print i_code{$c}_ua >> code_currents.txt
end
.endc
.end
