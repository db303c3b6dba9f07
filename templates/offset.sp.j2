* {{ header }}
* Integrator input offset, the sensor base that puts OUT at AGND against the nominal base
{%- from "integrator_bench.j2" import circuit, search %}
{{ circuit(sizing, bench, bench.clock_running) }}

.control
set num_threads=1
save v(out) v(exc) v(agnd)
{{ search(bench, bench.search_stop_us) }}
if found = 0
  echo "offset: the offset search found no sensor base within {{ bench.search_runs }} runs that puts OUT within {{ bench.search_tolerance_mv }} mV of AGND"
  quit 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let input_ff = 1e15*({{ bench.cs_pf }}e-12 - base)
let base_pf = 1e12*base
let search_runs = runs
print input_ff base_pf search_runs
.endc
.end
