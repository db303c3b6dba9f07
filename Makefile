# ==============================================================================
# Makefile   Build, test and sign-off of Erdis designs
# ==============================================================================

PYTHON   ?= python3
VENV     ?= .venv
PROFILE  ?= worst_load
export PDK      := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
DESIGN   := designs/$(PROFILE)
BENCH    := benches/$(PROFILE)
GDS      := build/gds/$(PROFILE)
ERDIS    := $(VENV)/bin/python -m erdis.cli
export PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all install characterise timing array size render views gds checks annotate compare crossings lock test clean

all: install characterise array size render gds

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
KIT_PASSIVE := $(addprefix $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/models/, cornerRES.lib \
            cornerCAP.lib resistors_mod.lib capacitors_mod.lib)
TABLES   := build/gmid/.tables

characterise: $(TABLES)

$(TABLES): $(KIT_MOS) $(KIT_PASSIVE) templates/gmid.sp.j2 templates/passives.sp.j2 \
           erdis/characterise.py erdis/plot.py | install
	$(ERDIS) characterise --root build
	$(ERDIS) plot --root build
	touch $@

# Whole characterisation with one worker and with all, outside the tests
timing: install
	$(VENV)/bin/python scripts/time_characterise.py

# ------------------------------------------------------------------------------
# Sizing, netlists, Tcl and benches
# ------------------------------------------------------------------------------
# The build sizes and renders into build/render. The committed copies in
# designs/ and benches/ are refreshed by make views, and the sign-off run
# compares the two.

BUILT    := build/render
SIZING   := $(BUILT)/$(DESIGN)/sizing.yaml
ANNOTATION := $(DESIGN)/annotation.yaml
WIRING   := build/array/$(PROFILE)/wiring.yaml
PROFILES := $(basename $(notdir $(wildcard profiles/*.yaml)))
ARRAYS   := $(addprefix build/array/, $(addsuffix /wiring.yaml, $(PROFILES)))
RENDERED := $(addprefix $(BUILT)/$(DESIGN)/, ota.spice ota.tcl integrator.spice caparray.tcl \
            switches.tcl cfbank.tcl drivers.tcl clockgen.tcl agnd.tcl) \
            $(addprefix $(BUILT)/$(BENCH)/, loop.sp loop_cf8.sp swing.sp supply.sp settle.sp clocks.sp \
            noise.sp transfer.sp transfer_cf4.sp transfer_cf6.sp transfer_cf8.sp offset.sp)

size: $(SIZING)

$(SIZING): profiles/$(PROFILE).yaml $(TABLES) $(WIRING) $(ANNOTATION) $(wildcard erdis/*.py) \
          $(wildcard erdis/layout/*.py) | install
	$(ERDIS) size $(PROFILE) --root $(BUILT) --tables build --annotation $(ANNOTATION)

# Candidate capacitor arrays of every profile, drawn and extracted, so that
# the sizer chooses the unit from extracted capacitance. Only the writer and
# the measurement redo them, and the sizer refuses a candidate whose unit the
# tables no longer give.
array: $(ARRAYS)

build/array/%/wiring.yaml: profiles/%.yaml $(TABLES) erdis/array_wiring.py erdis/wiring.py erdis/parts.py \
                           $(wildcard erdis/layout/*.py) | install
	$(ERDIS) array $* --root build --tables build

render: $(RENDERED)

$(RENDERED) &: $(SIZING) $(wildcard templates/*.j2) $(wildcard erdis/*.py) $(wildcard erdis/layout/*.py) | install
	$(ERDIS) render $(DESIGN)/sizing.yaml --base $(BUILT) --profile $(PROFILE) --root $(BUILT)

views: render
	mkdir -p $(DESIGN) $(BENCH)
	cp $(BUILT)/$(DESIGN)/* $(DESIGN)/
	cp $(BUILT)/$(BENCH)/* $(BENCH)/

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

CELLS    := ota caparray switches cfbank drivers clockgen agnd

gds: $(addprefix $(GDS)/, $(addsuffix .gds, $(CELLS)))

$(GDS)/%.gds: $(BUILT)/$(DESIGN)/%.tcl
	mkdir -p $(GDS) build/magic
	rm -f $@
	cd build/magic && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(CURDIR)/$< < /dev/null > $*.log 2>&1 \
	    || { tail -20 $*.log; exit 1; }
	test -s $@

# ------------------------------------------------------------------------------
# Own layout checks
# ------------------------------------------------------------------------------
# The guard ring and centroid rules read the GDS with KLayout. The wiring
# figure reads the capacitor array as signoff extracts it, and the resistor
# check reads each drawn rppd from its cell's extracted netlist. The
# annotation of the drawn cells is measured again into the build, where the
# sign-off run compares it with the committed one that the sizer read; its
# extraction of the switches serves the resistor check too.

RESISTIVE := switches clockgen agnd

checks: gds annotate
	$(PYTHON_EXE) rules/guard_ring.py $(GDS)/ota.gds ota --sum INN
	$(PYTHON_EXE) rules/guard_ring.py $(GDS)/caparray.gds caparray --sum SUM
	$(PYTHON_EXE) rules/guard_ring.py $(GDS)/switches.gds switches --sum SUM
	$(PYTHON_EXE) rules/nofill.py $(GDS)/ota.gds ota --sum INN --cover $(GDS)/ota_nofill.gds
	$(PYTHON_EXE) rules/nofill.py $(GDS)/caparray.gds caparray --sum SUM --cover $(GDS)/caparray_nofill.gds
	$(PYTHON_EXE) rules/nofill.py $(GDS)/switches.gds switches --sum SUM --cover $(GDS)/switches_nofill.gds
	$(PYTHON_EXE) rules/centroid.py $(GDS)/caparray.gds caparray --groups OUT,b1,b2,b3,refdrv
	signoff extract signoff/integrator.toml caparray clockgen agnd
	$(VENV)/bin/python -m erdis.wiring build/extracted/caparray.spice --sizing $(DESIGN)/sizing.yaml
	$(VENV)/bin/python -m erdis.wiring build/extracted/switches.spice --sizing $(DESIGN)/sizing.yaml \
	    --no-plates --joined r0,r1,r2,r3
	for cell in $(RESISTIVE); do \
	    $(VENV)/bin/python -m erdis.resistors build/extracted/$$cell.spice --sizing $(DESIGN)/sizing.yaml \
	        --part $$cell --tables build --model-tolerance 2 || exit 1; \
	done

annotate: gds
	signoff extract signoff/integrator.toml ota switches
	$(VENV)/bin/python -m erdis.annotate $(PROFILE) --root $(BUILT)

# ------------------------------------------------------------------------------
# Predicted figures against ngspice
# ------------------------------------------------------------------------------

compare: characterise | install
	$(ERDIS) compare $(PROFILE) --root build --tables build

# ------------------------------------------------------------------------------
# Crossing study
# ------------------------------------------------------------------------------
# Outside CI and make test. The study runs the committed benches on the
# schematic at the sign-off corners and the four crossings.

crossings: install
	$(ERDIS) crossings

# ------------------------------------------------------------------------------
# Lock, tests and sign-off
# ------------------------------------------------------------------------------

# Copies the locked specification; CI compares with signoff lock instead.
lock:
	rsync -rl --exclude pending ../shared/lock/ .

test: all checks
	$(VENV)/bin/python -m pytest -q tests -n auto
	signoff run signoff/integrator.toml

clean:
	rm -rf build
