# The kit is chosen here because the machine default (sky130A) breaks the kit's .spiceinit.
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

# The project's Python environment. Signoff's faults rebuild with python3 -m kusp.cli, so
# the venv's bin comes first on PATH for every recipe.
VENV := .venv
PYTHON := $(CURDIR)/$(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
KUSP := $(PYTHON) -m kusp.cli
CONFIGURATIONS := prims mixer

SOURCES := $(shell find kusp -name '*.py') pyproject.toml
SIZING_SOURCES := $(shell find kusp/sizing -name '*.py') kusp/progress.py kusp/blocks/mixer.py signoff/mixer.limits.toml $(wildcard sizing/codes_ends.md sizing/two_tone_studies.md sizing/im3_split.md sizing/attempts.md sizing/ds_study.md sizing/floor_study.md sizing/wiring_study.md sizing/resistance_study.md sizing/shorting_study.md)

.PHONY: all build views codes split wiring shorting cputime test unit after trim check configurations clean

all: build

# ENVIRONMENT
$(VENV)/stamp: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e ".[test]"
	touch $@

# BUILD
# Each step reruns only when its inputs change; signoff's rebuilt check still compares
# the results with the committed views on every run.
build: build/sizing/mixer.toml build/mixer/stamp build/pex/mixer.spice build/prims/stamp build/rtl/trim_defaults.vh build/rtl/model/trim_reg.so

build/sizing/mixer.toml: $(SIZING_SOURCES) $(VENV)/stamp
	$(KUSP) size mixer

build/mixer/stamp: $(SOURCES) sizing/mixer.toml $(VENV)/stamp
	$(KUSP) build mixer
	touch $@

# The netlist that signoff runs the mixer's benches on: signoff's extraction of the drawn
# mixer, reduced by kusp.extract for the parasitics that signoff/mixer.toml gives the mixer cell.
build/pex/mixer.spice: build/mixer/stamp views/mixer.spice signoff/mixer.toml
	$(KUSP) extract mixer

build/prims/stamp: $(SOURCES) $(VENV)/stamp
	$(KUSP) build prims
	touch $@

build/rtl/trim_defaults.vh: kusp/trim.py sizing/mixer.toml $(VENV)/stamp
	$(PYTHON) -m kusp.trim $@

# The register's Verilator model for d_cosim, which the mixer's benches load their trim through.
build/rtl/model/trim_reg.so: rtl/trim_reg.v kusp/trim.py sizing/mixer.toml $(VENV)/stamp
	$(PYTHON) -m kusp.trim --model build/rtl/model

# Refresh the committed sizing, its report and the SPICE views after a change to a
# generator; signoff's rebuilt check compares them with a fresh build. The generators
# read the committed sizing, so a new sizing takes a second make views to reach the cells.
views: build
	cp build/sizing/mixer.toml sizing/mixer.toml
	cp build/sizing/sizing.md doc/sizing.md
	cp build/sizing/sizing_params.spice benches/sizing_params.spice
	cp build/rtl/trim_defaults.vh rtl/trim_defaults.vh
	cp build/mixer/*.spice build/mixer/*.lef build/mixer/*.sym views/
	cp build/prims/*.spice views/prims/

# The supply and cm_loop benches at the trim codes' ends and at two crossings, outside CI
# (about 4 minutes on 8 cores). Its table enters the sizing report at the next make views.
codes: build
	$(PYTHON) -m kusp.codes sizing/codes_ends.md

# The IM3 split study (whole circuit, ideal quad, ideal tail) at tt, ss_hot and ff_cold, outside
# CI (about 25 minutes on 8 cores). Its table enters the sizing report at the next make views.
split: build
	$(PYTHON) -m kusp.split sizing/im3_split.md

# The conv bench with lumped wiring capacitance at the mixer's nets, at tt and ss_hot, outside CI
# (about 5 minutes on 6 cores). Its table enters the sizing report at the next make views.
wiring: build
	$(PYTHON) -m kusp.wiring sizing/wiring_study.md

# The conv bench on signoff's "rc" extraction of the drawn mixer with the wiring resistance of
# one group of nets shorted at a time (supplies, tails, IF, gates, LO, all), at tt and ss_hot,
# outside CI (about an hour on 6 cores). Its table enters the sizing report at the next make views.
shorting: build
	$(PYTHON) -m kusp.shorting sizing/shorting_study.md

# The logging ngspice of the README's Times tables: with build/cputime first on PATH and
# NGSPICE_CPU_LOG set, every ngspice run appends its CPU seconds to that file.
cputime: $(VENV)/stamp
	$(PYTHON) -m kusp.cputime shim build/cputime

# TESTS
# The tests marked after_signoff compare figures of the mixer's signoff run with hand
# estimates and a second simulation, so make test runs them after that run.
unit: trim
	$(PYTHON) -m pytest -q -m "not after_signoff" tests

after:
	$(PYTHON) -m pytest -q -m after_signoff tests

# The trim register's Icarus bench, on the reset codes written from the committed sizing.
trim: build/rtl/trim_defaults.vh
	iverilog -g2005 -Wall -I build/rtl -o build/rtl/trim_reg_tb.vvp rtl/trim_reg_tb.v rtl/trim_reg.v
	vvp -n build/rtl/trim_reg_tb.vvp

check: build
	@$(MAKE) --no-print-directory configurations

# Own checks of every configuration, each followed by its one signoff run.
configurations:
	@status=0; \
	for configuration in $(CONFIGURATIONS); do \
		$(KUSP) check $$configuration || status=1; \
	done; \
	exit $$status

test: build
	@status=0; \
	$(MAKE) --no-print-directory unit || status=1; \
	$(MAKE) --no-print-directory configurations || status=1; \
	$(MAKE) --no-print-directory after || status=1; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
