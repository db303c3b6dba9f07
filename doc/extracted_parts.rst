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

The run was made on Wed Dec 23 21:16 UTC 2026, on one core, from the
project's root with ``PDK_ROOT=/opt/pdk`` and ``PDK=ihp-sg13g2``, on the
switches cell with 1 um reset switches and 0.5 um dummies, drawn and
extracted again by ``make checks``:

.. code-block:: sh

   taskset -c 6,7 .venv/bin/python scripts/extracted_parts.py

All three runs use the tt model libraries, 27 °C and one ngspice thread. The
deck holds no random source, so no seed is set. The decks, netlists and logs
are kept in ``build/extracted_parts/schematic``,
``build/extracted_parts/extracted`` and ``build/extracted_parts/pre_layout``.

1.2 Figures
-----------

The gated figures and the sums of the leak figures are listed below in the
units that the bench prints. The script also prints the leak of each device
at the three output levels, which the log of the run holds. The first ratio
is the extracted figure over the schematic one. The second ratio is the
extracted figure over the pre_layout=0 one.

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
     - 0.028438
     - 0.026697
     - 0.9388
     - 0.0269522
     - 0.9905
   * - error_full_pct
     - %
     - yes
     - 0.028062
     - 0.0279192
     - 0.9949
     - 0.0282636
     - 0.9878
   * - droop_uv
     - uV
     - yes
     - 61.9
     - 61.5
     - 0.9935
     - 61.4
     - 1.0016
   * - sensitivity_v_per_pf
     - V/pF
     - no
     - −0.595593
     - −0.594336
     - 0.9979
     - −0.595593
     - 0.9979
   * - drift_low_uv
     - uV
     - no
     - −99.5
     - −93.4
     - 0.9387
     - −94.3
     - 0.9905
   * - drift_high_uv
     - uV
     - no
     - 77.3
     - 74.5
     - 0.9638
     - 72.6
     - 1.0262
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
     - −0.364503
     - −0.253812
     - 0.6963
     - −0.253811
     - 1.0000
   * - leak_dummy_pa
     - pA
     - no
     - −0.159983
     - −0.0899311
     - 0.5621
     - −0.0890769
     - 1.0096

1.3 Result
----------

The script exited with code 0. The three gated figures lie within 10 % of the
schematic run, the least at 0.9388 (error_pct). The leak figures of the
switches and dummies read 0.56 to 0.88 of the schematic run in the extracted
run, and the pre_layout=0 run, which holds no layout, reads the same within
1 %, so the difference is the model setting and not the drawing. An earlier
run on the cell with 3.72 um reset switches gave 1.0967 for error_pct and
1.1035 for error_full_pct, a listed miss at the time, with the same pattern
between the model setting and the drawing.

1.4 Run times
-------------

The run times on one core are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Run
     - Time (s)
   * - Schematic
     - 95.2
   * - Extracted
     - 419.5
   * - pre_layout=0
     - 117.0

The three runs took about 10 minutes beside other runs on the same machine,
so the comparison is run outside CI.
``tests/test_extracted_parts.py`` checks the gated set, the limits, the
pre_layout edit and the inputs without ngspice.

1.5 Run on the redrawn cell and the new filter
----------------------------------------------

The run was repeated on Thu Dec 24 00:55 UTC 2026 with the same command, on
the switches cell redrawn with its SUM pin on the right edge, and with the
integrator netlist whose analog-ground filter follows the capacitor array's
height (12 plates of 35.92 um, 23.3 pF). Two gated figures fell outside 10 %,
so the script exited with code 1. The gated figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 8 14 14 10 14 10

   * - Figure
     - Unit
     - Schematic
     - Extracted
     - Ratio
     - pre_layout=0
     - Ratio
   * - error_pct
     - %
     - 0.030842
     - 0.0277577
     - 0.9000
     - 0.0278701
     - 0.9960
   * - error_full_pct
     - %
     - 0.0308885
     - 0.0277205
     - 0.8974
     - 0.0279791
     - 0.9908
   * - droop_uv
     - uV
     - 60.9
     - 61.9
     - 1.0164
     - 61.6
     - 1.0049

The extracted run agrees with the pre_layout=0 run within 1 %, as before, so
the drawing does not move the figures. With the smaller filter the
schematic run rose from 0.0284 % to 0.0308 %, and the extracted run from
0.0267 % to 0.0278 %, so the model's pre-layout setting now weighs 10.0 %.
The miss lies on the side where the extracted cell reads the better figure,
and it is named in the closing note of the change. The run times were
94.7 s, 344.2 s and 86.7 s.
