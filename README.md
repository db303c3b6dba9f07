# Erdis

Erdis sizes switched-capacitor readouts for capacitive sensors on the IHP
SG13G2 process at 1.2 V. It renders ngspice netlists and benches from Jinja2
templates, writes the Magic Tcl that draws each cell, and hands the result to
the sign-off run. The first block is the two-stage Miller OTA of the charge
integrator.

## 1. Set-up and use

Two commands do all the work on a fresh machine.

| Command | Does |
|---|---|
| `make` | Installs Erdis into `.venv`, writes the gm/ID tables and their charts into `build/gmid`, renders the worst_load netlists, Tcl and benches into `build/render`, and draws `build/gds/worst_load/ota.gds` with Magic |
| `make test` | Runs the pytest tests and then `signoff run signoff/integrator.toml` |
| `make timing` | Runs the whole characterisation with one worker and with all, and prints both times |

`make views` copies the rendered netlists, Tcl and benches over the committed
ones in `designs/` and `benches/`. The sign-off run compares the two, so run it
after every change of the seed sizing or a template.

## 2. Tools

The project needs the tools listed below on the PATH, and the IHP SG13G2 kit
under `$PDK_ROOT` (default `/opt/pdk`).

| Tool | Used for |
|---|---|
| Python 3.11 | Erdis itself, with Jinja2, PyYAML, NumPy and Matplotlib from `requirements.txt` |
| ngspice | Benches and the tests that run them |
| Magic | Layout from the generated Tcl, extraction |
| KLayout, Netgen | DRC and LVS inside the sign-off run |
| signoff | The project's sign-off command |

Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`, which CI
prints at the end of every run.

## 3. Layout of the repository

| Path | Holds |
|---|---|
| `erdis/` | The Python package |
| `templates/` | Jinja2 netlists and benches |
| `seed/ota.yaml` | Seed sizing of the OTA with its hand calculations, until the sizer exists |
| `designs/worst_load/` | Generated netlist and Magic Tcl, committed |
| `benches/worst_load/` | Generated benches that the sign-off run reads, committed |
| `signoff/` | Sign-off configuration, the locked specification and the pending list |
| `tests/` | pytest tests, with own inputs in `tests/cases` |
| `scripts/` | The characterisation timing script |
| `doc/` | Design review table |

The locked specification is copied from the shared lock with `make lock`.

## 4. Device tables

`erdis characterise` sweeps sg13_lv_nmos and sg13_lv_pmos in ngspice, one run
for each corner, device and L, and writes `build/gmid/CORNER/DEVICE.csv`.
`erdis plot` draws each table into a PNG beside it. The tables are build
products and are not committed. Make redoes them only when the kit's MOS
models, `templates/gmid.sp.j2` or the characteriser change.

The sweep covers the conditions listed below.

| Item | Values |
|---|---|
| Corners | tt (27 C), ss_hot (ss, 85 C), ff_cold (ff, −20 C), and for the crossing study ss_cold (ss, −20 C) and ff_hot (ff, 85 C) |
| L | 0.13, 0.18, 0.25, 0.35, 0.5, 0.7, 1, 1.4, 2, 3, 5, 7 and 10 um |
| W | One finger of 4 um |
| Vgs | 0 to 1.2 V in 10 mV steps, source and bulk at 0 |
| Vds | 0.6 V, with 0.58 V and 0.62 V for gds |

Each row holds the columns listed below. PMOS values are magnitudes.

| Column | Quantity |
|---|---|
| `l_um`, `vgs_v` | Drawn L and gate-source voltage |
| `id_a`, `gm_s`, `gds_s` | Drain current, gm from the model, gds from the two outer drain voltages |
| `cgg_f` | Gate capacitance, overlaps included |
| `gm_id`, `id_w_ua_um`, `gm_gds` | gm/ID, current density and intrinsic gain |
| `ft_hz` | gm/(2π·Cgg) |
| `vth_v`, `vdsat_v` | Threshold and saturation voltage from the model |

`characterise.lookup` interpolates a column at a given gm/ID and L. Along each
curve it is linear in gm/ID, on the strong-inversion side where gm/ID falls as
Vgs rises. Between two swept L it is linear in log L and in the log of the
value, because fT goes nearly as 1/L² and ID/W as 1/L. It refuses an L or a
gm/ID outside the swept range. Under a drain
current density of 1e-4 uA/um the model can give gm or gds of either sign
(the PMOS at ss_cold does at Vgs = 0), and those points are kept as simulated.

The runner gives each ngspice run its own folder under `build/runs`, with
the kit's `.spiceinit` and one thread, and shares the cores among runs
(`--workers`, by default every core that the process may use). Transient op is
switched off, so an operating point that Newton iteration, gmin stepping and
source stepping cannot find ends the run at once instead of running on. A run
that fails, writes no output or writes a line that does not parse stops the
batch with the name of its folder.
