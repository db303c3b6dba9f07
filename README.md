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
| `make` | Installs Erdis into `.venv`, renders the worst_load netlists, Tcl and benches into `build/render`, and draws `build/gds/worst_load/ota.gds` with Magic |
| `make test` | Runs the pytest tests and then `signoff run signoff/integrator.toml` |

`make views` copies the rendered netlists, Tcl and benches over the committed
ones in `designs/` and `benches/`. The sign-off run compares the two, so run it
after every change of the seed sizing or a template.

## 2. Tools

The project needs the tools listed below on the PATH, and the IHP SG13G2 kit
under `$PDK_ROOT` (default `/opt/pdk`).

| Tool | Used for |
|---|---|
| Python 3.11 | Erdis itself, with Jinja2, PyYAML and NumPy from `requirements.txt` |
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
| `doc/` | Design review table |

The locked specification is copied from the shared lock with `make lock`.
