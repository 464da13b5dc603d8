mac_gain: G_dm, G_cm, full-scale transconductance and supply current of mac for every trim code

* Set full_search to 1 for every code at every temperature, as the report's
* table needs; the search otherwise stops at the first stable code.
.param full_search = 0
.csparam full_search = {full_search}

* KLU, because the default solver reorders the matrix at every operating
* point. The figures agree with the default solver's within 2e-5 of their value.
.options klu

vsupply vdd 0 {vdd}

* INPUTS AROUND VCM
evcm vcm_copy 0 vcm 0 1
vinp inp vcm_copy dc 0
vinn inn vcm_copy dc 0

* CODE 13, RESET OPEN
vb0 b0 0 {vdd}
vb1 b1 0 0
vb2 b2 0 {vdd}
vb3 b3 0 {vdd}
vrst rst 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0

* OUTPUTS
* vdiff holds OUTP - OUTN at zero and leaves the common mode free, so the
* outputs sit where the array, gm2 and gm3 put them.
vdiff outp outn dc 0 ac 0
itestp 0 outp dc 0 ac 0
itestn 0 outn dc 0 ac 0

xdut inp inn vcm b0 b1 b2 b3 trim0 trim1 trim2 rst outp outn vdd 0 mac

.control
set project = $ROOT
if full_search
  set trim_full
end
source benches/trim_search.ngs
.endc
.end
