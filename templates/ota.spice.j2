* {{ header }}
{%- set cell = sizing.cell %}
.subckt {{ cell }} {{ sizing.ports | join(' ') }}
{%- for dev in sizing.devices %}
X{{ dev.name }} {{ dev.d }} {{ dev.g }} {{ dev.s }} {{ dev.b }} {{ dev.model }} w={{ um(dev.w) }} l={{ um(dev.l) }} ng={{ dev.ng }}
{%- endfor %}
{%- for cap in sizing.capacitors %}
{%- for unit in range(1, cap.units + 1) %}
X{{ cap.name }}_{{ unit }} {{ cap.plus }} {{ cap.minus }} {{ cap.model }} w={{ um(cap.w) }} l={{ um(cap.l) }}
{%- endfor %}
{%- endfor %}
{%- for res in sizing.resistors %}
X{{ res.name }} {{ res.p }} {{ res.n }} {{ res.b }} {{ res.model }} w={{ um(res.w) }} l={{ um(res.l) }}
{%- endfor %}
.ends {{ cell }}
