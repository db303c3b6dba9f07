.. ============================================================================
.. design_review.rst   Review findings and the runs that cover them
.. ============================================================================

=======================
Erdis design review
=======================

1. Findings of the first review
===============================

The plan of the charge integrator was read before any circuit existed, with
the specification and the plan as the only inputs. Each finding below gives the
case that fails, its severity, the change made to the plan, and the test or
sign-off run that covers it. Where that test does not exist yet, the entry says
"not built yet", and the matching row stays in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With a low-resistance reset switch the OTA is a unity-gain follower
       during reset, and its wideband noise is frozen on the 50 pF at SUM.
       At Cc = 4 pF that is about 2.2 fF at the input, against the 1 fF row.
     - High
     - A reset resistor of about 450 kOhm for each 2 pF Cf group narrows the
       reset loop to the bandwidth of the integrate loop. Cc is at least
       4 pF (6.1 pF in the seed sizing), and every noise term is closed at
       ss_hot.
     - The sizer computes the integrate and reset terms through the OTA's
       linear model in each phase's network, with Rr, and ``erdis compare``
       checks both against ``.noise`` of the OTA netlist at three corners
       (tests/test_compare.py). The noise bench and the transient noise run
       come with the integrator.
   * - R2
     - In reset the feedback factor has a pole and a zero set by Rr. Any Rr
       from 2 to 50 kOhm leaves 21 to 32 degrees of phase margin, whatever the
       output stage does.
     - High
     - Rr lies between 250 kOhm (45 degrees) and 690 kOhm (0.1 % left after
       9.5 us), nominally 450 kOhm. The output stage is sized for the
       integrate load.
     - The loop bench, with the integrate and the reset network, at tt,
       ss_hot and ff_cold in every sign-off run (rows pm_reset and
       pm_integrate), and again at the 8 pF setting (own rows pm_reset_cf8
       and pm_integrate_cf8). A pytest case checks the probe against the
       analytic loop gain of a single-pole amplifier in both networks. The
       sizer derives the Rr window from the reset loop with
       β_r(s), and tests/test_reset_network.py checks the model's reset
       feedback factor against (1 + s·Rr·Cf)/(1 + s·Rr·(Cf + Ctot)).
   * - R3
     - One dropped unit out of 30 in the 2 pF Cf group moves the gain by
       +3.45 %, and the negative clean gain error keeps it inside the ±3 %
       band, so the fault cannot be caught.
     - Medium
     - 16 units of 125 fF per 2 pF group, so one dropped unit gives +6.7 %.
       The reference Cf of the sensitivity row is taken from the sizing,
       never from the extracted netlist (see case 2 of section 2 for its
       exact form).
     - The sizer now chooses 8 units of 250 fF for each group (R17), and
       predicts the faulted gain error from the drawn one, +12.4 % for
       worst_load at ss_hot. The transfer bench reads a clean gain error of
       −1.49 % to −1.55 % on the schematic at the three corners. The
       cf_unit_dropped faults come with the top assembly, not built yet.
   * - R4
     - With a cascode above the PMOS input pair, cutting its L to 0.13 um
       lowers the first-stage gain only 1.4 to 3 times, too little to move
       INL past 0.2 %.
     - Medium
     - Only the NMOS mirror load is cascoded, so the pair's own output
       resistance (gm/gds near 230 at L = 0.8 um) sets the first-stage gain.
       The pair's L is the longest that keeps its gate current under the
       droop row (R8, R12).
     - The input_pair_l_min fault runs the transfer bench on a copy with the
       pair at 0.13 um. The schematic INL rises from 0.034 % to 0.183 % to
       0.186 %, under the 0.2 % limit, where the sizer predicted 0.083 %, so
       the fault is a listed miss. The same copy reads a gain error of
       −4.48 % to −4.60 % with the 8-unit bank, which the fault
       input_pair_l_min_sensitivity catches against the ±3 % band.
   * - R5
     - A noise comparison that reads the sign-off report fails on the clean
       copy too, because the sign-off run empties its report folder, and
       halving kT in one term moves the total too little.
     - Medium
     - The comparison command runs the sizer and its own .noise decks in the
       copy it runs in, and compares term by term in noise power.
     - The kt_halved fault in the sign-off configuration runs
       ``make compare`` in the fault copy and expects "noise term beyond 1.5".
       tests/test_compare.py holds the clean ratios inside 0.67 to 1.33.
   * - R6
     - Two profiles write the same cell and GDS names, so LVS of one fails
       against the other's netlist.
     - Medium
     - Cells of every profile but worst_load carry the profile in their name,
       and GDS goes to ``build/gds/PROFILE/``. The OTA already follows this
       path.
     - The sizer names the cells of every other profile after it (ota_baro).
       The test that renders two profiles side by side comes with the baro
       instance.
   * - R7
     - The analog-ground filter, about 45 pF with rppd, was missing from the
       area split.
     - Medium
     - The filter is in the area table, the sizer chooses it last, and it
       also evaluates a MOS pseudo-resistor.
     - The sizer sizes the filter last, as the least-area rppd and cap_cmim
       that fill the rest of the noise target, and adds it to its area
       figure. The pseudo-resistor was dropped from the plan (R11). The area
       row comes with the integrator layout.

2. Cases of the second review
=============================

A second reading of the plan raised the cases below. Each held for the plan as
written. The table gives the state of each and where its rule now stands.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - State
     - Rule and cover
   * - 1
     - All four profiles use Cf = 2 pF, so the 4, 6 and 8 pF settings are
       never simulated, and a decoder or reset branch fault at those settings
       passes every row.
     - Built at schematic level.
     - The loop bench runs again at 8 pF with four reset resistors in
       parallel (bench loop_cf8, own rows pm_reset_cf8 and
       pm_integrate_cf8). The benches transfer_cf4, transfer_cf6 and
       transfer_cf8 run at CFSEL 01, 10 and 11 at tt (own rows
       sensitivity_cf4, sensitivity_cf6 and sensitivity_cf8, −1.16 %,
       −1.04 % and −0.99 % with the 8-unit bank), and the own rows carry_over
       and carry_over_cf8 hold the charge carried between cycles at 2 and
       8 pF (0.0029 % at ss_hot and 0.00007 % at tt). tests/test_transfer.py checks the slope
       at CFSEL 11 against a linear amplifier.
   * - 2
     - The plan's faults section put the perimeter term into the reference Cf,
       where the locked row takes only the MIM capacitance per area. A gain
       error of about −3.4 % would then read as −2.2 % and pass.
     - Built at schematic level.
     - The locked row governs. The transfer bench takes the plate area of
       the selected groups from the sizing and cap_carea from the corner
       library, so the reference Cf is 1.977, 2.174 and 1.779 pF at tt,
       ss_hot and ff_cold. tests/test_transfer.py holds the slope of a
       linear amplifier of gain 1000 to Vs/Cf·1/(1 + 1/(A·β)) within
       0.05 %, with Cf including its perimeter, and the gain error to the
       same against the plate-only Cf.
   * - 3
     - At the bcs corner Cf is 1.8 pF, so worst_load's full scale drives OUT
       to ±0.389 V, past the 0.25 V to 0.95 V that the output stage is sized
       for, while the benches stop at ±0.35 V.
     - Built at schematic level.
     - The swing bench measures the OTA's open-loop gain at OUT = AGND
       ±0.35 V (own row ota_gain, at least 69.25 dB) and at ±0.389 V. The
       settle bench steps the profile's full delta-C at each corner beside
       the locked ±0.35 V steps (own row settling_full, 0.0306 % at ff_cold
       on the schematic). The transfer bench spans the full delta-C too (own
       row inl_full, 0.0376 % at ff_cold, where OUT reaches ±0.386 V).
   * - 4
     - A 100 kHz profile is accepted, but its integrate phase ends 4.5 us
       after the edge, where a 5 us design leaves 0.11 % of error.
     - Profile validation, the sizer and the settle bench built.
     - The sizer and the settle bench use the lesser of 5 us and the half
       period less the greatest non-overlap, and the Rr·Cf limit follows the
       profile's own reset time. tests/test_profile.py refuses 90.92 kHz and
       accepts 90.90 kHz.
   * - 5
     - The noise bench adds the analog-ground noise of both phases in power,
       although slow noise on AGND mostly cancels between the two samples.
       The filter would then be sized by a bench error.
     - Noise bench built. The transient noise run is not built yet.
     - The analog ground and flicker are taken out of both static runs and
       added once with the weight of R16 (bench noise, figures agnd_ff and
       flicker_ff). tests/test_spectra.py checks the weight on a white and a
       1/f source (R14). The check against the transient noise run stands in
       the pending row erdis:part:noise_transient.

3. Findings from simulating the landed OTA
==========================================

Simulation of the extracted OTA of the first landing in a closed loop with
ideal switches and capacitors raised R8 to R10. A reading of the changes that
followed raised R11 to R13. Each is listed with the fix and its cover.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - R8
     - The input pair's gate current into SUM makes OUT droop at every
       delta-C. Read against the output 40 us after the edge, the droop alone
       takes the settling error to 0.07 % to 0.25 %, while the step itself
       has settled far below 0.05 %.
     - Each step is measured against a delta-C = 0 run with the same clocks,
       so the settling row sees only the step. The droop is held on its own
       row (own row droop, at most 175 uV).
     - The settle bench (error_pct 0.0294 % and droop 131.1 uV at ff_cold on
       the schematic). tests/test_integrator.py adds 50 pA at SUM and checks
       that the settling figure stays within 0.001 % and the droop rises by
       I·t/Cf within 10 %.
   * - R9
     - The reset noise term was referred as v(SUM)·Ctot, where charge
       conservation carries the weighted difference into the integrate phase.
     - The reset term is v(SUM)·(Ctot + Cf)/Cf − v(OUT).
     - The noise bench integrates the charge on SUM over Cf, which is the
       weighted difference with the far plates taken out (R15). At ss_hot
       on the schematic the reset term reads 0.380 fF, where v(SUM)·Ctot
       of the same run reads 1.332 fF with flicker and the analog ground.
       tests/test_noise.py holds the bench to kT/Cf with an ideal amplifier
       and finds v(SUM)·Ctot near zero there.
   * - R10
     - The integrate noise equation read 1.7 times low.
     - The sizer's term holds the mirror load at its table values, the
       nulling resistor and the second stage.
     - ``erdis compare`` against the integrator's noise bench, with the
       integrate ratio 1.05 to 1.06 at tt, ss_hot and ff_cold for
       worst_load.
   * - R11
     - A pseudo-resistor analog ground is moved by the OTA's gate leakage.
     - The filter resistor is rppd, and the sizer prints the AGND shift as
       the INP gate current times the filter and divider resistance.
     - The sizer's agnd_shift_mv figure (0.25 mV for worst_load) and its
       5 mV limit in tests/test_size.py. The agnd part is in the integrator
       netlist, so the settle, supply, transfer and noise benches run on the
       real analog ground. The transfer bench reads 0.034 % to 0.035 % INL
       over ±0.35 V on the schematic.
   * - R12
     - The droop row had no end. Read to 40 us after the edge it fails at
       every corner, and at the ff 85 C crossing the PMOS diffusions of
       transmission-gate reset switches would add several pA each.
     - The window ends at half the clock period less the least non-overlap
       (9.97 us after the edge at 50 kHz), at the corner's Cf, with the real
       switches. The reset switches are NMOS, so no PMOS diffusion is on SUM.
       The bench prints the current into SUM of each source.
     - The settle bench prints droop_uv and the currents into SUM (at
       ff_cold 49.3 pA from the input gate, −3.5 pA from the reset switches).
       The sizer now picks the pair's L so that its gate current keeps the
       droop under 150 uV, which moved the pair from 1.0 to 0.8 um and the
       droop at ff_cold from 182.1 to 131.1 uV. The crossing run at ff and
       85 C is not built yet.
   * - R13
     - One factor cannot bring both the integrate and the reset term inside
       0.67 to 1.33.
     - Each term is computed through its own network.
     - ``erdis compare`` now reads each term from the integrator's noise
       bench. The integrate ratio is 1.05 to 1.06 and the reset ratio of the
       OTA 1.06 to 1.11 at the three corners, and tests/test_compare.py holds
       both inside 0.67 to 1.33 and runs the kt_halved copy.

4. Review of the integrator at schematic level
==============================================

The decisions made in drawing the integrator were read once more with only the
requirements and the plan. The cases below were computed from the plan's numbers and
small decks of single devices. The clock generator keeps the plan's timing:
phi2 is phi1 delayed by the non-overlap and inverted, so the excitations flip
at the integrating edge and return once the reset path is closed. No switch
driven by phi2 touches SUM, so only phi1 has a dummy phase (phi1d), where the
plan lists phi1d and phi2d. The reset switches are NMOS, the deselected Cf
groups keep their top plates on SUM with their bottom plates held at VSS, and
the input pair's L is set by the droop.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - State
     - Covered by
   * - N1
     - Read from the plan alone, the sign of the transfer is open. If the
       offset search stepped with the wrong sign, two points clipped at a
       rail would give a slope near zero, and the search would not reach
       1 mV at ss_hot or ff_cold, where Cref is ±1 pF off the sensor.
     - High
     - EXC rises at the integrating edge, so OUT moves by
       −Vs·(Cs − Cref)/Cf. The search's first step uses that sign, and the
       slope is then measured between two points near AGND.
     - The settle and supply benches at ss_hot and ff_cold, where the search
       ends in 4 runs (sensor base 10.99 and 9.01 pF). tests/test_transfer.py
       runs the transfer and offset benches on an amplifier whose output is
       stuck, and each fails with its name in the log.
   * - N2
     - The pair's L is chosen by the droop alone. At the measured least gain
       of 70.2 dB, end-point INL over ±0.35 V computed for a few gain
       curves lands between 0.12 % and 0.29 %, against 0.2 %.
     - High
     - Closed on the schematic. The transfer bench reads 0.034 % to
       0.035 %, about a sixth of the limit, against the sizer's 0.010 % to
       0.011 %.
     - The transfer bench (row inl) at three corners.
   * - N3
     - At the ff 85 C crossing, each off reset switch leaks about 5 pA more
       at OUT = 0.25 V than at 0.6 V, about 0.1 % of the −0.35 V step over
       35 us. The sign-off corners move by 0.001 %.
     - Low
     - Two stacked switches per branch cut it to about 0.04 %, from single
       device decks only.
     - The crossing run at ff and 85 C, not built yet.
   * - N4
     - The Cf select gate is sized for 2 kOhm from 1/(gm_n + gm_p) at
       Vsb = 0, but near mid-rail it measures 3.2 kOhm at tt and 4.8 kOhm
       at ss_hot. No row fails, and the pole it adds at 8 pF lies near
       15 MHz, far above the 1 MHz crossover.
     - Low
     - Listed miss. The tables hold no body effect.
     - tests/test_parts.py simulates the gate at three corners and three
       levels and holds it to the sizer's figure, as an expected failure.

5. Findings after the schematic landing
=======================================

Static ``.noise`` runs of the integrator schematic in both phases, through the
real drivers, hold switches and analog-ground filter, raised R14 and R15. A
reading of the fixes raised R16. The noise bench of the integrator implements
all three. The figures below are from that bench at ss_hot on the schematic
(``signoff sim signoff/integrator.toml noise --corner ss_hot --schematic``).

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - R14
     - Flicker noise and the analog ground were taken to cancel between the
       two samples. The samples lie 10 us apart, so only their part below
       about 16 kHz cancels, and a static quadrature sum of both phases
       counts them twice.
     - Sources present in both phases carry the weight
       |H_int − H_rst·exp(−j2πf·Δt)|² and are added once.
     - The noise bench prints agnd_ff (0.231 fF), flicker_ff (0.661 fF) and
       the weighted band below 25 kHz, low_band_ff (0.312 fF).
       tests/test_spectra.py finds the weight doubling a white source and
       leaving 2K·(ln(2π·f_c·Δt) + 0.58) of a 1/f source, each within 10 %.
       The sizer's flicker term, and the trade of the pair's area against
       it, are not built yet, so the comparison cannot list one.
   * - R15
     - The weighted difference counted the noise of the far plates (driver
       outputs, held Cf plates) as charge on SUM.
     - The reset run integrates the charge on SUM, the sum of
       C·(v(SUM) − v(far plate)) over every capacitor on SUM, over Cf. SUM
       has a noiseless 1 GOhm path in the integrate run, and every share is
       integrated from the spectra.
     - The noise bench's reset term (0.380 fF). tests/test_noise.py puts
       5 kOhm in series with the excitation at tt and finds its own share of
       the reset term within 20 % of 4kT·R·(Cs/Cf)² over the noise bandwidth
       1/(4·Rr·Cf), and far from kT/Cs. The reset term as a whole rises by
       only a quarter of that share, because the same resistor filters part
       of the OTA's share. That case is a listed miss.
   * - R16
     - The static reset run still held the analog ground at full weight.
     - The both-phase sources are taken out of both static runs. Their
       spectrum is referred to AGND through the reset transfer and weighted
       once, and the white terms of each phase are added unweighted.
     - The noise bench, 0.928 fF in all at ss_hot (0.836 fF at tt, 0.764 fF
       at ff_cold). Its integrate transfer is taken with the DC path of SUM
       open, because the 1 GOhm path makes the integrator a follower below
       about 80 Hz.

6. Review of the cell split and the array unit (R17 and R18)
============================================================

A reading of the changes for R14 and R15 raised R17 and R18 before the
capacitor array was drawn. Both are built. The figures below are from the
worst_load build of the capacitor array (``make array checks``).

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - R17
     - At bcs the MIM perimeter of 16 units of 125 fF is 1.31 % of the
       plate, and the array's own wiring between the plates adds about
       1 %. With the finite gain, the 2 pF group reaches about −3 % at
       ff_cold before any route is drawn.
     - ``erdis array`` draws and extracts the array at 16, 14, 12, 10 and
       8 units per group. The sizer sums perimeter, extracted array
       capacitance, finite gain and a 5 fF routing allowance at bcs, keeps
       the candidates within 2.7 %, and takes the one of least drawn area.
     - The first draw of the 16-unit array added 18.9 fF between SUM and
       OUT and summed to 3.11 %. With the top plates narrowed to one
       TopMetal1 stripe (section 7) it adds 8.5 fF and sums to 2.53 %. The
       sizer chose 8 units of 12.86 um, 1.95 % (0.92 perimeter, 0.29 array,
       0.46 finite gain, 0.28 routing). The wiring check reads 5.1 fF
       extracted on the drawn array, the figure that the sizer used. The
       sensitivity row on the extracted block is not built yet (issue of the
       top assembly).
   * - R18
     - The netlist's cfbank held the gates and the 64 Cf units while the
       plan's cfbank cell held gates only, and the dummy units were in no
       netlist.
     - The subcircuit caparray (SUM OUT b1 b2 b3 refdrv VSS) holds every
       unit and dummy. cfbank holds only the select gates, the hold devices
       and the decoder, and exports b1 to b3. cref is no longer a
       subcircuit. Dummy plates are tied to VSS.
     - LVS of caparray in the sign-off run. The LVS of cfbank is not built
       yet, because that cell is not drawn. The supply, settle and clocks
       benches on the split netlist at the old unit read the same figures at
       tt as before the split, except settling_full (0.02741 % before,
       0.02753 % after).

7. Floorplan of the capacitor array
===================================

The array was drawn with the decisions listed below. Each gives the reason
and the check that reads it back from the drawn cell.

.. list-table::
   :header-rows: 1
   :widths: 26 44 30

   * - Decision
     - Reason
     - Read back by
   * - Every place pairs with its mirror through the centre, and both take
       the same group
     - Each group's centroid is then the array's centre at any unit count,
       and a linear gradient cancels in every ratio.
     - The centroid rule, 0.000 um for every group against 3.665 um.
   * - The Cf groups are placed first, each at the free pair farthest from
       its own units and from the grid's edge
     - The Cf units sit in the middle with Cref around them, and each Cf
       group reaches both halves of both axes.
     - ``tests/test_caparray.py``.
   * - A 3.4 um gap between the two middle columns holds the TopMetal1 SUM
       spine
     - The spine must pass between two dummies with 1.64 um of TopMetal1
       space on each side. A gap at the centre keeps the mirror symmetry.
     - DRC of caparray; the centroid rule.
   * - Each unit's contacts and TopMetal1 form one 1.64 um stripe down its
       middle, and one TopMetal1 strap along each row joins the stripes
     - TopMetal1 over the whole MIM reaches the plate's surround along every
       edge. The stripe took the extracted SUM-to-OUT capacitance of the
       8-unit array from 13.3 fF to 5.1 fF.
     - The wiring check, 5.1 fF from SUM to OUT; DRC of caparray.
   * - Nine Metal4 tracks under every row, a VSS track between each two
       others, and two Via4 per plate in its surround
     - Each unit sees the same tracks below its plate, whatever its group,
       and no via lies under a MIM. The VSS tracks took the extracted OUT to
       b1 coupling from about 145 fF to 32 fF and b3 to refdrv from about
       200 fF to 70 fF. The second via keeps a unit connected when one via
       is open.
     - LVS and the centroid rule, which follows the tracks to the labels.
   * - Dummies 5 um wide across the ring, tied to their own bottom plates
     - Each edge unit sees a plate 0.6 um away as an inner unit does, for
       less area than full-size dummies. The tie needs no route around the
       ring, so the SUM spine can leave between two dummies.
     - LVS, which drops the shorted dummies on both sides.
   * - Cref is an even count of units
     - An odd count leaves one unit without its mirror. For worst_load, 10 pF
       is exactly 40 units.
     - The writer, which refuses a group of an odd count, and ``erdis array``,
       which rounds Cref to an even count.

8. Review of the array as drawn
===============================

The array as first drawn was read once more with only the requirements and
the plan of the floorplan, and its cases were worked with hand sums, a Magic
extraction of a rebuilt 9 by 8 array and two small netgen runs. The findings
are listed below with their state. Figures marked as extracted are from the
worst_load build of this issue (``make array checks``).

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - State
     - Covered by
   * - A1
     - The finite-gain share rests on the sizer's gain, which reads 1.4 to
       1.9 times the simulated gain. With the schematic's 0.65 % at ff_cold
       in place of 0.46 %, the sum reads 2.14 %, inside 2.7 %.
     - Open. The sizer's gain model is the subject of the sizer-accuracy
       issue.
     - Not built yet: the sensitivity row on the extracted block.
   * - A2
     - The generator's TopMetal1 over the whole MIM gave most of the array's
       SUM-to-OUT capacitance.
     - Fixed. One 1.64 um stripe of contacts and TopMetal1 per unit.
     - The wiring check, 13.3 fF before and 5.1 fF after.
   * - A3
     - The six tracks under each row coupled the bottom plates to each
       other, OUT to b1 by about 145 fF, so an OUT step reaches SUM through
       a held group while its hold device settles.
     - Fixed in part. VSS tracks between the others took OUT to b1 to
       32 fF. Plate-to-track coupling remains (OUT to refdrv 77 fF).
     - The extraction. Not built yet: the settle and transfer benches on the
       extracted array.
   * - A4
     - A unit left out of the fixed group gives 7 against 8 units, which
       netgen reports as a match with property errors.
     - Open. The sign-off LVS compares sizes within 1 %, so the planted
       cf_unit_dropped_lvs fault is expected to fail it.
     - Not built yet: the fault comes with the top assembly.
   * - A5
     - A dropped unit of the fixed group moves the gain by +11 % at 2 pF but
       only +2.3 % at 6 pF and +1.3 % at 8 pF.
     - Accepted. The locked fault drops a unit of the fixed group and is
       judged at the profile's Cf of 2 pF, where the sizer predicts +12.4 %.
     - Not built yet: cf_unit_dropped_sensitivity.
   * - A6
     - Cref as an even count of 250 fF units misses the other profiles'
       Cref: accel 1.00 pF for 0.88 pF, humidity 6.00 for 6.125 pF, baro 8.50
       for 8.75 pF.
     - Open. worst_load's 10 pF is exact. The offset it leaves is of the
       kind that the trim array of the next release nulls, and the other
       profiles are not signed off in this release.
     - The sizing tests of the other profiles read the drawn Cref count.
   * - A7
     - The area figure looked too small for the drawn array.
     - Sound. The estimate that the drawn box replaced was 23180 um2, not the
       first estimate of the plan, and the box is 146.04 by 154.74 um.
     - ``tests/test_caparray.py`` reads the box from the GDS.
   * - A8
     - A centre taken from the cell's box would sit 4.1 um off the array
       centre, because the buses lie on one side.
     - Sound. The centroid rule takes the centre of the active units.
     - ``tests/test_rules.py``.
   * - A9
     - Metal5 covers about 77 % of the cell.
     - Open. The sign-off run checks density only on a finished tile.
     - Not built yet: density of the top assembly.
   * - A10
     - The 5 fF routing allowance stands for wiring that the OTA cell's
       extraction already partly shows.
     - Open.
     - Not built yet: the block's extracted SUM-to-OUT figure.
   * - A11
     - One Via4 per unit leaves a unit floating when that via is open.
     - Fixed. Two Via4 per plate.
     - LVS of caparray.

9. Random draw at review
========================

A draw with seed 20261223 changed five device sizes in the integrator's
netlist, and every bench passed with each of them. A draw is a score, not a
gate, so no test is built on it. The two that matter are listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - Mutant
     - State
     - Covered by
   * - rr_group_quarter: one switched group's Rr at a quarter of its length
     - Cannot be caught. The reset paths at 8 pF fall from Rr/4 to Rr/7,
       which only shortens the reset. transfer_cf8 at CFSEL 11 reads it
       within its rows at tt (INL 0.0088 %, gain error −1.33 %, carry-over
       0.00003 %), and the reset margin at 8 pF stays above 45 degrees.
     - The sizer's faulted figure rr_group_quarter.pm_reset_cf8_deg,
       51.3 degrees at ss_hot, and tests/test_loop.py, which runs the loop
       bench with Rr/7 at 8 pF (52.2 degrees against 59.5 degrees clean).
   * - gate_width_under_minimum: a gate device at 0.125 um
     - Caught at layout. ngspice accepts the device, but the Tcl writer
       draws no finger under 0.5 um and refuses the part, naming the device.
       A width changed in the netlist alone would differ from the drawn
       cell, which LVS compares within 1 %.
     - tests/test_cells.py, which sets an NMOS of every part with NMOS to
       0.125 um and requires the writer's refusal. The sizer's own check
       against the kit's least width is not built yet.

The other three, two NAND devices at a quarter of their width and one of the
19 filter capacitors at 0.7 of its side, moved no row.

10. Floorplan of the part cells
===============================

The switches, cfbank, drivers, clockgen and agnd cells were drawn with the
decisions listed below. Each gives the reason and the check that reads it
back from the drawn cell.

.. list-table::
   :header-rows: 1
   :widths: 26 44 30

   * - Decision
     - Reason
     - Read back by
   * - A long rppd is a meander of straight segments of the kit's generator,
       joined end to end on Metal1, not a bent resistor
     - Magic's own snake option for rppd (snake 1, nx 4, l 40 um) extracted
       as one device with both terminals on one net, l = 324.68 um and
       w = 9.58 um, in a probe of this session. Straight segments extract at
       the generator's l, so LVS and the extracted netlist read the sizer's
       length to within 10 nm a segment. Each segment adds one pair of ends.
     - The resistor check, 0.11 to 0.55 % over the sizer's values; LVS,
       which merges the series segments.
   * - The filter and divider resistors lie under the filter plates
     - The kit's deck accepts rppd under MIM, and the VSS bottom plate
       shields the resistors from the nets above. The meanders take
       91.5 x 122.4 um (about 11200 um2) under the plates, which would otherwise
       be drawn beside them.
     - DRC of agnd.
   * - The devices with a terminal on SUM stand at the start of the NMOS row
       inside a p+ ring that shares the row's tap strip, and the writer
       refuses a gate or a PMOS on SUM
     - The ring holds NMOS diffusion only, so anything else on SUM would be
       drawn outside it without a word.
     - The guard ring rule on switches; ``tests/test_cells.py``.
   * - Each port's Metal4 track reaches the cell's left edge, where it is
       pinned
     - The top assembly reaches every port at one edge of each cell.
     - LVS, which matches the ports by their labels.
   * - The writer computes each cell's box from its own floorplan
     - The sizer needs the drawn area before Magic runs. The box equals the
       drawn GDS box within 0.01 um for every part.
     - ``tests/test_cells.py``; the sign-off run's area figure of each cell.

11. Review of the part cells as drawn
=====================================

The five part cells as first drawn were read once more with only the
requirements, the plan as built and the drawn GDS. The reviewer extracted each
cell, ran its own ngspice decks on the extracted netlists and probed the
writers with other sizes. Each finding below gives the case, its severity, the
change made and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Case
     - Severity
     - Change
     - Covered by
   * - P1
     - The switches cell added 12.18 fF between SUM and OUT (an AC run on
       the extracted cell). The SUM track ran 0.29 um from the OUT track,
       because the tracks followed the port order, and each switch's SUM
       and far-side stubs rose side by side. The far sides reach OUT through
       Rr, so all four count. 12.2 fF is 0.68 % of the 2 pF group at
       ff_cold, outside the gain-error budget.
     - Medium
     - SUM takes the track nearest the NMOS row and VSS the track above it.
       The cell now reads 6.08 fF from SUM to OUT and the far sides, 1.5 fF
       a switch from its own columns, about 0.34 % at ff_cold.
     - The wiring check of switches in ``make checks``. The share of the
       part cells in the sizer's budget is not built yet; the top assembly
       measures the whole block against the budget.
   * - P2
     - The agnd writer drew a generator column of zero units and an AGND
       strap out of the cell for 5 filter units, and let the meanders run
       under the short column's empty places for other unit counts and
       longer filter resistors. worst_load was not affected.
     - Medium
     - The writer takes only arrangements with no empty column whose full
       columns cover the meanders, and refuses a part that fits none.
     - ``tests/test_cells.py``, over 1 to 40 units and three filter
       lengths.
   * - P3
     - The resistor check valued 0.5 um segments with the sizer's table,
       which is measured at 1 um. In the kit's model the ends of a 0.5 um
       segment are 140 Ohm, not 70 Ohm, and the sheet is 1.2 % lower, so
       the long resistors read about 1 % under the sizer's value in
       simulation, and the check's own 2 % could hide a 3 % error.
     - Low
     - The check also values each segment with the kit's model formula and
       holds that value to 2 % of the sizer's. The sizer's table at the drawn
       width is left to the sizer's accuracy work.
     - ``tests/test_resistors.py``, against an ngspice operating point of
       single segments within 0.1 %; ``make checks``.
   * - P4
     - Wiring coupled the dummy phases to SUM by 1.99 fF and the reset
       phases by 1.00 fF, which leaves about 1.2 fC per group when reset
       opens, more than the dummies cancel. It is about 1 fF at the input,
       against the 150 fF offset row.
     - Low
     - The track change of P1 took the couplings to 0.66 fF (dummies 0 to
       2), 0.38 fF (dummy 3) and 0.35 fF (reset phases).
     - Not built yet: the offset bench on the extracted block.
   * - P5
     - Magic writes a source or drain area of zero where a shared diffusion
       was counted on another device, and the kit's model reads zero as
       "compute a default", so the dummies' SUM diffusion is counted twice,
       about 10 fF on SUM.
     - Low
     - None. 10 fF against about 55 pF on SUM moves beta by under 0.02 %.
     - Named here; every extracted shared diffusion is affected.
   * - P6
     - The clock timing with the extracted clockgen, switches and drivers
       reads a non-overlap of 105.0 to 162.7 ns and a dummy delay of 25.7 to
       40.4 ns over the three corners, with at least 79.3 ns of margin.
     - Low
     - None.
     - The clocks rows on the extracted block, not built yet.
   * - P7
     - agnd with its resistors under the plates: the filter corner moves by
       under 0.4 % and the two-sample AGND noise rises 6 %, about 0.30 fF
       against 0.29 fF. The 5 mV AGND budget allows about 0.97 nA of DC
       load, and only the OTA's gate current is counted.
     - Low
     - None.
     - The noise rows on the extracted block, not built yet.
   * - P8
     - The SUM pin lay 0.29 um from the OUT pin at the cell's edge. The
       drivers' supply tracks are 0.3 um wide and carry about 1.2 mA peaks
       (hand estimate).
     - Low
     - SUM is now pinned beside VSS (P1). The supply routes are left to the
       top assembly.
     - Not built yet: the top assembly.

The reviewer also noted that no meander of worst_load had an odd segment
count, so the writer's path for a terminal at the top had never been drawn.
Every meander now has an even count and both terminals at the bottom.

12. Review of the reset-path mend
=================================

At ff, 85 C and 1.14 V the off reset switches leaked a current into SUM that
grows with OUT − SUM, and the settling row read 0.207 %. The plan under
review replaced each switch by a series pair of 3.72/0.13 um NMOS with a
floating middle node. A middle node held at AGND, as the plan of the
architecture suggested, had read 0.452 % in simulation, because the outer
device's leak is integrated on the analog-ground filter and reaches OUT with
a gain of 1/β. The reviewer read the plan with only the requirements,
simulated the switches cell and the integrator at the corners and crossings,
and worked the cases below. After the review the pair was dropped for one
1/0.13 um switch a path (crossing study, section 6).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Case
     - Severity
     - Change
     - Covered by
   * - R30
     - The deselected pairs are always off, so their middle nodes are never
       reset and follow the recent output with a time constant of about
       120 us at ff_hot_low. After 20 cycles at the locked step the settling
       row read 0.0427 % against 0.0122 % from the bench's DC start.
     - High
     - The pair was dropped. The 1 um single switch, which has no floating
       node, read 0.0344 % after 20 cycles and 0.0286 % from the DC start.
     - The 20-cycle deck of the review, run outside the repository; its
       figures are in the crossing study, section 6.2. The settle bench
       starts from its DC point and does not cover a memory, which stays a
       gap.
   * - R31
     - Both devices of a pair open on one edge, so the middle node takes the
       charge of two channels, falls by about 0.5 V and refills from SUM and
       OUT through the integrate phase. The dummy no longer cancels, and the
       refill depends on OUT (+42/−26 uV at the sample at ff_hot_low).
     - Medium
     - Dropped with the pair.
     - The leak probes of the settle bench, whose switch figure at OUT =
       AGND read −19.7 pA for the selected pair against −2.8 pA for a
       deselected one.
   * - R32
     - The plan's fast-hot figures came from scratch benches that held VEXC
       at 1.2 V. With VEXC tied to the 1.14 V supply the noise row reads
       0.965 fF, not 0.917 fF.
     - Medium
     - Every crossing figure in the documents comes from the project's
       benches, except the scratch rows of the variant table, which say so.
     - The noise row at ff_hot_low in CI; the crossing study.
   * - R33
     - The sizer's 1442 Ohm for the 3.72 um switch is the tt figure of its
       1/gm measure, while a DC run read 5.68 kOhm at ss_cold. At the
       greatest Rr of the window, 562 kOhm, the carry-over would read
       0.054 %, because that bound is sized for 0.1 % left on Cf.
     - Low
     - None in this change. The carry-over rows read at most 0.0066 % at
       the sized Rr.
     - The carry-over rows at every corner in CI, ff_hot_low included.
   * - R34
     - With the pair the droop changed sign at the slow corners, because the
       middle-node refill outweighed the OTA's gate current there.
     - Low
     - Dropped with the pair. With the 1 um switch the droop reads 26 to
       134 uV over all seven corners, one sign.
     - The droop row in CI; the crossing study.
   * - R35
     - The pair's thermal noise and the kT/C of its middle node add under
       0.01 fF at the input.
     - Low
     - None.
     - The noise row.
   * - R36
     - The plan's table left out three crossings. ss_bcs is the worst, at
       0.034 % with the pair and 0.042 % with every single switch tried.
       The OTA gain row misses at ff_hot_low, 65.5 dB against 69.25 dB.
     - Low
     - The crossing study runs all four crossings and the OTA benches. The
       gain row is held at the sign-off corners and listed with the study.
     - ``make crossings``, outside CI; ``erdis:part:crossings`` in
       ``signoff/pending``.

13. Review of the budget and floorplan before the top assembly
==============================================================

Before the top assembly the gain-error budget took every drawn cell's
SUM-to-OUT coupling and the drawn OTA's measured gain, the sizer's area became
the box of a floorplan of the drawn cells, SUM was pinned on the edges that
face each other, and the cells over SUM took the kit's no-fill layers. A
reviewer read the plan with only the requirements, the drawn cells and the
sizing, computed the cases below from them, and ran no simulation. The
fast-hot transfer figures in R37 come from the transfer bench of this
repository, run on the schematic with the couplings added as one capacitor.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Case
     - Severity
     - Change
     - Covered by
   * - R37
     - The sensitivity row is worst at the fast-hot crossing, ff, 85 C and
       1.14 V, which the sign-off run holds and the budget at bcs does not
       see. The drawn OTA's gain falls from 69.8 dB at AGND to 65.5 dB at
       OUT = 0.95 V there. With 14.63 fF between SUM and OUT the transfer
       bench reads −2.68 % against ±3 %; the budget's least-gain equation
       reads −3.03 %.
     - High
     - The annotation measures the OTA at ff_hot_low too. The sizer prints
       the predicted sensitivity at every corner from the swing bench's
       slope gain, the mean of 1/A over the swing, and at ff_hot_low from
       typical passives (−2.61 %). The budget stays at bcs with the least
       gain, as the specification states it.
     - The sensitivity row at ff_hot_low in CI. The predicted sensitivity
       against the transfer bench with the couplings, at ff_cold and at
       ff_hot_low (``tests/test_transfer.py``).
   * - R38
     - The A·β lever lengthens the output device, which moves the modelled
       gain by 1.0 dB at ff_cold and does not touch mp7, which limits the
       gain at the fast-hot crossing. The worst_load array already has the
       largest unit allowed, so the unit lever is empty.
     - High
     - The lever stays on the output device, which moves the bcs figure that
       the budget holds. The sizer's error names the corner, the largest
       unit and every try.
     - ``test_choose_array_raises_a_beta_just_past_the_budget``,
       ``test_choose_array_none_inside_names_every_try``.
   * - R39
     - The drawn pins did not match the plan. The array pinned SUM at its
       top centre and the switches beside VSS, phi1, phi1d and OUT, which
       would route SUM about 400 um through 4 um strips, where it cannot be
       shielded.
     - High
     - The array pins SUM on its left edge, facing the SUM channel, and the
       switches on their right edge, away from OUT and the clocks. The SUM
       port goes on the block's top edge above the SUM channel in the top
       assembly.
     - The pin tests of ``tests/test_caparray.py`` and
       ``tests/test_cells.py``; the SUM-to-OUT figure of the extracted top
       against the 5 fF allowance.
   * - R40
     - Coupling from OUT to AGND or INP is in no budget. Each fF moves the
       gain by +0.14 % and the settling by 0.04 % at ff_cold, and the OTA
       pinned INP 2.4 um from OUT on the edge that faces the block's left
       strip.
     - High
     - The OTA pins INP, VDDA and IBIAS on its top edge, away from OUT. The
       top assembly brings AGND in along the top edge and prints the
       OUT-to-AGND capacitance beside SUM-to-OUT.
     - The OTA's pin test in ``tests/test_layout.py``; the settle and
       transfer rows on the extracted top.
   * - R41
     - The left strip (4 um) and the port channel (6 um) held too few tracks
       for the nets that the pins force through them, with SUM and AGND
       shielded.
     - Medium
     - The left channel is 8 um and the port channel 10 um. With the cells
       as redrawn for their pins the box is 454.64 by 172.70 um, 78516 um2,
       1.9 % under the limit.
     - ``tests/test_floorplan.py``; DRC of the drawn top.
   * - R42
     - The annotation's digest holds only the OTA's device lists, so a
       redrawn OTA kept its old coupling (0.264 fF) in the budget.
     - Medium
     - The build measures the annotation again from the drawn cells, and the
       sign-off run's rebuilt check compares it with the committed one. The
       committed annotation was measured on the redrawn cells. Measuring
       it showed that the no-fill cover inside a cell's GDS shields its
       extracted couplings (INN to every other net read 8.6 fF with the
       cover and 23.3 fF without), so the cover is written to a GDS of its
       own.
     - The rebuilt check of ``signoff run``.
   * - R43
     - The kit's metal filler keeps 0.42 um from drawn metal and nothing from
       a no-fill edge, so a tile may sit 1 um from SUM and 0.42 um from OUT
       where the two lie apart without a shield, and the cover ends at each
       cell's edge.
     - Medium
     - Each cell draws its cover as whole boxes. The top assembly covers the
       SUM route and the array as one box.
     - Not covered yet: a fill run on the block's GDS, extracted, in the top
       assembly.
   * - R44
     - The guard ring holds the clock generator, the drivers and the Cf
       select bank with the input pair, and each excitation edge returns
       about 12 pC through the shared VSS.
     - Low
     - Accepted for the floorplan; the top assembly ties the foot's VSS
       apart from the ring.
     - The guard-ring rule on the drawn top.
   * - R45
     - Coupling between cells falls into no cell's extraction, for example
       the switches' top edge 5 um from the OTA's Cc rows, whose bottom
       plates are OUT on Metal5. phi1 and phi1d share the left strip with
       OUT.
     - Low
     - Such couplings come out of the 5 fF allowance.
     - The SUM-to-OUT figure of the extracted top, split by cell and route.
