mac_inl: integrated charge of mac for every tap code, and codes 5 and 6 alternated

.options reltol=1e-3

vsupply vdd 0 {vdd}

* INPUTS AROUND VCM
evcm vcm_copy 0 vcm 0 1
vinp inp vcm_copy dc 0
vinn inn vcm_copy dc 0

* TRIM, SET BY THE SEARCH
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0

* RUN, RST AND B[3:0]
.include benches/mac_inl_stimulus.inc

* OUTPUTS
* vdiff and rforce hold OUTP - OUTN at zero for the trim search, and rforce
* is opened for the integration.
rforce outp outp_forced 1e-3
vdiff outp_forced outn dc 0 ac 0
itestp 0 outp dc 0 ac 0
itestn 0 outn dc 0 ac 0

xdut inp inn vcm b0 b1 b2 b3 trim0 trim1 trim2 rst outp outn vdd 0 mac

.control
* TRIM SEARCH AND CHOICE
source benches/trim_search.ngs
shell env PYTHONPATH=$ROOT python3 -m meridian_mac.trim gain_table.txt --ngspice trim_code.ngs
source trim_code.ngs
let code = $trim_code
alter @vtrim0[dc] = $supply * (code - 2 * floor(code / 2))
alter @vtrim1[dc] = $supply * (floor(code / 2) - 2 * floor(code / 4))
alter @vtrim2[dc] = $supply * floor(code / 4)

* INTEGRATION AT 50 MV DIFFERENTIAL, OUTPUTS FREE
alter rforce = 1e15
alter @vinp[dc] = 0.025
alter @vinn[dc] = -0.025
run

* DIFFERENTIAL OUTPUT AT EVERY SUB-INTERVAL BOUNDARY
* The PWL edges start on the boundaries, so a time point falls on each, and
* the resampled step divides 6.25 ns.
let vd = v(outp) - v(outn)
linearize vd
let per_boundary = 6.25e-9 / (time[1] - time[0])
echo trim_code = $trim_code > inl_table.txt
let k = 0
while k < length(time) / per_boundary
  let v_now = vd[k * per_boundary]
  echo v_b{$&k} = $&v_now >> inl_table.txt
  let k = k + 1
end
.endc
.end
