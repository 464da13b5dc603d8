mac_windows: G_dm, G_cm and gain of mac for every trim code, differential output forced

* Every figure is taken at code 13 (B0, B2 and B3 high, B1 low) with RST low.
* vdiff holds OUTP - OUTN at zero and leaves the common mode free, so the
* outputs sit where the array, gm2 and gm3 put them.
*
* gm13_us here is the current into one output per volt of differential input
* (small-signal), half of the gm13_us that mac_gain prints (13 unit gm), so
* gain_k is 2 gm13 / G_dm. mac_gain is the bench of the gain row; this one
* stays for the study with VCM forced off the array's trip point.

.param vcm_offset = 0

vsupply vdd 0 {vdd}

* VCM
* With vcm_offset at 0 the cell's own replica drives VCM and rforce is open.
* Any other value ties VCM through rforce to the trip point of a bench replica
* unit plus the offset, which stands for a VCM that misses the array's trip
* point. The bench replica has its own supply, so idd is the cell's alone.
vreplica vdd_replica 0 {vdd}
xreplica trip trip trip trip vdd_replica 0 gm_unit
etrip trip_copy 0 trip 0 1
voffset forced trip_copy dc {vcm_offset}
rforce forced vcm {vcm_offset == 0 ? 1e15 : 1e-3}

* INPUTS AROUND VCM
evcm vcm_copy 0 vcm 0 1
vinp inp vcm_copy dc 0 ac 0
vinn inn vcm_copy dc 0 ac 0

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
vdiff outp outn dc 0 ac 0
itestp 0 outp dc 0 ac 0
itestn 0 outn dc 0 ac 0

xdut inp inn vcm b0 b1 b2 b3 trim0 trim1 trim2 rst outp outn vdd 0 mac

.control
op
let supply_v = v(vdd)
set supply = "$&supply_v"
let vcm_v = v(vcm)
let trip_v = v(trip)
print vcm_v trip_v

foreach k 0 1 2 3 4 5 6 7
  let code = $k
  alter @vtrim0[dc] = $supply * (code - 2 * floor(code / 2))
  alter @vtrim1[dc] = $supply * (floor(code / 2) - 2 * floor(code / 4))
  alter @vtrim2[dc] = $supply * floor(code / 4)

  * OPERATING POINT
  op
  let ocm_mv_k{$k} = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1000
  let idd_ua_k{$k} = -i(vsupply) * 1e6
  print ocm_mv_k{$k} idd_ua_k{$k}

  * FULL SCALE, 1 V DIFFERENTIAL IN, OUTPUTS SHORTED
  alter @vinp[acmag] = 0.5
  alter @vinn[acmag] = -0.5
  ac lin 1 1 1
  let gm13_now = real(i(vdiff)) * 1e6
  let gm13_us_k{$k} = gm13_now
  print gm13_us_k{$k}
  set gm13 = "$&gm13_now"
  alter @vinp[acmag] = 0
  alter @vinn[acmag] = 0

  * DIFFERENTIAL: OUTP UP 0.5 V, OUTN DOWN 0.5 V
  * vdiff delivers G_dm / 2 into OUTP, and i(vdiff) counts the current into its
  * positive end, hence the factor -2.
  alter @vdiff[acmag] = 1
  ac lin 1 1 1
  let g_dm_now = -2 * real(i(vdiff)) * 1e6
  set g_dm = "$&g_dm_now"
  alter @vdiff[acmag] = 0

  * COMMON MODE: 1 UA INTO EACH OUTPUT
  alter @itestp[acmag] = 1e-6
  alter @itestn[acmag] = 1e-6
  ac lin 1 1 1
  let g_dm_us_k{$k} = $g_dm
  let g_cm_us_k{$k} = 1 / real(v(outp))
  let gm2_us_k{$k} = (g_cm_us_k{$k} - ($g_dm)) / 2
  let gain_k{$k} = 2 * ($gm13) / ($g_dm)
  print g_dm_us_k{$k} g_cm_us_k{$k} gm2_us_k{$k} gain_k{$k}
  alter @itestp[acmag] = 0
  alter @itestn[acmag] = 0
end
.endc
.end
