* {{ header }}
* The OTA comes from its own netlist.
{%- from "cell.j2" import subckt %}
{%- for name, part in sizing.parts.items() %}
{{ subckt(part.cell, part.ports, part) }}
{%- endfor %}

.subckt {{ sizing.top.cell }} {{ sizing.top.ports | join(' ') }}
Xota VDDA VSS IBIAS AGND SUM OUT {{ sizing.cell }}
{%- for name, part in sizing.parts.items() %}
X{{ name }} {{ part.ports | join(' ') }} {{ part.cell }}
{%- endfor %}
.ends {{ sizing.top.cell }}
