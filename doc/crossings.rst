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

The table of the design before the reset path was mended is generated at
commit 62dbbea, with the ff_hot_low corner added to the sign-off
configuration for that run only.

.. include:: crossings_before.rst

6. Reset-path leak
==================
