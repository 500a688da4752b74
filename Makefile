# The kit is chosen here because the machine default (sky130A) breaks the kit's .spiceinit.
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

KUSP ?= kusp
PYTHON ?= python3
CONFIGURATIONS := prims mixer

.PHONY: all build views test unit signoff clean

all: build

build:
	$(KUSP) build mixer
	$(KUSP) build prims

# Refresh the committed SPICE views after a change to a generator; signoff's rebuilt
# check compares them with a fresh build.
views: build
	cp build/mixer/*.spice views/
	cp build/prims/*.spice views/prims/

unit:
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; \
	for configuration in $(CONFIGURATIONS); do \
		signoff run signoff/$$configuration.toml || status=1; \
	done; \
	exit $$status

test: build
	@status=0; \
	$(MAKE) --no-print-directory unit || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
