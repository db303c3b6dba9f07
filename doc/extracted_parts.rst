.. ============================================================================
.. extracted_parts.rst   Settle bench run with the extracted switches cell
.. ============================================================================

1. Extracted switches cell in the settle bench
==============================================

The settle bench (``benches/worst_load/settle.sp``) is run at tt with the
extracted ``switches`` cell in place of its schematic subcircuit. With the
extracted cell, droop and settling must lie within 10 % of the schematic
figures at tt. This shows that the drawn switch diffusions on SUM do not
change the leakage.

``scripts/extracted_parts.py`` makes three runs of the bench, one after
another and each on one ngspice thread. The runs are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Run
     - Integrator netlist
   * - Schematic
     - ``designs/worst_load/integrator.spice`` as committed.
   * - Extracted
     - The ``switches`` subcircuit is replaced by the cell extracted from its
       layout (``build/extracted/switches.spice``), with the subcircuit name
       and ports kept. The eight probed devices (Xmsw0 to Xmsw3 and Xmdm0 to
       Xmdm3) carry their schematic names, with the drain on SUM.
   * - pre_layout=0
     - The schematic netlist with ``pre_layout=0`` set on each of the 56 MOS
       instances of the ``switches`` subcircuit. Nothing else is changed.

Magic writes ``pre_layout=0`` on every extracted MOS. At this setting the
model shortens the gate overlap (``lov``), which lowers the gate tunnelling
current. The third run carries the setting without the drawing, so a
difference between the extracted and schematic runs can be put down to the
model setting or to the layout.

Only droop_uv, error_pct and error_full_pct are gated, each within 10 % of
the schematic run. Every other printed figure is listed with its ratio and is
not gated, and the third run gates nothing. The script exits with code 1 if a
gated figure is outside 10 %, if a printed or gated figure is missing from
the schematic or extracted run, if a run fails, or if the extracted netlist is
missing, garbled or older than the layout (``build/gds/worst_load/switches.gds``).

1.1 Run
-------

The run was made on Wed Dec 23 09:15 UTC 2026, on one core, from the
project's root with ``PDK_ROOT=/opt/pdk`` and ``PDK=ihp-sg13g2``, after the
switches cell was drawn with SUM on the track nearest the NMOS row and
extracted again by ``make checks``:

.. code-block:: sh

   taskset -c 6,7 .venv/bin/python scripts/extracted_parts.py

All three runs use the tt model libraries, 27 °C and one ngspice thread. The
deck holds no random source, so no seed is set. The decks, netlists and logs
are kept in ``build/extracted_parts/schematic``,
``build/extracted_parts/extracted`` and ``build/extracted_parts/pre_layout``.

1.2 Figures
-----------

The figures of the three runs are listed below in the units that the bench
prints. The first ratio is the extracted figure over the schematic one. The
second ratio is the extracted figure over the pre_layout=0 one.

.. list-table::
   :header-rows: 1
   :widths: 24 8 8 14 14 10 14 10

   * - Figure
     - Unit
     - Gated
     - Schematic
     - Extracted
     - Ratio
     - pre_layout=0
     - Ratio
   * - error_pct
     - %
     - yes
     - 0.0265808
     - 0.0291511
     - 1.0967
     - 0.0292667
     - 0.9961
   * - error_full_pct
     - %
     - yes
     - 0.0267371
     - 0.0295044
     - 1.1035
     - 0.0297326
     - 0.9923
   * - droop_uv
     - uV
     - yes
     - 59.4
     - 59.4
     - 1.0000
     - 59.8
     - 0.9933
   * - droop_signed_uv
     - uV
     - no
     - −59.4
     - −59.4
     - 1.0000
     - −59.8
     - 0.9933
   * - step_high_v
     - V
     - no
     - −0.349876
     - −0.349901
     - 1.0001
     - −0.349886
     - 1.0000
   * - step_low_v
     - V
     - no
     - 0.35032
     - 0.350292
     - 0.9999
     - 0.350303
     - 1.0000
   * - full_high_v
     - V
     - no
     - −0.347083
     - −0.34605
     - 0.9970
     - −0.347094
     - 0.9970
   * - full_low_v
     - V
     - no
     - 0.347551
     - 0.346474
     - 0.9969
     - 0.347534
     - 0.9970
   * - base_pf
     - pF
     - no
     - 10.0053
     - 10.0051
     - 1.0000
     - 10.0053
     - 1.0000
   * - sensitivity_v_per_pf
     - V/pF
     - no
     - −0.595592
     - −0.5938
     - 0.9970
     - −0.595593
     - 0.9970
   * - search_runs
     -
     - no
     - 3
     - 3
     - 1.0000
     - 3
     - 1.0000
   * - edge_spread_ns
     - ns
     - no
     - 0.939
     - 0.943
     - 1.0043
     - 0.939
     - 1.0043
   * - leak_input_pa
     - pA
     - no
     - 26.7187
     - 26.7187
     - 1.0000
     - 26.7187
     - 1.0000
   * - leak_switch_pa
     - pA
     - no
     - −1.33618
     - −0.93031
     - 0.6962
     - −0.93031
     - 1.0000
   * - leak_dummy_pa
     - pA
     - no
     - −0.274464
     - −0.0210092
     - 0.0765
     - −0.0181114
     - 1.1600

1.3 Result
----------

The script exited with code 1, because one gated figure lies outside 10 % of
the schematic run. droop_uv (1.0000) and error_pct (1.0967) are within 10 %.
The miss is listed below, and it stays a listed miss.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 12 12

   * - Figure
     - Schematic (%)
     - Extracted (%)
     - Ratio
     - Limit
   * - error_full_pct
     - 0.0267371
     - 0.0295044
     - 1.1035
     - 0.90 to 1.10

The miss is put down to the model setting. The pre_layout=0 run, which holds
no layout, gives error_full_pct 0.0297326 %, or 1.1120 of the schematic run,
and the extracted run lies at 0.9923 of it. The drawing thus moves
error_full_pct by −0.8 %, and the setting alone by +11.2 %. The same holds
for error_pct, where the pre_layout=0 run is 1.1010 of the schematic run and
the extracted run 0.9961 of the pre_layout=0 run. Both figures stay far under
the 0.05 % rows.

The ungated leak figures follow the same pattern. leak_switch_pa is −0.93031 pA
in both the extracted and the pre_layout=0 runs, against −1.33618 pA in the
schematic run, so the drawn diffusions on SUM do not change the switches'
leakage. leak_dummy_pa differs by 0.0029 pA between the extracted and the
pre_layout=0 runs. The extracted run's full_high_v, full_low_v and
sensitivity_v_per_pf lie at 0.997 of both other runs, which is the 6.1 fF that
the drawn cell adds between SUM and OUT through the reset switches' far sides
(README, section 10.4).

An earlier drawing of the cell, with the SUM track beside the OUT track, gave
error_full_pct 1.1047, error_pct 1.0882 and sensitivity_v_per_pf 0.9940 of
the schematic run (run of 09:06 UTC).

1.4 Run times
-------------

The run times on one core are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Run
     - Time (s)
   * - Schematic
     - 51.2
   * - Extracted
     - 190.1
   * - pre_layout=0
     - 52.9

The three runs take about 5 minutes, so the comparison is run outside CI.
``tests/test_extracted_parts.py`` checks the gated set, the limits, the
pre_layout edit and the inputs without ngspice.
