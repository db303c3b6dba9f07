{#- Circuit and offset search shared by the integrator benches #}

{%- macro circuit(sizing, bench, clock) %}
* ------------------------------------------------------------------------------
* Supplies, bias and Cf select
* ------------------------------------------------------------------------------
Vdda   vdda   0  {vdd}
Vddd   vddd   0  {vdd}
Vexc   vexc   0  {{ bench.excitation_source }}
Vss    vss    0  0
Vbias  vbias  0  {vdd}
Ibias  vbias  ibias  {{ bench.ibias_ua }}u
Vsel1  cfsel1 0  {{ bench.cfsel1 }}
Vsel0  cfsel0 0  {{ bench.cfsel0 }}
Vclk   clk    0  {{ clock }}

* ------------------------------------------------------------------------------
* Integrator, sensor, parasitic and next-stage load
* ------------------------------------------------------------------------------
Xdut   vdda vddd vss vexc ibias clk cfsel1 cfsel0 exc sum out agnd {{ sizing.top.cell }}
Csense exc  sum  {{ bench.cs_pf }}p
Cpar   sum  vss  {{ bench.cp_pf }}p
Cload  out  vss  {{ bench.cload_pf }}p
{%- endmacro %}

{#- One transient at the sensor capacitance "base", leaving OUT - AGND at
    settle_us after the integrating edge as "error" in the control plot.
    "held" names a control vector of bench capacitance that stands in for
    part of the sensor, and is taken from Csense. #}
{%- macro trial(bench, tstop_us, held="") %}
{%- if held %}
let sensor = base - {{ held }}
alter csense $&sensor
{%- else %}
alter csense $&base
{%- endif %}
tran {{ bench.step_ns }}n {{ tstop_us }}u
meas tran s_edge when v(exc)={{ bench.excitation_v / 2 }} rise=1
let s_at = s_edge + {{ bench.settle_us }}e-6
meas tran s_out find v(out) at=$&s_at
meas tran s_agnd find v(agnd) at=$&s_at
set run = $curplot
setplot $control
let error = {$run}.s_out - {$run}.s_agnd
destroy $run
let runs = runs + 1
{%- endmacro %}

{#- Sensor base that puts OUT at AGND settle_us after the integrating edge.
    Leaves base (F), slope (V/F, OUT against the sensor), found (0 or 1)
    and runs in the control plot. #}
{%- macro search(bench, tstop_us, held="") %}
* ------------------------------------------------------------------------------
* Offset search: the sensor base that puts OUT at AGND
* ------------------------------------------------------------------------------
* The first step uses the nominal slope Vs/Cf. The chord slope then comes
* from two points near AGND, because at a cap corner the nominal base can
* drive OUT into the rail, where the slope is wrong.
setplot new
set control = $curplot
let runs = 0
let base = {{ bench.cs_pf }}e-12
{{- trial(bench, tstop_us, held) }}
let base = base + error*{{ bench.cf_pf }}e-12/{{ bench.excitation_v }}
{{- trial(bench, tstop_us, held) }}
let near = error
let base = base + {{ bench.search_step_pf }}e-12
{{- trial(bench, tstop_us, held) }}
let slope = (error - near)/{{ bench.search_step_pf }}e-12
let base = base - {{ bench.search_step_pf }}e-12
let error = near
while abs(error) ge {{ bench.search_tolerance_mv }}e-3
  if runs ge {{ bench.search_runs }}
    break
  end
  let base = base - error/slope
{{- trial(bench, tstop_us, held) | indent(2) }}
end
let found = abs(error) lt {{ bench.search_tolerance_mv }}e-3
{%- endmacro %}
