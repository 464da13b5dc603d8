* Sources of mac_inl and mac_window around mac (xdut), for the trim search and
* the transient of benches/integrate.ngs.

vsupply vdd 0 {vdd}

* INPUTS AROUND VCM
evcm vcm_copy 0 vcm 0 1
vinp inp vcm_copy dc 0
vinn inn vcm_copy dc 0

* TRIM, SET BY THE SEARCH
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0

* OUTPUTS
* vdiff and rforce hold OUTP - OUTN at zero for the trim search, and rforce
* is opened for the integration.
rforce outp outp_forced 1e-3
vdiff outp_forced outn dc 0 ac 0
itestp 0 outp dc 0 ac 0
itestn 0 outn dc 0 ac 0
