# The kit is chosen here because the machine default (sky130A) breaks the kit's .spiceinit.
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

PYTHON ?= python3
KUSP ?= $(PYTHON) -m kusp.cli
CONFIGURATIONS := prims mixer

.PHONY: all build views test unit trim check configurations clean

all: build

build:
	$(KUSP) size mixer
	$(KUSP) build mixer
	$(KUSP) build prims
	$(PYTHON) -m kusp.trim build/rtl/trim_defaults.vh

# Refresh the committed sizing, its report and the SPICE views after a change to a
# generator; signoff's rebuilt check compares them with a fresh build. The generators
# read the committed sizing, so a new sizing takes a second make views to reach the cells.
views: build
	cp build/sizing/mixer.toml sizing/mixer.toml
	cp build/sizing/sizing.md doc/sizing.md
	cp build/sizing/sizing_params.spice benches/sizing_params.spice
	cp build/rtl/trim_defaults.vh rtl/trim_defaults.vh
	cp build/mixer/*.spice views/
	cp build/prims/*.spice views/prims/

unit: trim
	$(PYTHON) -m pytest -q tests

# The trim register's Icarus bench, on the reset codes written from the committed sizing.
trim:
	$(PYTHON) -m kusp.trim build/rtl/trim_defaults.vh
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
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
