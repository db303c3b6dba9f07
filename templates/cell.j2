{#- One subcircuit from a part of the sizing: devices, capacitor units, resistors #}
{%- macro subckt(cell, ports, part) %}
.subckt {{ cell }} {{ ports | join(' ') }}
{%- for dev in part.devices %}
X{{ dev.name }} {{ dev.d }} {{ dev.g }} {{ dev.s }} {{ dev.b }} {{ dev.model }} w={{ um(dev.w) }} l={{ um(dev.l) }} ng={{ dev.ng }}
{%- endfor %}
{%- for cap in part.capacitors %}
{%- for unit in range(1, cap.units + 1) %}
X{{ cap.name }}_{{ unit }} {{ cap.plus }} {{ cap.minus }} {{ cap.model }} w={{ um(cap.w) }} l={{ um(cap.l) }}
{%- endfor %}
{%- endfor %}
{%- for res in part.resistors %}
X{{ res.name }} {{ res.p }} {{ res.n }} {{ res.b }} {{ res.model }} w={{ um(res.w) }} l={{ um(res.l) }}
{%- endfor %}
.ends {{ cell }}
{%- endmacro %}
