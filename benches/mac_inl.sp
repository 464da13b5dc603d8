mac_inl: integrated charge of mac for every tap code, and codes 5 and 6 alternated

* KLU, because the default solver reorders the matrix at every operating
* point. The figures agree with the default solver's within 2e-5 of their value.
.options reltol=1e-3 klu

.include benches/mac_transient.inc

* RUN, RST AND B[3:0]
.include benches/mac_inl_stimulus.inc

xdut inp inn vcm b0 b1 b2 b3 trim0 trim1 trim2 rst outp outn vdd 0 mac

.control
set project = $ROOT
source benches/integrate.ngs
.endc
.end
