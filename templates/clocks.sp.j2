* {{ header }}
* Clock generator timing: non-overlap and dummy delay at the integrating edge
{%- from "integrator_bench.j2" import circuit %}
{{ circuit(sizing, bench, bench.clock_running) }}

.control
set num_threads=1
save v(vddd) v(vexc) v(exc) v(xdut.phi1) v(xdut.phi1d) v(xdut.phi2)
tran 2n {{ bench.clocks_stop_us }}u

* Integrating edge, and the return of the excitations after reset closes,
* each at half its own supply
let logic_half = 0.5*v(vddd)[0]
let excitation_half = 0.5*v(vexc)[0]
meas tran m_open when v(xdut.phi1)=$&logic_half fall=1
meas tran m_dummy when v(xdut.phi1d)=$&logic_half rise=1
meas tran m_edge when v(exc)=$&excitation_half rise=1
meas tran m_close when v(xdut.phi1)=$&logic_half rise=1
meas tran m_return when v(exc)=$&excitation_half fall=1
let nonoverlap_ns = 1e9*(m_edge - m_open)
let dummy_delay_ns = 1e9*(m_dummy - m_open)
let dummy_margin_ns = nonoverlap_ns - dummy_delay_ns
let return_ns = 1e9*(m_return - m_close)
print nonoverlap_ns dummy_delay_ns dummy_margin_ns return_ns
.endc
.end
