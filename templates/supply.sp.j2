* {{ header }}
* Integrator OTA current, VDDA plus IBIAS, mean over one clock period
{%- from "integrator_bench.j2" import circuit, search %}
{{ circuit(sizing, bench, bench.clock_running) }}

.control
set num_threads=1
save v(out) v(exc) v(agnd) i(vdda) i(vbias)
{{ search(bench, bench.search_stop_us) }}
if found = 0
  echo "supply: the offset search found no sensor base within {{ bench.search_runs }} runs that puts OUT within {{ bench.search_tolerance_mv }} mV of AGND"
  quit 1
end

* ------------------------------------------------------------------------------
* Steady operation at the base, the last of {{ bench.periods }} periods
* ------------------------------------------------------------------------------
alter csense $&base
tran {{ bench.step_ns }}n {{ bench.supply_stop_us }}u
let supply = -i(vdda) - i(vbias)
meas tran m_supply avg supply from={{ bench.supply_from_us }}u to={{ bench.supply_stop_us }}u
meas tran m_vdda avg i(vdda) from={{ bench.supply_from_us }}u to={{ bench.supply_stop_us }}u
meas tran m_ibias avg i(vbias) from={{ bench.supply_from_us }}u to={{ bench.supply_stop_us }}u
let ota_current_ua = 1e6*m_supply
let vdda_ua = -1e6*m_vdda
let ibias_ua = -1e6*m_ibias
print ota_current_ua vdda_ua ibias_ua
.endc
.end
