reset_residue: the reset cell clearing 0.3 V of differential on 4 pF per output in one sub-interval

vsupply vdd 0 {vdd}
xrep0 vcm vcm vcm vcm vdd 0 gm_unit
xrep1 vcm vcm vcm vcm vdd 0 gm_unit
xrep2 vcm vcm vcm vcm vdd 0 gm_unit
xrep3 vcm vcm vcm vcm vdd 0 gm_unit
cvcm vcm 0 2p

vrst rst 0 pwl(0 0 0.1n {vdd})
cp outp 0 4p
cn outn 0 4p
xreset outp outn vcm rst vdd 0 reset
.ic v(outp)=0.85 v(outn)=0.55

.tran 10p 6.35n uic
.control
run
let vd = v(outp) - v(outn)
meas tran start find vd at=0.1n
meas tran end find vd at=6.35n
let residue_pct = 100 * abs(end / start)
print residue_pct
.endc
.end
