.. ============================================================================
.. crossings.rst   Crossing study of the charge integrator
.. ============================================================================

=====================
Erdis crossing study
=====================

1. Corners
==========

The charge integrator is signed off at the three corners of its
specification. The crossing study runs the integrator's benches on the
schematic at four more corners, each of which pairs a MOS process with a
temperature, supply or passive corner that no sign-off corner holds. The
seven corners are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 10 10 28

   * - Corner
     - Process
     - Temp (°C)
     - VDD (V)
     - res
     - cap
     - Kind
   * - tt
     - tt
     - 27
     - 1.2
     - typ
     - typ
     - Sign-off
   * - ss_hot
     - ss
     - 85
     - 1.2
     - wcs
     - wcs
     - Sign-off
   * - ff_cold
     - ff
     - -20
     - 1.2
     - bcs
     - bcs
     - Sign-off
   * - ss_cold
     - ss
     - -20
     - 1.2
     - typ
     - typ
     - Crossing
   * - ff_hot_low
     - ff
     - 85
     - 1.14
     - typ
     - typ
     - Crossing, also held in CI
   * - ss_bcs
     - ss
     - 27
     - 1.2
     - bcs
     - bcs
     - Crossing
   * - ff_wcs
     - ff
     - 27
     - 1.2
     - wcs
     - wcs
     - Crossing

The sign-off corners come from the locked specification. ff_hot_low is a
corner of the sign-off configuration as well, because no sign-off corner is
both fast and hot, so CI holds the rows there too. The other three crossings
are defined in the study's own configuration, ``signoff/crossings.toml``,
which includes the sign-off configuration.

2. Benches and rows
===================

The study runs nine benches at every corner: the OTA's loop, loop_cf8 and
swing, and the integrator's supply, clocks, settle, transfer, transfer_cf8 and
noise. Every row of the configuration whose figure comes
from one of them is tabulated, stretch rows included. Rows that the sign-off
run holds at tt only, such as those at Cf = 8 pF, are run at all seven corners
here. Each run uses one ngspice thread.

3. Running the study
====================

The study is run outside CI and is not part of ``make test``. From the
project's root it is started with:

.. code-block:: sh

   make crossings

The target calls ``erdis crossings``, which takes the options below.

.. list-table::
   :header-rows: 1
   :widths: 24 30 46

   * - Option
     - Default
     - Meaning
   * - ``--jobs N``
     - the cores
     - Parallel ngspice runs
   * - ``--label NAME``
     - the short commit
     - Names the run folder ``build/crossings/NAME``
   * - ``--table PATH``
     - ``doc/crossings_NAME.rst``
     - Generated table

Before any run, the corners are read from ``signoff/crossings.toml``
through its chain of includes. A corner is refused by name when the kit
lacks one of its library sections, ``mos_<process>`` in cornerMOSlv.lib,
``res_<res>`` in cornerRES.lib or ``cap_<cap>`` in cornerCAP.lib. The
seven corners must all be present. The benches are then run by ``signoff
sim`` with ``--schematic`` and ``--corner`` naming the seven corners, and
the figures are read from the run's ``spec/values.csv``.

``signoff sim`` exits with 1 when a binding row misses its limit at any
corner, which is the expected outcome at a crossing that fails. That status
is accepted only when ``values.csv`` shows such a miss, and 0 only when it
shows none. The study fails, and writes no table, on any other exit status,
a row that ``signoff sim`` reports as not measured, a missing
``values.csv``, a line that does not parse, a unit that the study does not
know or that differs from the row's, a value from a netlist other than the
schematic, and a row with no value at one of the seven corners.

4. Reading the table
====================

Each row of the table gives the row's limit, the worst of the three
sign-off corners with its value, and the value at each crossing. The margin
of a value is its distance to the nearer limit over that limit's magnitude,
negative outside the limit, and the worst corner is the one of least margin.
A crossing value is set in bold and marked missed when it lies outside its
limit, and near when its margin is 10 % or less. A figure printed more than
once at a corner counts at its worst. Stretch rows gate nothing and are
marked as such.

5. Results
==========

5.1 Before the reset-path mend
------------------------------

The table below was generated in a worktree of commit 62dbbea, the design
with one 3.72 um reset switch a group. For that run only, the ff_hot_low
corner was added to the sign-off configuration, and the transfer decks were
given the two bench fixes of commit 4e33c6d (VEXC saved for the gain error,
the Cf select held at the supply), without which their rows are not
measured. The header's commit names the worktree's base.

.. include:: crossings_before.rst

5.2 After the reset-path mend
-----------------------------

The table below was generated at the commit that its header names, with
the 1 um reset switch of section 6.

.. include:: crossings_after.rst

Two binding rows lie within 10 % of a limit or miss it at a crossing after
the mend. The noise row reads 0.961 fF at ff_hot_low, 3.9 % under its limit.
Of that, 5 % in noise power against 1.2 V is the excitation of 1.14 V, which
refers the same output noise to a smaller charge, and the rest is kT at
85 C. The margin is widened by a larger Miller capacitor, which lowers both
OTA terms as 1/Cc, or by a larger analog-ground filter capacitor. The OTA
gain row reads 65.5 dB at ff_hot_low against 69.25 dB. At ff and 85 C the
first stage's output sits at the lowest Vgs of the output device, so the
load cascode runs short of headroom, and a larger Vgs puts the output device
in triode at the low end of the swing. On the schematic, a pair at L = 1 um
read 66.0 dB, output devices at L = 3 um 65.0 dB and an output device at
L = 3 um with its width kept 67.1 dB. The sensitivity row, which the gain
row's budget serves, reads −1.98 % there. The settling rows at ss_bcs read
0.042 %, 16 % under the limit, with any of the reset switches of section 6,
so that figure is set by the loop at slow MOS and low capacitance and not by
leakage. The two stretch misses of sensitivity_absolute are the MIM's ±10 %.

6. Reset-path leak
==================

6.1 The leak
------------

During the integrate phase each reset switch is off, with SUM held at AGND
on one side and OUT, through its reset resistor, on the other. At OUT below
AGND the switch's source is the OUT side, at a gate-source voltage of
−0.35 V, and its channel carries a current out of SUM that grows with the
step. At OUT above AGND the SUM side is the source, at −0.57 V, and the
channel carries almost nothing. The settle bench prints the current into SUM
of every device on SUM at OUT = AGND and at both locked steps. The figures
at ff_hot_low before the mend, from the run of section 5.1, are listed
below in pA, positive into SUM.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Device
     - OUT = AGND
     - OUT low
     - OUT high
   * - OTA input gate (xmp1)
     - +54.04
     - +53.97
     - +54.11
   * - Each reset switch, 3.72/0.13 um (xmsw0 to xmsw3)
     - −2.19
     - −13.54
     - −2.19
   * - Dummy of the selected group, on (xmdm0)
     - +3.52
     - +3.52
     - +3.53
   * - Each deselected dummy, off (xmdm1 to xmdm3)
     - −2.21
     - −2.21
     - −2.21

The leak that depends on OUT is the reset switches' channel current at OUT
low, 11.35 pA a switch and 45.4 pA for the four. It moves D by 722 uV over
the 35 us window of the settling row (``drift_low_uv``), 0.207 % of the
step. Every other device on SUM draws the same current at every OUT. The
schematic holds no select gate and no junction on SUM beyond these devices.

6.2 Variants
------------

``scripts/reset_variants.py`` edits the reset paths of the integrator
netlist into each variant, in a copy of the project under
``build/reset_variants``, and runs the settle bench there with ``signoff
sim`` on the schematic. The variants and their settling figures are listed
below, in % for the locked step, with droop in uV. The rows of the chosen
switch, of the 0.5 um switch and of the 3.72 um pair were run by the script
with the project's benches. The other rows were run before it, on scratch
copies of the netlist whose benches held VEXC at 1.2 V, which moved the
pair's settling at ff_hot_low by about 4 % (finding R32). The figures after
20 clock cycles come from a deck that runs 20 cycles at the same step before
the held integrate phase, made outside the repository for the review of
section 6.4. An empty cell was not run.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 14 10

   * - Variant
     - ff_cold
     - ff_hot_low
     - ss_bcs
     - ff_hot_low, after 20 cycles
     - Droop, worst
   * - One switch, 3.72/0.13 um (before)
     - 0.0321
     - 0.207
     - 0.039
     -
     - 127
   * - One switch, 3.72/0.5 um
     -
     - 0.818
     -
     -
     - 220
   * - One switch, 3.72/1 um
     -
     - 0.739
     -
     -
     - 346
   * - Pair, middle node held at AGND
     -
     - 0.452
     -
     -
     - 58
   * - Pair, middle node held at the divider's mid node, 1 um
     -
     - 0.0238
     -
     -
     - 123
   * - Series pair, 3.72 um each, middle node floating
     - 0.0232
     - 0.0117
     - 0.034
     - 0.0426
     - 86
   * - Series pair, 7.26 um each
     - 0.0143
     - 0.0530
     -
     -
     - 62
   * - One switch, 0.5/0.13 um, dummy 0.25 um
     - 0.0309
     - 0.0165
     - 0.042
     - 0.0143
     - 135
   * - One switch, 1/0.13 um, dummy 0.5 um (chosen)
     - 0.0311
     - 0.0286
     - 0.042
     - 0.0344
     - 134

A longer channel makes the leak worse. At 0.5 um each switch drew 44 pA from
SUM at OUT low against 13.6 pA at 0.13 um in the scratch runs, and the dummy,
which is on through the integrate phase, draws gate current into SUM in
proportion to its area (25 pA a terminal at 0.5 um). A middle node held at AGND moves the outer device's leak into the
analog-ground filter, which integrates it, and AGND reaches OUT with a gain
of 1/β, about 26. The divider's mid node is stiff enough, but it puts a
switching load on the analog ground, which the design excludes. The series
pair with a floating middle node reads best when the bench starts from its
DC point, but its middle node keeps a memory of past outputs and takes the
charge of both channels at turn-off (section 6.4), so that after 20 cycles
it reads 0.0426 %.

6.3 Mend
--------

Each reset path keeps one NMOS switch, sized at 1/0.13 um with its
0.5/0.13 um dummy. The leak that depends on OUT scales with the width, and
1 um is the least width whose half-width dummy the cell writer draws. The
sizer now holds the switch's on-resistance under 10 % of the least Rr, where
it held it under 1 % before, because Rr·Cf has a window of 185 to 562 kOhm
around 323 kOhm. The costs against the 3.72 um switch are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - 3.72 um
     - 1 um
   * - On-resistance, sizer (1/gm at the worst corner)
     - 1442 Ohm
     - 5365 Ohm
   * - Channel charge left on SUM without the dummy, sizer at tt
     - 0.242 mV
     - 0.065 mV
   * - SUM to OUT and r0 to r3 in the switches cell, ``make checks``
     - 6.08 fF
     - 4.26 fF
   * - Switches cell, drawn box
     - 4738 um²
     - 4555 um²
   * - Settling, worst sign-off corner
     - 0.0321 % (ff_cold)
     - 0.0311 % (ff_cold)
   * - Droop, worst sign-off corner
     - 127 uV (ff_cold)
     - 134 uV (ff_cold)

After the mend each switch draws 0.60 pA from SUM at OUT = AGND and 2.91 pA
at OUT low at ff_hot_low, so the leak that depends on OUT is 2.31 pA a
switch and 9.2 pA for the four (the run of section 5.2). The sizer's off
table gives 3.21 pA a switch (``reset_leak_pa`` in the sizing), 36 % above a
DC run of the 1 um device, 2.36 pA, because the table is swept at 4 um and
scaled by the width. For the 3.72 um device the same table gives 11.93 pA
against 11.63 pA in DC. The 1 um case stays in ``tests/test_leak.py`` as a
listed miss.

6.4 Review
----------

The series pair was read once more with only the requirements and the plan
(findings R30 to R36 of the design review). Its floating middle node keeps a
memory of past outputs with a time constant of about 120 us at ff_hot_low,
which the settle bench, started from its DC point, does not see, and it
takes the channel charge of both devices at turn-off and refills from SUM
through the integrate phase. The single 1 um switch has no floating node.
The settle bench still starts from its DC point, so a memory in another
design would again be missed by it.
