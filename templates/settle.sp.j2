* {{ header }}
* Integrator settling and droop, each step against a delta-C = 0 run
* The leak figures are currents into SUM over the droop window, pA, at
* delta-C = 0 and at the two locked steps, whose OUT is named low or high.
{%- from "integrator_bench.j2" import circuit, search %}
{{ circuit(sizing, bench, bench.clock_held) }}
.options reltol={{ bench.settle_reltol }}

.control
set num_threads=1
save v(out) v(exc) v(agnd){% for save in bench.leaks | map(attribute="saves") | sum(start=[]) | unique %} {{ save }}{% endfor %}
{{ search(dict(bench, step_ns=bench.settle_step_ns), bench.search_stop_us) }}
if found = 0
  echo "settle: the offset search found no sensor base within {{ bench.search_runs }} runs that puts OUT within {{ bench.search_tolerance_mv }} mV of AGND"
  quit 1
end

* ------------------------------------------------------------------------------
* Steps around the base, the integrate phase held for {{ bench.hold_us }} us
* ------------------------------------------------------------------------------
let centre = base
let locked = {{ bench.swing_v }}/abs(slope)
let full = {{ bench.delta_full_pf }}e-12
let early = vector(5)
let late = vector(5)
let edge = vector(5)
{%- for probe in bench.leaks %}
let leak_{{ probe.name }} = vector(3)
{%- endfor %}
{%- for delta in ["0", "locked", "-locked", "full", "-full"] %}
{%- set index = loop.index0 %}

* delta-C = {{ delta }}
let base = centre + {{ delta }}
alter csense $&base
tran {{ bench.settle_step_ns }}n {{ bench.stop_us }}u
meas tran m_edge when v(exc)={{ bench.excitation_v / 2 }} rise=1
let m_early = m_edge + {{ bench.settle_us }}e-6
let m_late = m_edge + {{ bench.hold_us }}e-6
meas tran m_out_early find v(out) at=$&m_early
meas tran m_out_late find v(out) at=$&m_late
let m_end = m_edge + {{ bench.droop_end_us }}e-6
meas tran m_out_end find v(out) at=$&m_end
{%- if index < 3 %}
{%- for probe in bench.leaks %}
let i_{{ probe.name }} = {{ probe.expression }}
meas tran m_{{ probe.name }} avg i_{{ probe.name }} from=$&m_early to=$&m_end
{%- endfor %}
{%- endif %}
set run = $curplot
setplot $control
let early[{{ index }}] = {$run}.m_out_early
let late[{{ index }}] = {$run}.m_out_late
let edge[{{ index }}] = {$run}.m_edge
{%- if index == 0 %}
let droop = {$run}.m_out_end - {$run}.m_out_early
{%- endif %}
{%- if index < 3 %}
{%- for probe in bench.leaks %}
let leak_{{ probe.name }}[{{ index }}] = 1e12*{$run}.m_{{ probe.name }}
{%- endfor %}
{%- endif %}
destroy $run
{%- endfor %}

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* D(t) is the step's output less the delta-C = 0 output at the same time
* after its own integrating edge.
let settled = late - late[0]
let error_all = 100*abs((early - early[0]) - settled)/abs(settled + 1e-30)
let error_pct = vecmax(error_all[1,2])
let error_full_pct = vecmax(error_all[3,4])
let step_high_v = settled[1]
let step_low_v = settled[2]
let full_high_v = settled[3]
let full_low_v = settled[4]
let droop_uv = 1e6*abs(droop)
let droop_signed_uv = 1e6*droop
let base_pf = centre*1e12
let sensitivity_v_per_pf = slope*1e-12
let search_runs = runs
let edge_spread_ns = 1e9*(vecmax(edge) - vecmin(edge))
let drift = settled - (early - early[0])
let drift_all_uv = 1e6*drift
let low = 1
let high = 2
if settled[1] gt settled[2]
  let low = 2
  let high = 1
end
let drift_low_uv = drift_all_uv[low]
let drift_high_uv = drift_all_uv[high]
{%- for group, probes in bench.leak_groups.items() %}
let leak_{{ group }}_pa = {% for probe in probes %}{% if not loop.first %} + {% endif %}leak_{{ probe.name }}[0]{% endfor %}
{%- endfor %}
{%- for probe in bench.leaks %}
let leak_{{ probe.name }}_pa = leak_{{ probe.name }}[0]
let leak_{{ probe.name }}_low_pa = leak_{{ probe.name }}[low]
let leak_{{ probe.name }}_high_pa = leak_{{ probe.name }}[high]
{%- endfor %}
print error_pct error_full_pct droop_uv droop_signed_uv step_high_v step_low_v full_high_v full_low_v
print base_pf sensitivity_v_per_pf search_runs edge_spread_ns drift_low_uv drift_high_uv
{%- for group in bench.leak_groups %}
print leak_{{ group }}_pa
{%- endfor %}
{%- for probe in bench.leaks %}
print leak_{{ probe.name }}_pa leak_{{ probe.name }}_low_pa leak_{{ probe.name }}_high_pa
{%- endfor %}
.endc
.end
