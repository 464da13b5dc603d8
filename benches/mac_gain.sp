mac_gain: G_dm, G_cm, full-scale transconductance and supply current of mac for every trim code

* gm13 is the difference of two operating points, so they are solved tightly.
.options reltol=1e-5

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
op
let supply_v = v(vdd)
set supply = "$&supply_v"
echo > gain_table.txt

* The corner's own temperature first, then -40 and 85 °C. Each analysis starts
* a new plot, so results are carried in variables. G_dm and G_cm are per
* output and taken as the real part of the admittance at 1 Hz, where the
* capacitors add only an imaginary part.
foreach n 1 2 3
  if $n = 1
    set t = corner
  end
  if $n = 2
    set t = cold
    option temp = -40
  end
  if $n = 3
    set t = hot
    option temp = 85
  end
  foreach k 0 1 2 3 4 5 6 7
    let code = $k
    alter @vtrim0[dc] = $supply * (code - 2 * floor(code / 2))
    alter @vtrim1[dc] = $supply * (floor(code / 2) - 2 * floor(code / 4))
    alter @vtrim2[dc] = $supply * floor(code / 4)

    * OPERATING POINT, INPUTS AT VCM
    op
    let i_zero = i(vdiff)
    set i_zero = "$&i_zero"
    let idd = -i(vsupply) * 1e6
    set idd = "$&idd"
    let ocm = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1000
    set ocm = "$&ocm"

    * DIFFERENTIAL: OUTP UP 0.5 V, OUTN DOWN 0.5 V
    * vdiff delivers G_dm / 2 into OUTP, and i(vdiff) counts the current into
    * its positive end, hence the factor -2.
    alter @vdiff[acmag] = 1
    ac lin 1 1 1
    let g_dm = -2 * real(i(vdiff)) * 1e6
    set g_dm = "$&g_dm"
    alter @vdiff[acmag] = 0

    * COMMON MODE: 1 UA INTO EACH OUTPUT
    alter @itestp[acmag] = 1e-6
    alter @itestn[acmag] = 1e-6
    ac lin 1 1 1
    let g_cm = 1 / real(v(outp))
    set g_cm = "$&g_cm"
    alter @itestp[acmag] = 0
    alter @itestn[acmag] = 0

    * DIFFERENTIAL CAPACITANCE PER OUTPUT, FROM THE IMAGINARY PART AT 1 MHZ,
    * at the corner's temperature alone, for the leak time constant
    if $n = 1
      alter @vdiff[acmag] = 1
      ac lin 1 1e6 1e6
      let c_dm = -2 * imag(i(vdiff)) / (2 * pi * 1e6) * 1e12
      set c_dm = "$&c_dm"
      alter @vdiff[acmag] = 0
      echo c_dm_pf_k{$k} = $c_dm >> gain_table.txt
    end

    * FULL SCALE: 50 MV DIFFERENTIAL IN, OUTPUTS STILL FORCED TOGETHER
    * Each output gets half the differential drive, so twice the current over
    * 50 mV is gm13 in unit gm terms (13 gm), and the gain is gm13 / G_dm.
    alter @vinp[dc] = 0.025
    alter @vinn[dc] = -0.025
    op
    let gm13 = 2 * (i(vdiff) - ($i_zero)) / 0.05 * 1e6
    set gm13 = "$&gm13"
    alter @vinp[dc] = 0
    alter @vinn[dc] = 0

    echo g_dm_us_k{$k}_{$t} = $g_dm >> gain_table.txt
    echo g_cm_us_k{$k}_{$t} = $g_cm >> gain_table.txt
    echo gm13_us_k{$k}_{$t} = $gm13 >> gain_table.txt
    echo idd_ua_k{$k}_{$t} = $idd >> gain_table.txt
    echo ocm_mv_k{$k}_{$t} = $ocm >> gain_table.txt
  end
end
.endc
.end
