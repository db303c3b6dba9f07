* {{ header }}
* OTA open-loop gain across the output swing, with SUM held at AGND

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
Vdda  vdda  0  {vdd}
Vss   vss   0  0
Vagnd agnd  0  {vdd/2}
Ibias vdda  ibias  {{ network.ibias_ua }}u

* ------------------------------------------------------------------------------
* Unity feedback with a level shift, so OUT = AGND + Vshift
* ------------------------------------------------------------------------------
Xdut   vdda vss ibias agnd sum out {{ sizing.cell }}
Vshift out  sum  dc 0
Cload  out  0    {{ network.cload_pf }}p

.control
set num_threads=1
dc vshift -0.45 0.45 0.005
let error = v(sum) - v(agnd)
let gain = -deriv(v(out))/deriv(error)
let gain_db = db(abs(gain))

* Gain at the locked swing and at the full scale with the bcs Cf
{%- for name, level in [("low", -swing.locked_v), ("high", swing.locked_v), ("full_low", -swing.full_scale_v), ("full_high", swing.full_scale_v)] %}
meas dc gain_{{ name }}_db find gain_db at={{ level }}
{%- endfor %}
meas dc gain_mid_db find gain_db at=0
let gain_min_db = min(gain_low_db, gain_high_db)
print gain_min_db
.endc
.end
