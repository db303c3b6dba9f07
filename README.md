# Erdis

Erdis sizes switched-capacitor readouts for capacitive sensors on the IHP
SG13G2 process at 1.2 V. It renders ngspice netlists and benches from Jinja2
templates, writes the Magic Tcl that draws each cell, and hands the result to
the sign-off run. The first block is the single-ended charge integrator, built
around a two-stage Miller OTA. Every part of the integrator (the OTA, the
capacitor array of Cf and Cref, the switches, the Cf select bank, the drivers,
the clock generator and the analog ground) is laid out as its own cell and
passes DRC and LVS on its own. The top assembly that places and routes them is
not drawn yet, so the integrator's rows are held to the schematic until it
exists.

## 1. Set-up and use

Two commands do all the work on a fresh machine.

| Command | Does |
|---|---|
| `make` | Installs Erdis into `.venv`, writes the device tables and their charts into `build/gmid`, draws and extracts the candidate capacitor arrays of every profile into `build/array`, sizes the worst_load profile, renders its sizing, netlists, Tcl and benches into `build/render`, and draws the seven cells of section 10 into `build/gds/worst_load` with Magic |
| `make checks` | Measures the annotation of the drawn cells again (`make annotate`, section 6.1) and runs the own layout checks of section 10 on the drawn cells |
| `make test` | Runs the own layout checks, the pytest tests on every core the run may use, and then `signoff run signoff/integrator.toml` |
| `make compare` | Sizes the profile again and prints every predicted figure beside its ngspice figure |
| `make timing` | Runs the whole characterisation with one worker and with all, and prints both times |

`make views` copies the rendered sizing, netlists, Tcl, benches and annotation
over the committed ones in `designs/` and `benches/`. The sign-off run compares
the two, so run it after every change of a profile, the sizer, a template or a
cell's drawing. A new annotation changes the sizing, so `make`, `make checks`
and `make views` are repeated until `make views` copies nothing new.

## 2. Tools

The project needs the tools listed below on the PATH, and the IHP SG13G2 kit
under `$PDK_ROOT` (default `/opt/pdk`).

| Tool | Used for |
|---|---|
| Python 3.11 | Erdis itself, with Jinja2, PyYAML, NumPy and Matplotlib from `requirements.txt` |
| ngspice | Benches and the tests that run them |
| Magic | Layout from the generated Tcl, extraction |
| KLayout, Netgen | DRC and LVS inside the sign-off run; KLayout's Python (`$PYTHON_EXE`, default `/opt/eda/bin/python3`) for the rules in `rules/` |
| signoff | The project's sign-off command |

Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`, which CI
prints at the end of every run.

## 3. Layout of the repository

| Path | Holds |
|---|---|
| `erdis/` | The Python package |
| `templates/` | Jinja2 netlists and benches |
| `profiles/` | The four sensor profiles |
| `designs/worst_load/` | Generated sizing, netlist, Magic Tcl and the annotation of the drawn cells, committed |
| `benches/worst_load/` | Generated benches that the sign-off run reads, committed |
| `signoff/` | Sign-off configuration, the locked specification and the pending list |
| `rules/` | Own layout checks in KLayout Python: guard ring, common centroid and no-fill cover |
| `tests/` | pytest tests, with own inputs in `tests/cases` and planted faults in `tests/faults` |
| `scripts/` | The characterisation timing script and the settle bench on the extracted switches cell |
| `doc/` | Design review table and the record of the extracted switches run |

The locked specification is copied from the shared lock with `make lock`.

Every `pytest.approx` in the tests states `abs` where an expected value is
under 1e-6, or where pytest's default absolute tolerance of 1e-12 would exceed
the relative one. The default would otherwise set the bound, so that a band
power of 1.4e-11 V² at rel = 1e-9 is held to 7 %. `tests/conftest.py` fails a
test that omits it, xfail or not, and also one that gives `abs=0` without
`rel`, which pytest reads as exact equality.

## 4. Device tables

`erdis characterise` sweeps sg13_lv_nmos and sg13_lv_pmos in ngspice, one run
for each corner, device and L, and writes `build/gmid/CORNER/DEVICE.csv`. In
the same batch it runs rppd and cap_cmim once at each sign-off corner and
writes `build/gmid/CORNER/passives.csv`. `erdis plot` draws each MOS table into
a PNG beside it. The tables are build products and are not committed. Make
redoes them when the kit's MOS, resistor or capacitor models, the templates
`gmid.sp.j2` and `passives.sp.j2` or the characteriser change.

### 4.1 MOS sweep

The sweep covers the conditions listed below.

| Item | Values |
|---|---|
| Corners | tt (27 C), ss_hot (ss, 85 C), ff_cold (ff, −20 C), and for the crossing study ss_cold (ss, −20 C) and ff_hot (ff, 85 C) |
| L | 0.13, 0.18, 0.25, 0.35, 0.5, 0.7, 1, 1.4, 2, 3, 5, 7 and 10 um |
| W | One finger of 4 um |
| Vgs | 0 to 1.2 V in 10 mV steps, source and bulk at 0 |
| Vds | 0.6 V, with 0.58 V and 0.62 V for gds |
| Noise | At every Vgs point, Vds = 0.6 V, read at 10 kHz and checked at 1 kHz and 100 kHz |

Each row holds the columns listed below. PMOS values are magnitudes.

| Column | Quantity |
|---|---|
| `l_um`, `vgs_v` | Drawn L and gate-source voltage |
| `id_a`, `gm_s`, `gds_s` | Drain current, gm from the model, gds from the two outer drain voltages |
| `cgg_f` | Gate capacitance, overlaps included |
| `gm_id`, `id_w_ua_um`, `gm_gds` | gm/ID, current density and intrinsic gain |
| `ft_hz` | gm/(2π·Cgg) |
| `vth_v`, `vdsat_v` | Threshold and saturation voltage from the model |
| `ig_a` | Magnitude of the DC gate current |
| `sid_a2_hz` | White drain current noise density in A²/Hz |
| `gamma` | sid_a2_hz / (4kT·gm), with T the corner's temperature in kelvin |

The drain current noise is taken with the gate and the drain held by ideal
sources. A 0 V source in series with the drain carries the current, and a
noiseless current-controlled voltage source turns it into the output of the
noise analysis, so the density is the short-circuit drain noise that a
circuit sees with its gate driven from a low impedance. The white part is the
total output density less the source that the PSP model labels as flicker.
It holds the channel thermal noise together with the small gate and junction
shot noise. The source labels of the OSDI model are not reliable (the
flicker label appears twice, the first entry always zero), so every run
checks the result instead. The white density at 1 kHz and at 100 kHz must
agree with the one at 10 kHz within 1 %, or the run fails.

Probe runs at tt over 10 Hz to 1 GHz set the frequency. With the flicker
source removed, the density of both devices at L = 0.13, 1 and 10 um is flat
within 0.2 % from 1 kHz to 100 kHz at every probed Vgs, and within 0.5 % up to
1 MHz at Vgs = 0.5 V. At L = 10 um and a Vgs of 0.2 V the PMOS density rises
by 8 % at 1 MHz and nearly tenfold at 10 MHz, so the table is read at
10 kHz. Over the full characterisation the white densities at the three
frequencies differ by at most 0.09 % (ss_cold PMOS, L = 10 um).

On the strong-inversion side gamma of the NMOS lies between 0.58 and 1.65 at
all corners. The PMOS lies between 1.1 and 2.7, because the kit gives its
thermal noise a factor `fnto` of 1.85 against 1.0 for the NMOS.

`characterise.lookup` interpolates a column at a given gm/ID and L. Along each
curve it is linear in gm/ID, on the strong-inversion side where gm/ID falls as
Vgs rises. Between two swept L it is linear in log L and in the log of the
value, because fT goes nearly as 1/L² and ID/W as 1/L. It refuses an L or a
gm/ID outside the swept range. Under a drain
current density of 1e-4 uA/um the model can give gm or gds of either sign
(the PMOS at ss_cold does at Vgs = 0), and those points are kept as simulated.
Gamma follows the sign of gm there and has no meaning.

The same deck writes an off table of each device to
`build/gmid/CORNER/off/DEVICE.csv`, with the gate and bulk at 0 and W = 4 um,
121 points from 0 to 1.2 V for each L. Its columns are listed below. PMOS
values are mirrored so that they read as the NMOS ones.

| Column | Quantity |
|---|---|
| `l_um`, `v_v` | Drawn L and the swept voltage |
| `terminal_a` | Current into a drain or source at v with the other channel terminal also at v |
| `source_a` | Channel current with the source at v and the drain 0.6 V above it |
| `drain_a` | Channel current with the drain at v and the source at 0 |

`erdis.leak` reads the off table into the off current of a reset switch, or
of two in series with a floating middle node, at any SUM and far-end
voltage. At ff, 85 C and L = 0.13 um it lies within 2.2 % of DC runs of a
3.72 um device and pair (`tests/test_leak.py`). At 1 um it reads 36 % high,
because the table is scaled by W from 4 um, and that case is a listed miss.

### 4.2 Passive tables

The passive run places two rppd of W = 1 um (L = 10 and 40 um) and two square
cap_cmim (10 and 30 um sides) on their own sources, with the corner's
cornerRES.lib and cornerCAP.lib sections (res_typ and cap_typ at tt, res_wcs
and cap_wcs at ss_hot, res_bcs and cap_bcs at ff_cold) and temperature. An AC
analysis at 1 kHz gives the four values. The crossing corners have no
resistor or capacitor corner and get no passive table.

Each table holds a banner line, the header `quantity,value,unit` and the rows
listed below.

| Quantity | Unit | Definition |
|---|---|---|
| `r_square_ohm` | ohm | Resistance per drawn square of the body, from the difference of the two lengths |
| `r_end_ohm` | ohm | Both contact heads together at W = 1 um |
| `c_area_ff_um2` | fF/um2 | Area capacitance |
| `c_edge_ff_um` | fF/um | Capacitance per um of plate perimeter |

An rppd of W = 1 um then has R = r_square_ohm · L/W + r_end_ohm, and a
cap_cmim has C = c_area_ff_um2 · W·L + c_edge_ff_um · 2(W + L). The heads
scale as 1/W in the kit, so r_end_ohm holds at W = 1 um only. The kit
scales the area capacitance by 1.1 at cap_wcs and by 0.9 at cap_bcs, and
leaves the edge term unchanged. The values that `make` wrote from the kit
installed here, for the three sign-off corners, are listed below.

| Corner | r_square_ohm | r_end_ohm | c_area_ff_um2 | c_edge_ff_um |
|---|---|---|---|---|
| tt | 256.9 | 70.0 | 1.500 | 0.0400 |
| ss_hot | 285.8 | 66.1 | 1.650 | 0.0400 |
| ff_cold | 229.6 | 73.1 | 1.350 | 0.0400 |

`characterise.load_passives` returns the four values of one table and refuses
a file that is missing, lacks a quantity or holds an extra one, or gives a
value that is not a finite positive number.

### 4.3 Runs

The runner gives each ngspice run its own folder under `build/runs`, with
the kit's `.spiceinit` and one thread, and shares the cores among runs
(`--workers`, by default every core that the process may use). Transient op is
switched off, so an operating point that Newton iteration, gmin stepping and
source stepping cannot find ends the run at once instead of running on. A run
that fails, writes no output or writes a line that does not parse stops the
batch with the name of its folder. The whole characterisation of 130 MOS runs
and three passive runs takes about 13 s with two workers.

## 5. Sensor profiles

A profile in `profiles/` gives the sensor and the readout clock. The four
shipped ones are worst_load, baro, humidity and accel. Each holds the fields
listed below.

| Field | Unit | Meaning |
|---|---|---|
| `sense_pf` | pF | Sensor capacitance Cs at its base, the value that is simulated |
| `full_scale_pf` | pF | Peak-to-peak change of Cs − Cref over the sensor's range |
| `reference_pf` | pF | On-chip reference capacitance Cref |
| `parasitic_pf` | pF | Parasitic capacitance Cp on SUM |
| `feedback_pf` | pF | Feedback capacitance Cf, one bank setting of 2, 4, 6 or 8 pF |
| `clock_khz` | kHz | Readout clock |
| `excitation_v` | V | Charging swing Vs |
| `supply_v` | V | Supply, 1.2 V |

`erdis.profile.load` refuses, with the file and the field named, a missing,
null, unknown or non-numeric field, a capacitance that is not positive, Vs
above the supply, a supply other than 1.2 V, a Cf that the bank cannot select,
a clock whose half period less the greatest non-overlap (0.5 us) is under the
5 us settling window (every clock above 90.9 kHz), and a full scale whose
output Vs · (full scale / 2) / Cf exceeds 0.35 V. It only reads, so a refused
profile leaves nothing written.

## 6. Sizing

`erdis size PROFILE` sizes the integrator from its profile and the device
tables, and writes `designs/PROFILE/sizing.yaml` under `--root`. The OTA's
netlist, Tcl and benches are rendered from that file. Cells of worst_load keep
plain names, and every other profile's cells carry the profile (ota_baro).

The sizer works through the steps listed below. Each device's gm, gds, Cgg,
Vgs, Vdsat, gate current and thermal noise factor are read from the tables at
its drain current density, so a device sized at one corner is judged at every
sign-off corner, and the corner that is worst for each constraint sets it.

| Step | Chosen by |
|---|---|
| Feedback factor | β = Cf/(Cf + Cs + Cref + Cp + Cin + Cdes) with the three deselected 2 pF groups held, at each corner's MIM capacitance |
| Input pair | gm1 = 1.25 · ln(2000)/t_settle · Cc/β at the worst corner, tail current in steps of 5 uA at gm/ID = 17 |
| Input pair length | The longest of 1.0 down to 0.5 um whose gate current keeps the droop, Ig · (T/2 − 5 us − 30 ns)/Cf, under 150 uV at every corner (0.8 um for worst_load) |
| PMOS mirror finger | Narrowest finger whose Vdsat fits between VDD and the pair's source at every corner |
| NMOS mirror and cascode | gm/ID of 13 and 17 at ss_hot, and the cascode bias width that centres vcn in the low-voltage cascode window |
| Output stage | Least current whose phase margin holds 65° in the integrate network at Cf = 2 and 8 pF, with 2900 of gain and Vdsat under 0.2 V, Rz = 1/gm6 |
| Miller capacitor | Least number of 26 um units that leaves at least 0.1 fF of the 0.7 fF noise target to the analog-ground filter and keeps a first estimate of the area (`area_estimate_um2`) under 80000 um2 |
| Reset resistor | Geometric mean of the least Rr for 45° in reset and the greatest Rr that leaves 0.1 % on Cf after the reset time |
| Analog-ground filter | rppd and cap_cmim whose noise, differenced over the half period, fills the rest of the target. Plates of 30 um of least plate and resistor area choose Cc; the drawn filter then takes the plate side and number of rows that give the cell the capacitor array's height, and of those the narrowest cell, with ties going to the plate nearest 30 um |
| Capacitor array | The candidate array of least drawn area, with 8 to 16 units per 2 pF group and Cref in the same units as an even count. Its gain-error budget at bcs (section 10.2) must stay within 2.7 %; otherwise the sizer raises A·β through the output device's length (2 um, then 3 um), and then the unit size, and says which in the budget's equation |
| Switches and drivers | On-resistance as 1/gm at the switch's Vgs, the reset switch under 10 % of Rr and at least 1 um wide, and the drivers under 1 kOhm. The sizer also gives the reset switch's off current at ff, 85 C and 1.14 V from the off table (`reset_leak_pa`) |
| Cf select gates | Least transmission gate (PMOS twice the NMOS) under 2 kOhm for OUT from 0.2 to 1.0 V |
| Logic | Least widths for a 2 ns edge, C·VDD/(2·Ion) at the slowest corner, with minimum devices of 0.5 and 1 um |
| Clock delays | rppd into one 26 um cap_cmim unit, R = t/(ln 2 · C) for a 120 ns non-overlap and a 30 ns dummy delay at tt |

The noise terms, the loop gains and the open-loop gain come from a linear
nodal model of the OTA (`erdis/smallsignal.py`) that holds every device of the
netlist at its table values, with the feedback network of each phase. Noise is
4kT·γ·gm of each device and 4kT/R of each resistor, integrated from 1 Hz to
1 GHz at the output of the phase. The reset term is the weighted difference
v(SUM)·(Ctot + Cf)/Cf − v(OUT) that charge conservation carries into the
integrate phase when the reset path opens. The sizer has no flicker term yet.
Flicker noise is sampled in both phases, but the two samples lie 10 us apart,
so only its part below about 16 kHz cancels (the noise bench of section 8
measures it).

`sizing.yaml` holds every device, capacitor and resistor, the loop bench
network and the integrator's passive blocks. Under `points` it gives each
device's current with its gm/ID, gm/gds and Vdsat at every sign-off corner, and
under `predicted` every figure with its unit, equation and the corner that is
worst for it. The sizer refuses a profile for which no Miller capacitor up to
12 units meets the noise target within the area limit, no candidate array
holds the gain-error budget, the annotation of the drawn cells (section 6.1)
is missing or lacks a cell, or the candidate arrays in `build/array` were
drawn at a unit that the tables no longer give. It also refuses a sizing whose
floorplan exceeds the area limit (section 10.5). Under `faulted`
it holds the figures that the planted faults should produce: the INL with the
input pair at 0.13 um, the settling error with a quarter of the tail current,
the gain error with one Cf unit dropped, and the noise with kT halved. It also
holds the reset margin at 8 pF with one switched group's Rr at a quarter of
its length, a mutant of a random draw that no bench catches.

### 6.1 Annotation of the drawn cells

The gain-error budget needs figures that only the drawn cells give, so the
sizer reads them from `designs/PROFILE/annotation.yaml`, which
`python -m erdis.annotate PROFILE` writes (`make annotate`, part of
`make checks`). It holds the two figures listed below.

| Figure | Source |
|---|---|
| SUM-to-OUT capacitance of the switches and the OTA | `erdis.wiring` on the cells that `signoff extract` writes: SUM to OUT and to r0 to r3 for the switches, INN to OUT for the OTA, with each cell's SUM wiring to every other net beside it |
| Drawn OTA's gain at tt, ss_hot and ff_cold | `signoff sim` of the loop bench (DC gain at AGND) and the swing bench (least gain over OUT = AGND ± 0.35 V) on the extracted OTA; the budget takes the least of the two |

The annotation also holds a digest of the OTA's device, capacitor and
resistor lists, and the sizer's equation gain of the same OTA at each corner
(`gain_min_CORNER_db` of its sizing). Where the sizer's OTA matches the
digest, the measured gain stands. Any other OTA, one raised for the budget or
one changed by a planted fault, takes its equation gain times the measured
over the equation gain of the measured OTA; the budget's equation names which. The build writes a fresh annotation into
`build/render/designs/PROFILE/`, where the sign-off run's `rebuilt` check
compares it with the committed one, so a stale annotation fails the run.
`make views` copies it over, and the sizing is redone from it. The profiles
other than worst_load are not drawn; their tests size them with a stand-in
annotation under `tests/cases/size/`.

## 7. Predicted figures against ngspice

`erdis compare PROFILE` sizes the profile again in the current tree, renders
its own decks and runs them through the runner at tt, ss_hot and ff_cold: an
operating point of the OTA in the integrate network, the integrator's noise
bench of section 8, and the loop and swing benches. It prints each predicted
figure, its equation, the ngspice figure and their ratio, and lists every ratio
beyond 1.5 either way. It never reads a sign-off report.

The noise is compared term by term in noise power, each term from the noise
bench's own spectra of the sources it names, as listed below. Thermal sources
only are counted, so flicker and gate and junction shot noise are left out.

| Figure | Sizer | Noise bench |
|---|---|---|
| `noise_integrate_v2` | OTA at OUT in the integrate network | OTA sources at OUT, integrate phase |
| `noise_reset_ota_v2` | OTA in the weighted difference, reset network | OTA sources in the charge on SUM over Cf, reset phase |
| `noise_reset_rr_v2` | Rr in the same | The four reset resistors, reset phase |
| `noise_drivers_v2` | 4kT·Ron·(Cs/Cf)²·(π/2)·f_c | Both drivers, both phases |
| `noise_agnd_v2` | (2kT/C)·(1 − exp(−2π·fc·T/2))/β² | The analog-ground term with its two-sample weight |

The command exits with 1 when one of the first three terms is beyond 1.5,
which the planted fault kt_halved (`tests/faults/kt_halved.patch`) relies on.
The drivers and analog-ground terms are listed with their ratios but do not
set the exit code, because their equations are first estimates. At worst_load
the first three ratios lie between 1.02 and 1.11 at the three corners, the
drivers term reads 0.32 to 0.56 (the equation leaves out the Cref driver and
the integrate phase) and the analog ground 0.85 to 1.54 (run of
`erdis compare worst_load` on the schematic landing of the noise bench).

## 8. Integrator

The integrator contains the parts listed below, each its own subcircuit in
`designs/PROFILE/integrator.spice`. Their sizes come from the `parts` section
of the sizing, where each device, capacitor and resistor carries the equation
that set it. The OTA is included from its own netlist.

| Part | Contents |
|---|---|
| agnd | rppd divider of 1 uA from VDDA, rppd filter into cap_cmim units |
| caparray | The Cf groups cf0 (on OUT) and cf1 to cf3 (on b1 to b3), Cref (on refdrv) and a ring of dummies with both plates on VSS, every top plate on SUM |
| cfbank | For each switched group, a transmission gate from OUT to its bottom plate b1, b2 or b3 and an NMOS that holds the plate at VSS while deselected, and the thermometer decoder of CFSEL1 and CFSEL0 |
| switches | For each group, an NMOS reset switch on SUM in series with Rr to OUT, its half-width dummy on SUM, and their gating by phi1, phi1d and the group select |
| drivers | Inverters on VEXC that drive EXC and the far plate of Cref in antiphase |
| clockgen | phi1 from CLK, phi2 as phi1 delayed by the non-overlap and inverted, phi1d as the dummy phase |

The timing follows from the clock generator. phi1 is CLK, so reset is CLK
high. phi2 rises the non-overlap after phi1 falls, and that edge flips the
excitations (the integrating edge). It falls the same delay after phi1 rises,
so the excitations return once the reset path is closed. The dummy phase
phi1d rises the dummy delay after phi1 falls and falls with phi1. No switch
driven by phi2 touches SUM, so there is no dummy phase for phi2.

The benches listed below are rendered into `benches/PROFILE/`. The sensor, Cp,
the 2 pF load on OUT, the supplies and the IBIAS source are bench elements.

| Bench | Prints |
|---|---|
| supply | `ota_current_ua`, the mean of the VDDA and IBIAS currents over the last of three clock periods |
| settle | `error_pct` for the ±0.35 V steps, `error_full_pct` for the profile's full delta-C, `droop_uv`, the searched sensor base, the drift of D at the low and high locked steps, and the current into SUM of every device on SUM at delta-C = 0 and at both locked steps |
| clocks | `nonoverlap_ns`, `dummy_delay_ns` and `dummy_margin_ns` at the integrating edge, and `return_ns` |
| transfer | `inl_pct`, `inl_full_pct`, `gain_error_pct`, `gain_error_nominal_pct`, `sensitivity_v_per_pf`, `carry_over_pct`, and the untrimmed offset `offset_ff` that the search found |
| transfer_cf4, transfer_cf6, transfer_cf8 | The same at CFSEL 01, 10 and 11, without the full span |
| offset | `input_ff`, the untrimmed offset of one mismatch sample |
| noise | `input_ff`, the noise per sample referred to the input, with its terms `reset_ff`, `integrate_ff`, `agnd_ff` and `flicker_ff`, the share of each part in both phases, and `low_band_ff` |

The supply and settle benches first search the sensor base that puts OUT
within 1 mV of AGND 5 us after the integrating edge, as the trim array of the
next release will do, because a Cref at a cap corner would otherwise drive OUT
into the rail. The search takes one step with the nominal slope Vs/Cf, then
measures the slope between two points near AGND, and steps on that slope, in
at most 8 transients. The settle bench then runs delta-C = 0, the steps that
move OUT by ±0.35 V on the measured slope, and ±half the profile's full
scale, each with the integrate phase held for 40 us. Each step's D(t) is its
output less the delta-C = 0 output at the same time after its own integrating
edge, found where EXC rises through VEXC/2. The droop is the change of the
delta-C = 0 output from 5 us after the edge to the half period less 30 ns.

The leak figures are mean currents into SUM over the droop window, for the
input gate, each reset switch on SUM and each dummy, at delta-C = 0
(`leak_msw0_pa`) and at the locked steps whose OUT is low and high
(`leak_msw0_low_pa`, `leak_msw0_high_pa`), with the sums by kind at delta-C = 0
(`leak_input_pa`, `leak_switch_pa`, `leak_dummy_pa`). The kit's PSP model
swaps its drain and source current vectors where the channel is reversed, so
the bench takes each channel terminal's current from the vector that holds it
at that time point. A 10 GOhm resistor from OUT to SUM in a copy of the bench
reads within 5 % of (OUT − SUM)/R, and moves the drift by
−(OUT − SUM)·t/(R·Cf) within 5 % (`tests/test_integrator.py`).

The settle bench steps at most 5 ns with a relative tolerance of 1e-5. At tt
its droop read 101 uV with a 20 ns step and the default tolerance, and 56 to
66 uV with steps from 10 ns down to 2 ns, so the coarse step is not used.

### 8.1 Transfer and offset benches

The transfer bench runs with the readout clock. After the offset search it
runs one transient in which delta-C changes once a clock cycle, and OUT − AGND
is sampled 30 ns before each rising edge of CLK, at the end of the integrate
phase. Two bench capacitors carry delta-C. Each is taken out of the sensor, and
its far plate follows EXC times 1 + k, where k is a bench source that changes
only in the middle of the reset phase, while EXC is low, so that a change of k
moves no charge. At k = 0 SUM carries the sensor's charge and capacitance. The
cycles are listed below.

| Cycles | Delta-C | Used for |
|---|---|---|
| 1 to 11 | −0.35 V to +0.35 V of output in even steps, on the searched slope | `inl_pct`, `gain_error_pct`, `sensitivity_v_per_pf` |
| 12 and 13 | The −0.35 V point twice | `carry_over_pct` |
| 14 to 24 | ±half the profile's full scale in even steps | `inl_full_pct` |

The INL is the largest distance of the 11 points from their end-point line,
over 0.7 V for the locked span and over the span's own end-to-end output for
the full span. The slope is taken between the end points. OUT falls as Cs
rises, so `sensitivity_v_per_pf` is negative. `gain_error_pct` holds its
magnitude against Vs/Cf, where Cf is the drawn plate area of the selected Cf
groups times the corner's cap_carea with no perimeter term, which the deck
reads from the kit's corner library. `gain_error_nominal_pct` holds it against
the profile's Cf. The carry-over is the change between cycles 12 and 13 over
the change from cycle 11 to 13. The decks at CFSEL 01, 10 and 11 run cycles 1
to 13 only. Each transfer deck steps at most 20 ns with a relative tolerance
of 1e-5, which leaves each sample good to about 7 uV (the straight-line case
of tests/test_transfer.py reads 0.0008 % INL).

The offset bench runs the offset search alone, and prints the searched base
less the profile's sensor capacitance with its sign turned, in fF, as
`input_ff`. The sign-off run takes it over 20 mismatch samples at tt.

### 8.2 Noise bench

The noise bench holds the integrator in each phase with a static clock and runs
`.noise` with the contribution of every source at every point, from 1 Hz to
1 GHz at 20 points a decade. The spectra are written as ASCII raw files into
the run folder, and `python3 -m erdis.spectra` integrates them after the run
(the bench's `post` in the sign-off configuration). The module needs only the
standard library, so it runs with the machine's Python.

| Run | Clock | Output | DC path of SUM |
|---|---|---|---|
| Reset | CLK high | v_q, the charge on SUM over Cf | The reset path |
| Reset, unweighted | CLK high | v(SUM), for `reset_unweighted_ff` only | The reset path |
| Integrate | CLK low | v(OUT) | 1 GOhm from SUM to OUT, noiseless |

v_q is formed by a behavioural source of the bench,
(C_all·v(SUM) − Σ C·v(far plate))/Cf, summed over Cs, Cp, Cref and the four
Cf groups, where each capacitance is its units times the corner's cap_carea
times the plate area plus the perimeter term, and Cf is the selected groups.
Each term is referred to the input by Cf/Vs. The sources of each run are
checked to add up to its total density within 1 % at every point, and the
unweighted run must share the reset run's frequency grid. The run fails
otherwise.

The white terms of each phase are the total spectrum less the sources present
in both phases, which are every source of the agnd part and every flicker
source. They are integrated once each and added in power. The both-phase
sources are referred to AGND through the reset transfer from AGND to v_q, and
weighted by |H_int − H_rst·exp(−j2πf·Δt)|², Δt being half the clock period.
The two transfers come from AC runs with a test current into AGND. In the
integrate AC run the 1 GOhm path is lifted, because below about 80 Hz it
turns the integrator into a follower, and SUM is held at DC by a
transconductance behind a lag of 1e9 s instead. A plain resistor above 1 GOhm
lets the leakage into SUM drive OUT into the rail. Above about 65 kHz the
weight turns faster than the grid, so its cross term is integrated in closed
form over each interval. At ss_hot a grid of 40 points a decade moves
`input_ff` from 0.9277 to 0.9279 fF.

At tt the OTA's flicker noise referred to AGND is the same through both phases
within 5 % from 1 kHz to 10 MHz, which supports the referral. Below 100 Hz the
integrate run reads it low, because of the 1 GOhm path, so the reset run is
used.

### 8.3 Crossings

Every row of the sign-off configuration is also held at ff_hot_low (ff,
85 C, 1.14 V, typical passives), a corner of `signoff/integrator.toml` that
CI runs, except the OTA gain row, which reads 65.5 dB there against
69.25 dB. Where the profile's excitation equals its supply, the benches tie
VEXC to the supply, and the gain error is taken against the VEXC that the
transfer bench measures. `make crossings` runs the OTA and integrator benches
on the schematic at the three sign-off corners and at four crossings (ss at
−20 C, ff_hot_low, ss with bcs passives and ff with wcs passives), defined in
`signoff/crossings.toml`, and writes a generated table into `doc/`. It takes
about 13 minutes on four cores and runs outside CI. The study, the reset-path
leak found at ff_hot_low and its mend are described in `doc/crossings.rst`.
`scripts/reset_variants.py` runs the settle bench over the reset-path
variants of that study.

## 9. Planted faults

Each fault is a patch in `tests/faults/` that the sign-off run applies to a
copy of the project, with the build named in `signoff/integrator.toml`. The
faults and what they gave on the schematic are listed below.

| Fault | Patch | Must fail | Predicted | Measured |
|---|---|---|---|---|
| tail_width_quarter | Tail device W divided by 4 | settling | 4.43 % | 3.45 % at ss_hot |
| input_pair_l_min | Input pair L at 0.13 um, W as sized | inl | 0.083 % | 0.183 % to 0.186 %, a listed miss |
| input_pair_l_min_sensitivity | The same patch | sensitivity | | −4.48 % to −4.60 % |
| kt_halved | kT divided by 2 in the sizer | `make compare` | | Noise ratios 0.51 to 0.55 |

The INL of input_pair_l_min stays under its limit, because the clean INL
(0.034 %) is a sixth of it, and cutting the pair's L raises the INL about
5.4 times. The fault stays in, and its row in `signoff/pending` says so.

A random draw of five device sizes in the integrator's netlist, made once at
review with seed 20261223, is a score and gates nothing. One of its mutants set
one switched group's Rr to a quarter of its length. That only makes the reset
at 8 pF faster, and its reset margin at 8 pF, 51.3 degrees predicted and
52.2 degrees from the loop bench at ss_hot, stays above the 45 degree row, so
no row can catch it (tests/test_loop.py). A second mutant, a gate device at
0.125 um, under the kit's least width, is refused by the Tcl writer, which
draws no finger under 0.5 um (tests/test_cells.py).

## 10. Layout

`erdis render` writes one Magic Tcl script for each drawn cell into
`designs/PROFILE/`, and `make gds` runs each in `build/magic`, where it writes
`build/gds/PROFILE/CELL.gds`. The writer is the package `erdis/layout`, with
one module of drawing primitives (the Tcl procedures, rectangles, vias, pins,
MOS rows, tap strips and rings, rppd meanders) and one module for each cell
or family of cells. Magic's random
seed is fixed and the GDS dates are set to 1970, so one sizing gives one GDS.

| Cell | Module | Drawn |
|---|---|---|
| ota | `erdis/layout/ota.py` | PMOS row with the interdigitated pair in its own substrate guard ring, NMOS row, Metal4 channel, Miller capacitor in two rows below |
| caparray | `erdis/layout/caparray.py` | Common-centroid array of the Cf and Cref units with its dummy ring and guard ring |
| switches, cfbank, drivers, clockgen | `erdis/layout/logic.py` | NMOS row, Metal4 channel and PMOS row, then rppd meanders and cap_cmim units to the right, or in switches the meanders to the left (section 10.4) |
| agnd | `erdis/layout/agnd.py` | Filter capacitor units with the rppd divider and filter resistor under them (section 10.4) |

The top places the OTA beside the capacitor array, so the OTA's Miller
capacitor is folded into two rows of cap_cmim units under the NMOS row, and the
cell is no wider than its transistor rows and the two plate straps. INN, the
input pair's gate net that goes to SUM, runs from the pair's gates on Metal3
and Metal4 straight to the left edge beside the pair and takes no channel
track. Every other port takes a Metal4 track, OUT lowest, then VSS, then the
ports of the top edge. OUT and VSS run their tracks out to the right edge,
above the ends of the plate straps. INP, IBIAS and VDDA each rise on Metal5
from their own track straight up to a pin on the top edge. The risers stand
2 um apart from just right of the pair's guard ring, so INP's track ends 3 um
past its gate and none of these tracks runs beside OUT's. INP carries the
analog ground, a high-impedance node, and each fF between it and OUT moves the
gain by about 0.14 % at ff_cold. The top places the OTA mirrored, so its right
edge faces the block's left side, where OUT runs down, and its top edge faces
the block's top edge, where AGND comes in. The worst_load cell measures 144.02
by 88.10 um, and its pins are listed below (cell coordinates, pins 0.3 um
long).

| Port | Edge | Layer | Pin (um) |
|---|---|---|---|
| INN | left | Metal4 | x 0 to 0.30, y 15.935 to 16.235 |
| OUT | right | Metal4 | x 143.72 to 144.02, y 5.965 to 6.265 |
| VSS | right | Metal4 | x 143.72 to 144.02, y 6.565 to 6.865 |
| INP | top | Metal5 | x 60.335 to 60.625, y 18.865 to 19.165 |
| IBIAS | top | Metal5 | x 62.335 to 62.625, y 18.865 to 19.165 |
| VDDA | top | Metal5 | x 64.335 to 64.625, y 18.865 to 19.165 |

The input pair with its dummies and guard ring, and INN's metal out to its pin,
are covered by the kit's no-fill layers of Metal1 to TopMetal2 up to 1.0 um
beyond the guard ring. The cover stops at the cell's left edge, where the top's
cover of SUM goes on. Activ.nofill and GatPoly.nofill frame the pair's strip of
fingers; inside the strip the filler's own keep-out from drawn Activ, GatPoly
and contacts holds, which `rules/nofill.py` counts (section 10.3).
The cover is written to a GDS of its own (section 10.6). Extracted, INN
reads 0.0013 fF to OUT and 23.3 fF to every other net (16.0 fF to tail),
against 0.26 fF and 25.0 fF with Cc above the devices and INN on a channel
track. INP reads 0.0048 fF to OUT and 28.0 fF to every other net, against
0.16 fF and 27.3 fF with its track run out to a pin on the right edge four
tracks above OUT's. Figures read with the cover inside the cell's GDS were
lower (INN 8.6 fF to every other net), because the extraction took the cover
for metal. `tests/test_caparray.py` holds the OTA's
Tcl and GDS for a recorded sizing byte for byte.

### 10.1 Capacitor array

The array holds every unit of the four Cf groups and of Cref in one grid of
square cap_cmim units drawn by the kit's generator, with a pitch of the Metal5
plate plus 0.6 um. Every grid place pairs with its mirror through the centre,
and both take the same group, so every group's centroid lies on the array's
centre. The Cf groups take turns at the free pair farthest from their own
units and from the grid's edge, so they spread through the middle of the
array, and Cref fills the rest. The floorplan is listed below.

| Item | Drawn as |
|---|---|
| Top plates | Every top plate is SUM. Each unit's generator draws its MIM contacts and TopMetal1 as one 1.64 um stripe down the unit's middle (the generator's contact coverage), not over the whole MIM. A TopMetal1 strap along each row joins the row to a vertical TopMetal1 spine in a 3.4 um gap between the two middle columns. Above the dummy ring the spine turns into a TopMetal1 strap, 1.64 um clear of the dummy tabs, which runs to the SUM pin at the left edge, the edge that faces the OTA and the switches. The strap passes above the top end of every bottom-plate bus |
| Bottom plates | Nine Metal4 tracks under each row, OUT, b1, b2, b3 and refdrv with a VSS track between each two. Each plate drops to its group's track with two Via4, one in each side of its surround, outside the MIM. The tracks end on six Metal3 buses left of the array, pinned at the bottom edge |
| Dummies | A ring of 5 um wide MIM units, each with its top plate tied to its own bottom plate by a TopVia1 on a Metal5 tab outside the ring, and its bottom plate on VSS |
| Guard ring | p+ substrate tap ring with Metal1 around everything, tied to the VSS bus |

The worst_load array holds 8 units of 12.86 um per 2 pF group and 40 Cref
units, 72 in 9 rows and 8 columns at a 14.66 um pitch, and measures 147.4 by
156.7 um (23091 um2, the area figure of the sign-off run's LVS). Its pins are
listed below.

| Pin | Metal | Place |
|---|---|---|
| SUM | TopMetal1 | Left edge, a 1.64 um square at the strap's end, centred 3.0 um below the top edge |
| OUT, b1, b2, b3, refdrv, VSS | Metal3 | Bottom edge, 3.5 to 8.9 um from the left edge, one at the foot of each bus, 152 um from SUM |

### 10.2 Unit size

The MIM perimeter (40 aF/um) and the wiring that the array adds between SUM
and OUT do not scale with the cap corner, so they weigh most at bcs, where the
plate is 0.9 times nominal. `make array` (`erdis array PROFILE`) therefore
draws the array for 16, 14, 12, 10 and 8 units per group, extracts each with
Magic (capacitance only) and writes `build/array/PROFILE/wiring.yaml` with the
extracted SUM-to-OUT capacitance of the fixed group beyond the device and the
drawn area. The sizer sums the shares listed below at bcs for the
candidate of least drawn area. Over 2.7 % it raises A·β through the output
device's length and then the unit size (section 6). Each share is printed in
`predicted` of the sizing with its equation.

| Share | Equation | 8 units of 12.86 um at ff_cold |
|---|---|---|
| `gain_budget_perimeter_pct` | C_edge·4s·N over the plate C_area·s²·N | 0.92 % |
| `gain_budget_array_pct` | Extracted SUM-to-OUT capacitance of the array over the plate | 0.29 % |
| `gain_budget_switches_pct` | Extracted SUM-to-OUT and SUM-to-r0..r3 capacitance of the switches cell (section 6.1) over the plate | 0.24 % |
| `gain_budget_ota_pct` | Extracted INN-to-OUT capacitance of the OTA over the plate | 0.00 % (0.0013 fF) |
| `gain_budget_finite_gain_pct` | 1/(A·β), A the least of the loop and swing benches on the drawn OTA (72.52 dB) | 0.75 % |
| `gain_budget_routing_pct` | 5 fF of top-level SUM-to-OUT wiring over the plate | 0.28 % |
| `gain_budget_pct` | Their sum, at most 2.7 % | 2.47 % |

The predicted sensitivity at each corner, printed beside the budget, puts
every extracted coupling and the routing allowance on Cf and takes A as the
swing bench's slope gain, whose inverse is the mean of 1/A over OUT = AGND ±
0.35 V (Simpson's rule on its three points), because the transfer slope
follows that mean and not the least gain. The figures of this build and the
transfer bench run on the schematic with the same 14.36 fF between SUM and
OUT (`tests/test_transfer.py`) are listed below. The fast-hot crossing takes
typical passives and the feedback factor at tt.

| Corner | `sensitivity_CORNER_pct` | Transfer bench with the couplings |
|---|---|---|
| tt | −2.11 % | |
| ss_hot | −2.03 % | |
| ff_cold | −2.26 % | −2.34 % |
| ff_hot_low | −2.61 % | −2.68 % |

Both bench runs read about 0.08 % more negative than the prediction, which
leaves out the settling residue at the sample. The budget's least gain is
the conservative bound that the specification asks for. At the fast-hot crossing the drawn OTA's gain falls from 69.8 dB at
AGND to 65.5 dB at OUT = 0.95 V, and the least-gain equation there would
read −3.03 %. At 16 units of 9.08 um the array adds 8.5 fF between SUM and
OUT (0.53 fF per unit), and 8 units of 12.86 um add 5.1 fF (0.64 fF per
unit). With the generator's TopMetal1 over the whole MIM, an earlier draw of
the same arrays read 18.9 fF at 16 units (1.18 fF per unit) and 13.3 fF at 8
units, because TopMetal1 then reaches the plate's surround along every edge.

### 10.3 Own layout checks

`make checks` runs the checks listed below on the drawn cells. Each exits
non-zero with its reason on any failure, including a missing or unreadable
input.

| Check | Command | Passes when |
|---|---|---|
| Guard ring | `$PYTHON_EXE rules/guard_ring.py GDS CELL --sum NET` | The innermost p+ ring around every device on NET has a hole, no contact gap wider than its own contact pitch, and is on the net labelled VSS. Run on ota (NET = INN), caparray (SUM) and switches (SUM) |
| Centroid | `$PYTHON_EXE rules/centroid.py GDS CELL --groups OUT,b1,b2,b3,refdrv` | Each group, found from the drawn bottom-plate connectivity, has its centroid within a quarter of the unit pitch of the centre of the active units |
| No-fill cover | `$PYTHON_EXE rules/nofill.py GDS CELL --sum NET --cover CELL_nofill.gds` | The bounding box of every shape and pin of NET from Metal1 to TopMetal2, of every MIM whose top plate is on NET with its Metal5 plate, and of the diffusion and poly of every MOS whose gate is on NET, grown by 1.0 um, lies inside the kit's no-fill layer or the drawn metal on every metal from Metal1 to TopMetal2. A metal shape on the cell's edge, where a pin is, needs the cover only up to that edge. Around the MOS the box also lies inside Activ.nofill or GatPoly.nofill, or within 0.42 um of drawn Activ, GatPoly or contacts, the least distance that the kit's filler keeps from them; Magic cuts its instances' Activ and GatPoly with a cover drawn over them, so none is drawn there. A cell without any no-fill shape fails. The cover is read from the cell's GDS and from the cover GDS that the writer draws beside it (section 10.6). Run on caparray (SUM), switches (SUM) and ota (INN) |
| Wiring | `python -m erdis.wiring build/extracted/caparray.spice` | Prints, for every net, the capacitance from SUM beyond the model's plate term: the model's perimeter term and the extracted capacitance, in all and per unit |
| Resistors | `python -m erdis.resistors build/extracted/CELL.spice --part CELL --model-tolerance 2` | Every rppd of the part, followed through its segments in the extracted netlist, lies within 2 % of the sizer's value at tt twice: valued with the sizer's own table, so that only the drawing differs, and valued with the kit's model formula, as ngspice reads it. Run on switches, clockgen and agnd. On agnd it also prints the DC resistance from AGND to the divider at tt, ss_hot and ff_cold, and fails if the sizer's gate current through it moves AGND by more than 5 mV |
| Wiring of switches | `python -m erdis.wiring build/extracted/switches.spice --no-plates --joined r0,r1,r2,r3` | Prints the capacitance from SUM to every net of the switches cell. The far sides of the reset switches, r0 to r3, sit at OUT through Rr while the charge is integrated, so they count with OUT |

On the worst_load array (`make checks` on this build) the ring encloses all
72 MIM units on SUM and every group's centroid offset is 0.000 um against a
limit of 3.665 um. SUM to OUT beyond the plate term reads 21.6 fF, of which
16.5 fF is the perimeter term and 5.1 fF extracted, 2.70 fF per unit. SUM's
extracted wiring to every other net is 156 fF, mostly to VSS (126 fF) and to
refdrv (15.7 fF). `tests/test_wiring.py` checks the wiring figure
against a hand calculation of a TopMetal1 plate over a Metal5 plate: 2500 um2
at the kit's 42.708 aF/um2 is 106.8 fF, and Magic extracts 116.1 fF.

### 10.4 Part cells

The switches, cfbank, drivers and clockgen cells share one floorplan. The NMOS
stand in a row with their diffusion edge on one line and a p+ tap strip below
them, and the PMOS stand in a row above in one n-well with an n+ tap strip
above it. Between the rows runs a Metal4 channel with one track for each net,
which the NMOS reach on Metal5 and the PMOS on Metal3, and each port's track
reaches the cell's left edge, where it is pinned. Every device is drawn by the
kit's generator and wired by the writer, and no standard cell of the kit is
used. The writer refuses a part that puts a gate or a PMOS on SUM, because
the guard ring around SUM holds NMOS diffusion only.

The switches cell, the only one on SUM, is drawn the other way round, so that
its right edge can face the capacitor array. The reset meanders stand at the
left with their Rr end toward the rows, and the reset switches and their
half-width dummies end the NMOS row inside a p+ guard ring that shares the
row's tap strip. The SUM track runs only across that ring, with the VSS track
above it as its shield, to the pin at the right edge. OUT, which only the
meanders reach, is pinned at the left edge. The other ports drop on Metal5 to
the bottom edge in a gap between the meanders and the rows, the highest track
leftmost so that no drop crosses another track, and no clock track runs over
the meanders. A cell on SUM with a capacitor is refused. The pins are listed
below.

| Pin | Metal | Place |
|---|---|---|
| SUM | Metal4 | Right edge, centred 3.15 um above the bottom edge |
| OUT | Metal4 | Left edge, centred 7.95 um above the bottom edge, 161.5 um from SUM |
| sel3, sel2, sel1, phi1d, phi1, VDDD, VSS | Metal5 | Bottom edge, 100.4 to 104.3 um from the left edge on a 0.6 um pitch, 57.5 um or more from SUM (phi1 58.7 um, phi1d 59.3 um) |

A long rppd is drawn as a meander of straight segments of the kit's generator,
side by side at the body width plus 0.48 um, joined end to end on Metal1. No
poly is bent, so each segment extracts at the length the generator drew, and
the drawn length equals the sizer's to within 10 nm a segment. Every meander
has an even count of segments, so both its terminals lie at the bottom of the
cell. Each segment adds one pair of ends, which the kit's model puts at
2 x 35 Ohm um / w. The writer adds EXTBlock over each meander, because Magic
writes rppd without it. In agnd the meanders lie under the
filter capacitor units, whose Metal5 bottom plate is VSS, and the kit's deck
accepts them there.

The cells of the worst_load design are listed below (`make gds`, DRC and LVS
of `signoff run signoff/integrator.toml --only drc,lvs`, extraction time of
`signoff extract` on this build).

| Cell | Box (um) | Area (um2) | Devices | DRC, LVS | Extraction |
|---|---|---|---|---|---|
| switches | 162.08 x 28.80 | 4667 | 32 NMOS, 24 PMOS, 4 Rr of 24 segments | clean, match | 1.0 s |
| cfbank | 24.59 x 18.70 | 460 | 14 NMOS, 11 PMOS | clean, match | 0.9 s |
| drivers | 4.46 x 14.20 | 63 | 2 NMOS, 2 PMOS | clean, match | 0.8 s |
| clockgen | 99.92 x 27.20 | 2718 | 9 NMOS, 9 PMOS, 2 rppd of 14 and 4 segments, 2 cap_cmim of 26 um | clean, match | 0.9 s |
| agnd | 162.04 x 133.02 | 21555 | 19 cap_cmim of 30 um in 5 columns, 3 rppd of 10, 10 and 70 segments | clean, match | 0.9 s |

The resistor check on the same build (`make checks`) reads the values listed
below. The sizer's table is measured at w = 1 um, where it agrees with the
kit's model. At 0.5 um the model's ends are twice as large and its sheet
1.2 % lower, so the long resistors read about 1 % under the sizer's value in
simulation. An ngspice operating point of single segments agrees with the
model column within 0.1 % (`tests/test_resistors.py`).

| Resistor | Segments | Drawn, sizer's table (kOhm) | Kit model (kOhm) | Sizer (kOhm) | Model against sizer |
|---|---|---|---|---|---|
| rr0 to rr3 | 22 | 324.17 | 321.93 | 322.69 | −0.24 % |
| rlong | 14 | 170.97 | 169.95 | 170.04 | −0.05 % |
| rshort | 4 | 42.72 | 42.51 | 42.51 | −0.01 % |
| rtop, rbottom | 10 | 600.65 | 594.32 | 600.00 | −0.95 % |
| rfilter | 70 | 4361.75 | 4315.59 | 4356.89 | −0.95 % |

The DC resistance from AGND to the divider, the filter resistor and the two
halves in parallel, is 4.613 MOhm in the kit's model at tt and 5.130 MOhm at
ss_hot. The sizer's greatest gate current of the input pair, 53.9 pA, moves
AGND by 0.277 mV through it at ss_hot, against a limit of 5 mV.

The reset switches add capacitance between SUM and their far sides, which
reach OUT through Rr. With SUM on the track nearest the NMOS row and VSS on
the track above it, `make checks` reads 4.26 fF from SUM to OUT and r0 to r3
in the switches cell (1.07 fF a switch, from the switch's own columns), and
4.26 fF from SUM to VSS. The first figure is about 0.24 % of the 2 pF group
at ff_cold, outside the sizer's gain-error budget of section 10.2, whose
routing share is 5 fF of top-level wiring. With the 3.72 um switches of the
previous sizing the cell read 6.08 fF.

`scripts/extracted_parts.py` runs the settle bench at tt with the extracted
switches cell in place of its subcircuit, beside the schematic run and a
schematic run whose switches carry the extracted devices' model setting
pre_layout=0. Droop and settling must lie within 10 % of the schematic run.
It takes 5 to 10 minutes on one core, so it runs outside CI, and its last run
is recorded in `doc/extracted_parts.rst`. With the 1 um reset switches,
droop reads 0.994 and the settling error 0.939 of the schematic figures, and
the full-scale settling error 0.995.

### 10.5 Floorplan and area

The sizer places the drawn box of each cell, as the Tcl writer's own layout
gives it (`tests/test_cells.py` holds it to the GDS), on the floorplan of
`erdis/layout/floorplan.py`, and the block's area is that floorplan's
bounding box. `erdis size` prints the box and each cell's place, and the
sizing holds them under `floorplan`. A column at the left holds the OTA on
top, mirrored so that its input pair and INN face the array, the switches
under it, and the clock generator, the Cf select bank and the drivers at its
foot, beside the array's bottom-plate pins. The capacitor array follows
across the SUM channel, and one VSS guard ring holds the column and the
array. The analog ground stands outside the ring, as high as the array. The
channels and the ring are listed below.

| Item | Width (um) | Holds |
|---|---|---|
| SUM channel | 10 | SUM on TopMetal1 between VSS shields, and the bottom-plate nets at its foot |
| Left channel | 8 | The OTA's OUT and VSS, VDDD, phi1, phi1d and sel1 to sel3 down the column |
| Port channel | 10 | The twelve ports along the bottom edge, with AGND and VDDA along it |
| Other channels | 5 | Between the cells of the column, and from the ring to the analog ground |
| Guard ring | 1, 1 from the cells | p+ tap ring on VSS around every cell with a terminal on SUM |
| Other edges | 2 | |

The floorplan refuses two cells that overlap, a cell that is missing or
placed twice, a SUM cell outside the ring, a cell across the ring, and a cell
past the box (`tests/test_floorplan.py`, which also holds the box of one
arrangement to a hand sum). The worst_load figures of this build are listed
below.

| Figure | Area (um2) |
|---|---|
| `area_ota_um2` | 12689 |
| `area_caparray_um2` | 23091 |
| `area_switches_um2` | 4667 |
| `area_cfbank_um2` | 460 |
| `area_drivers_um2` | 63 |
| `area_clockgen_um2` | 2718 |
| `area_agnd_um2` | 18209 |
| `area_channels_um2` | 16620 |
| `area_um2` | 78516, a box of 454.64 by 172.70 um |

The box is 1.9 % under the 80000 um2 limit. The column's width is the
switches cell's, 162.08 um against the OTA's 144.02 um, because the four
reset meanders lie in one row; the array's height, 156.70 um, sets the
block's height.

### 10.6 No-fill cover

The caparray, the OTA's input pair with its INN pin and route, and the
switches' devices on SUM with their SUM track and pin are covered by the
kit's no-fill layers, Metal1.nofill to TopMetal2.nofill, and Activ.nofill and
GatPoly.nofill where devices are, so that chip-level fill cannot add
capacitance to SUM that no extraction of the block holds. The writer draws
each cover through Magic's obstruction types, 1.0 um beyond the shapes it
covers, and writes it to `build/gds/PROFILE/CELL_nofill.gds`, in a cell
`CELL_nofill` in the cell's coordinates, and not into the cell's own GDS.
Read back from a cell's GDS, the kit's Magic takes the no-fill layers for
obstruction metal on the metal planes: with the cover inside the array's GDS
its extracted SUM-to-OUT wiring read 0.75 fF in place of 5.10 fF and its
SUM wiring to every other net 13.6 fF in place of 151 fF, and Activ.nofill
cut the switches' gate poly so that LVS failed. The sign-off run therefore
extracts the cells without the cover, `make checks` holds each cover to its
cell with `rules/nofill.py`, and the top assembly merges the covers after
extraction. This stands as a `tool:` row in `signoff/pending`.

