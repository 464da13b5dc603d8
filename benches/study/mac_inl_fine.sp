mac_inl_fine: mac_inl with reltol 1e-5 and steps of at most 50 ps, for its numerical error

.options reltol=1e-5

.include benches/mac_transient.inc

* RUN, RST AND B[3:0]
.include benches/study/mac_inl_fine_stimulus.inc

xdut inp inn vcm b0 b1 b2 b3 trim0 trim1 trim2 rst outp outn vdd 0 mac

.control
set project = $ROOT
source benches/integrate.ngs
.endc
.end
