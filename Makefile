# ==============================================================================
# Makefile   Build, test and sign-off of Erdis designs
# ==============================================================================

PYTHON   ?= python3
VENV     ?= .venv
PROFILE  ?= worst_load
SEED     := seed/ota.yaml
export PDK      := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
DESIGN   := designs/$(PROFILE)
BENCH    := benches/$(PROFILE)
GDS      := build/gds/$(PROFILE)
ERDIS    := $(VENV)/bin/python -m erdis.cli

.PHONY: all install characterise timing render views gds lock test clean

all: install characterise render gds

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------

install: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	$(VENV)/bin/pip install --quiet --disable-pip-version-check --no-deps -e .
	touch $@

# ------------------------------------------------------------------------------
# Device tables
# ------------------------------------------------------------------------------
# The gm/ID tables and their plots are redone only when the kit's MOS models,
# the sweep template or the characteriser change.

KIT_MOS  := $(addprefix $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/, models/cornerMOSlv.lib \
            models/sg13g2_moslv_mod.lib models/sg13g2_moslv_parm.lib osdi/psp103.osdi)
TABLES   := build/gmid/.tables

characterise: $(TABLES)

$(TABLES): $(KIT_MOS) templates/gmid.sp.j2 erdis/characterise.py erdis/plot.py | install
	$(ERDIS) characterise --root build
	$(ERDIS) plot --root build
	touch $@

# Whole characterisation with one worker and with all, outside the tests
timing: install
	$(VENV)/bin/python scripts/time_characterise.py

# ------------------------------------------------------------------------------
# Netlists, Tcl and benches
# ------------------------------------------------------------------------------
# The build renders into build/render. The committed copies in designs/ and
# benches/ are refreshed by make views, and the sign-off run compares them.

BUILT    := build/render
RENDERED := $(BUILT)/$(DESIGN)/ota.spice $(BUILT)/$(DESIGN)/ota.tcl $(BUILT)/$(BENCH)/loop.sp \
            $(BUILT)/$(BENCH)/loop_cf8.sp $(BUILT)/$(BENCH)/swing.sp

render: $(RENDERED)

$(RENDERED) &: $(SEED) $(wildcard templates/*.j2) $(wildcard erdis/*.py) | install
	$(ERDIS) render $(SEED) --profile $(PROFILE) --root $(BUILT)

views: render
	mkdir -p $(DESIGN) $(BENCH)
	cp $(BUILT)/$(DESIGN)/* $(DESIGN)/
	cp $(BUILT)/$(BENCH)/* $(BENCH)/

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

gds: $(GDS)/ota.gds

$(GDS)/ota.gds: $(BUILT)/$(DESIGN)/ota.tcl
	mkdir -p $(GDS) build/magic
	rm -f $@
	cd build/magic && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(CURDIR)/$< < /dev/null > ota.log 2>&1 \
	    || { tail -20 ota.log; exit 1; }
	test -s $@

# ------------------------------------------------------------------------------
# Lock, tests and sign-off
# ------------------------------------------------------------------------------

# Copies the locked specification; CI compares with signoff lock instead.
lock:
	rsync -rl --exclude pending ../shared/lock/ .

test: all
	$(VENV)/bin/python -m pytest -q tests
	signoff run signoff/integrator.toml

clean:
	rm -rf build
