mac_gain_open: DC gain of mac at one trim code with the outputs left free

* A second way to the gain that mac_gain prints. Here nothing holds the
* outputs: the differential input is stepped by 1 mV around VCM (from -0.5 to
* +0.5 mV) at code 13 with RST low, and the gain is the change of OUTP - OUTN
* over that step, from two DC operating points. mac_gain instead takes
* gm13 / G_dm with the differential output forced. Only stable codes settle
* at a DC point; at a latching code the outputs go to a rail.

.param trim_code = 3

vsupply vdd 0 {vdd}

* INPUTS AROUND VCM
evcm vcm_copy 0 vcm 0 1
vinp inp vcm_copy dc 0
vinn inn vcm_copy dc 0

* CODE 13, RESET OPEN, TRIM CODE FROM THE PARAMETER
vb0 b0 0 {vdd}
vb1 b1 0 0
vb2 b2 0 {vdd}
vb3 b3 0 {vdd}
vrst rst 0 0
vtrim0 trim0 0 {vdd * (trim_code - 2 * floor(trim_code / 2))}
vtrim1 trim1 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vtrim2 trim2 0 {vdd * floor(trim_code / 4)}

xdut inp inn vcm b0 b1 b2 b3 trim0 trim1 trim2 rst outp outn vdd 0 mac

.control
alter @vinp[dc] = -0.00025
alter @vinn[dc] = 0.00025
op
let low = v(outp) - v(outn)
set low = "$&low"

alter @vinp[dc] = 0.00025
alter @vinn[dc] = -0.00025
op
let high = v(outp) - v(outn)
let ocm_mv = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1000
let open_gain = (high - ($low)) / 0.001
let open_gain_db = 20 * log10(open_gain)
print ocm_mv open_gain open_gain_db
.endc
.end
