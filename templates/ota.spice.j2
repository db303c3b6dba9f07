* {{ header }}
{%- from "cell.j2" import subckt %}
{{- subckt(sizing.cell, sizing.ports, sizing) }}
