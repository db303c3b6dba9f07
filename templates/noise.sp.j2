* {{ header }}
* Integrator noise per sample from static .noise runs of the reset and integrate phases
* The spectra are written to the run folder; erdis.spectra integrates them.
{%- from "integrator_bench.j2" import circuit %}
{{ circuit(sizing, bench, "{vdd}") }}

* ------------------------------------------------------------------------------
* Capacitors on SUM at this corner's cap_carea, and the selected Cf
* ------------------------------------------------------------------------------
.param carea = {cap_carea}
.param cedge = {{ noise.edge_f_um }}
{%- for term in noise.terms %}
.param c_{{ term.name }} = {{ '{' }}{{ term.units }}*(carea*{{ term.area_um2 }} + cedge*{{ term.perimeter_um }}){{ '}' }}
{%- endfor %}
.param c_sense = {{ bench.cs_pf }}p
.param c_par = {{ bench.cp_pf }}p
.param c_all = {c_sense + c_par{% for term in noise.terms %} + c_{{ term.name }}{% endfor %}}
.param c_selected = {{ '{' }}{% for name in noise.selected %}{% if not loop.first %} + {% endif %}c_{{ name }}{% endfor %}{{ '}' }}

* ------------------------------------------------------------------------------
* Bench-only elements
* ------------------------------------------------------------------------------
* Charge on SUM over Cf: the sum of C (v(SUM) - v(far plate)) over every
* capacitor on SUM, which the reset phase hands to the integrate phase.
Bcharge vq 0 v = ({c_all}*v(sum) - {c_sense}*v(exc){% for term in noise.terms %} - {{ '{' }}c_{{ term.name }}{{ '}' }}*v({{ term.node }}){% endfor %})/{c_selected}
* Integrate phase: Rdc is the noise run's DC path for SUM. In the AC run Rdc
* is lifted and Gdc holds SUM at DC through a lag of 1e9 s, so that the path
* is open at every frequency; a plain resistor above 1 GOhm lets the OTA rail
* on the leakage into SUM.
Rdc     sum    out    1e15 noisy=0
Edc     dcin   0      sum  out  1
Rlag    dcin   dclag  1 noisy=0
Clag    dclag  0      1e9
Gdc     sum    out    dclag  0  0
* Test current into AGND for the transfers of the analog ground
Iagnd   vss    agnd   dc 0 ac 1
Vnoise  nref   0      dc 0 ac 1
* Values that erdis.spectra reads back
Vcf     cf_value     0  {c_selected}
Vvs     vs_value     0  {{ bench.excitation_source }}
Vdt     dt_value     0  {{ noise.delay_s }}
Vctotal ctotal_value 0  {c_all - c_selected}

.control
set num_threads=1
set filetype=ascii

* ------------------------------------------------------------------------------
* Reset phase: CLK high
* ------------------------------------------------------------------------------
op
let reset_out_v = v(out)
let reset_sum_v = v(sum)
print reset_out_v reset_sum_v
write {{ noise.files.parameters }} v(cf_value) v(vs_value) v(dt_value) v(ctotal_value)
noise v(vq) vnoise dec {{ noise.points }} {{ noise.low_hz }} {{ noise.high_hz }} 1
write {{ noise.files.reset_noise }} noise1.all
noise v(sum) vnoise dec {{ noise.points }} {{ noise.low_hz }} {{ noise.high_hz }}
setplot noise3
write {{ noise.files.reset_sum }} onoise_spectrum
ac dec {{ noise.points }} {{ noise.low_hz }} {{ noise.high_hz }}
write {{ noise.files.reset_ac }} v(vq) v(out) v(agnd)

* ------------------------------------------------------------------------------
* Integrate phase: CLK low
* ------------------------------------------------------------------------------
alter vclk dc=0
alter rdc resistance={{ noise.rdc_ohm }}
noise v(out) vnoise dec {{ noise.points }} {{ noise.low_hz }} {{ noise.high_hz }} 1
write {{ noise.files.integrate_noise }} noise5.all
alter rdc resistance=1e15
alter gdc gain={{ noise.dc_siemens }}
ac dec {{ noise.points }} {{ noise.low_hz }} {{ noise.high_hz }}
write {{ noise.files.integrate_ac }} v(vq) v(out) v(agnd)
.endc
.end
