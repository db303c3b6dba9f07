* {{ header }}
* OTA loop gain by Tian's probe, integrate and reset networks

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
Vdda  vdda  0  {vdd}
Vss   vss   0  0
Vagnd agnd  0  {vdd/2}
Ibias vdda  ibias  {{ network.ibias_ua }}u

* ------------------------------------------------------------------------------
* Device under test, loop broken at its output
* ------------------------------------------------------------------------------
Xdut  vdda vss ibias agnd sum drive {{ sizing.cell }}
Vprobe drive out  dc 0 ac 0
Iprobe 0 out  dc 0 ac 0

* ------------------------------------------------------------------------------
* Feedback network at Cf = {{ network.cf_pf }} pF
* ------------------------------------------------------------------------------
Cf    out  sum  {{ network.cf_pf }}p
Rfb   out  sum  {{ network.rdc_gohm }}G
Cs    sum  0    {{ network.cs_pf }}p
Cref  sum  0    {{ network.cref_pf }}p
Cp    sum  0    {{ network.cp_pf }}p
Cload out  0    {{ network.cload_pf }}p

.control
set num_threads=1
set wr_singlescale

{%- for phase, resistance in [("integrate", network.rdc_gohm ~ "G"), ("reset", network.rr_kohm ~ "k")] %}

* {{ phase }} network
alter rfb {{ resistance }}
alter @vprobe[acmag]=1
alter @iprobe[acmag]=0
ac dec 40 0.1 1g
set voltage_run = $curplot
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 0.1 1g
let iprobe = i(vprobe)

* Middlebrook's voltage and current ratios, combined after Tian
let tv = -{$voltage_run}.v(drive)/{$voltage_run}.v(out)
let ti = -iprobe/(iprobe + 1)
let gain = (tv*ti - 1)/(tv + ti + 2)
let gain_db = db(gain)
let gain_deg = 180/pi*cph(gain)
meas ac ugf_{{ phase }}_hz when gain_db=0 fall=1
meas ac phase_{{ phase }} find gain_deg at=ugf_{{ phase }}_hz
let pm_{{ phase }}_deg = 180 + phase_{{ phase }}
print pm_{{ phase }}_deg
{%- endfor %}

* Open-loop gain, where the reset network feeds all of OUT back
let dc_gain_db = gain_db[0]
print dc_gain_db
.endc
.end
