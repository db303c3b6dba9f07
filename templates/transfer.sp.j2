* {{ header }}
* Integrator transfer at CFSEL {{ bench.cfsel_code }} from one transient that steps delta-C once a clock cycle
* OUT - AGND is sampled {{ bench.sample_lead_ns }} ns before CLK rises. gain_error_pct takes Cf as
* the drawn plate area of the selected groups times this corner's cap_carea,
* without the perimeter, and gain_error_nominal_pct the nominal {{ bench.cf_pf }} pF.
{%- from "integrator_bench.j2" import circuit, search %}
{{ circuit(sizing, bench, bench.clock_running) }}

* ------------------------------------------------------------------------------
* Bench-only delta-C steps
* ------------------------------------------------------------------------------
* Each Cd is taken out of the sensor, and its far plate follows EXC times
* 1 + k. k changes only in mid reset, while EXC is low, so that a step moves
* no charge, and at k = 0 SUM holds the sensor's charge and capacitance. Vgate
* keeps k at 0 during the offset search.
Vgate   gate    0  0
{%- for step in bench.steps %}
{%- set n = loop.index %}
Cd{{ n }}     sum     plate{{ n }}  {{ step.start_pf }}p
Bplate{{ n }} plate{{ n }}  0       v = v(exc)*(1 + v(gate)*v(k{{ n }}))
Vk{{ n }}     k{{ n }}      0       pwl(
{%- for time, value in step.pwl %}
+ {{ time }}u {{ value }}
{%- endfor %}
+ )
{%- endfor %}

* cap_carea of the corner library, for the plate-only Cf
Vcarea  carea   0  {cap_carea}
.options reltol={{ bench.transfer_reltol }}

.control
set num_threads=1
save v(out) v(exc) v(agnd) v(carea) v(vexc)
let held = {% for step in bench.steps %}{% if not loop.first %} + {% endif %}{{ step.start_pf }}e-12{% endfor %}
{{ search(bench, bench.search_stop_us, "held") }}
if found = 0
  echo "{{ bench.name }}: the offset search found no sensor base within {{ bench.search_runs }} runs that puts OUT within {{ bench.search_tolerance_mv }} mV of AGND"
  quit 1
end

* ------------------------------------------------------------------------------
* One delta-C a cycle, {{ bench.cycles | length }} cycles
* ------------------------------------------------------------------------------
let centre = base
let locked = {{ bench.swing_v }}/abs(slope)
{%- if bench.full_span %}
let full = {{ bench.delta_full_pf }}e-12
let sensor = base - locked - full
{%- else %}
let sensor = base - locked
{%- endif %}
alter cd1 $&locked
alter csense $&sensor
alter vgate dc = 1
tran {{ bench.transfer_step_ns }}n {{ bench.transfer_stop_us }}u
let vo = v(out) - v(agnd)
{%- for sample in bench.samples %}
meas tran m_out{{ loop.index0 }} find vo at={{ sample }}u
{%- endfor %}
meas tran m_carea find v(carea) at={{ bench.samples[0] }}u
meas tran m_vexc find v(vexc) at={{ bench.samples[0] }}u
set run = $curplot
setplot $control
let out = vector({{ bench.cycles | length }})
{%- for sample in bench.samples %}
let out[{{ loop.index0 }}] = {$run}.m_out{{ loop.index0 }}
{%- endfor %}
let carea = {$run}.m_carea
let excitation = {$run}.m_vexc
destroy $run

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
{%- set last = bench.points - 1 %}
* out[0] to out[{{ last }}] step k1 from -1 to +1 (delta-C -locked to +locked),
* and out[{{ last + 1 }}] and out[{{ last + 2 }}] repeat k1 = -1 after the +1 cycle.
{%- if bench.full_span %}
* out[{{ last + 3 }}] to out[{{ last + 3 + last }}] step k2 from -1 to +1 (the profile's full delta-C).
{%- endif %}
let fraction = vector({{ bench.points }})/{{ last }}
let line = out[0] + (out[{{ last }}] - out[0])*fraction
let inl_pct = 100*vecmax(abs(out[0,{{ last }}] - line))/{{ 2 * bench.swing_v }}
let sensitivity_v_per_pf = 1e-12*(out[{{ last }}] - out[0])/(2*locked)
let cf_plate = {{ bench.plate_um2 }}*carea
let gain_error_pct = 100*(1e12*abs(sensitivity_v_per_pf)*cf_plate/excitation - 1)
let gain_error_nominal_pct = 100*(abs(sensitivity_v_per_pf)*{{ bench.cf_pf }}/excitation - 1)
let carry_over_pct = 100*abs(out[{{ last + 2 }}] - out[{{ last + 1 }}])/abs(out[{{ last }}] - out[{{ last + 2 }}])
{%- if bench.full_span %}
{%- set first = last + 3 %}
let line_full = out[{{ first }}] + (out[{{ first + last }}] - out[{{ first }}])*fraction
let inl_full_pct = 100*vecmax(abs(out[{{ first }},{{ first + last }}] - line_full))/abs(out[{{ first + last }}] - out[{{ first }}])
{%- endif %}
let offset_ff = 1e15*({{ bench.cs_pf }}e-12 - centre)
let base_pf = 1e12*centre
let locked_pf = 1e12*locked
let cf_plate_pf = 1e12*cf_plate
let search_runs = runs
print inl_pct{% if bench.full_span %} inl_full_pct{% endif %} sensitivity_v_per_pf gain_error_pct gain_error_nominal_pct carry_over_pct
print offset_ff base_pf locked_pf cf_plate_pf search_runs
.endc
.end
