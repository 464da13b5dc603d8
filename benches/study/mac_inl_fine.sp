mac_inl_fine: mac_inl with reltol 1e-5 and steps of at most 50 ps, for its numerical error

.options reltol=1e-5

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
.include benches/study/mac_inl_fine_stimulus.inc

* OUTPUTS
* vdiff and rforce hold OUTP - OUTN at zero for the trim search, and rforce
* is opened for the integration.
rforce outp outp_forced 1e-3
vdiff outp_forced outn dc 0 ac 0
itestp 0 outp dc 0 ac 0
itestn 0 outn dc 0 ac 0

xdut inp inn vcm b0 b1 b2 b3 trim0 trim1 trim2 rst outp outn vdd 0 mac

.control
set project = $ROOT
source benches/integrate.ngs
.endc
.end
