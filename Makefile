# winc build, tests and benches
SIGNOFF  ?= signoff
CONFIG   := signoff/winc.toml
CORE     := signoff/winc_core.toml
PDK_ROOT ?= /opt/pdk
KLAYOUT  ?= klayout
CORNER   ?= tt
PYTHON   ?= python3
export TMPDIR ?= /tmp

BENCHES := ota ota_headroom lshift supply system tuned offset nodes model

.PHONY: all build deps layout test tune plots signoff lock clean offset-200 mc thd $(BENCHES)

all: build

# PYTHON PACKAGES
build/.deps:
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest matplotlib
	touch $@

deps: build/.deps

# CONTROL LOGIC
build/ctrl/winc_ctrl.spice: rtl/winc_ctrl.sv flow/synth.tcl flow/spice_netlist.py
	mkdir -p build/ctrl
	yosys -q -l build/ctrl/synth.log -c flow/synth.tcl
	$(PYTHON) flow/spice_netlist.py build/ctrl/winc_ctrl.v $@

# LAYOUT OF THE CORE
build/layout/winc_core.gds: $(wildcard layout/*.py)
	mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/winc_core.py

layout: build/layout/winc_core.gds

build: build/ctrl/winc_ctrl.spice build/layout/winc_core.gds

# TESTS
test: build/.deps build
	$(PYTHON) -m pytest -q tests

# BENCHES
tune: build/.deps build
	$(SIGNOFF) sim $(CONFIG) tuned --corner $(CORNER)

$(BENCHES): build/.deps build
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# CROSSINGS OF THE SPECIFICATION'S RANGES, OUTSIDE CI
.PHONY: crossings
crossings: build/.deps build/layout/winc_core.gds
	$(PYTHON) benches/crossings.py --check

# LONG RECORDS, OUTSIDE CI (doc/records.rst)
# signoff sim's exit status is printed and not acted on, so that the summary lists failed samples too.
JOBS ?= 4

# Magic's extractions, for the model's runs outside signoff
EXTRACTED := build/extracted/winc_core.spice build/extracted/winc_ota_drawn.spice

build/extracted/%.spice: build/layout/winc_core.gds
	$(SIGNOFF) extract $(CONFIG) $*

mc: build/.deps $(EXTRACTED)
	$(PYTHON) benches/model_mc.py --jobs $(JOBS)
	$(PYTHON) doc/plot_mc.py

thd: build/.deps $(EXTRACTED)
	$(PYTHON) benches/model_thd.py --jobs $(JOBS)
	$(PYTHON) doc/plot_thd.py

offset-200: build/.deps build
	mkdir -p build/records
	$(SIGNOFF) sim $(CONFIG) offset --corner tt --samples 200 -j $(JOBS) --out build/records/offset200; \
	    echo "signoff sim exit status $$?"
	$(PYTHON) benches/offset_record.py build/records/offset200 --samples 200 --csv build/records/offset200.csv

# PLOTS, FROM THE TUNED BENCH OF THIS CORNER
plots: tune
	$(PYTHON) doc/plot_response.py $(CORNER)

# SIGN-OFF
lock:
	$(SIGNOFF) lock

signoff: build/.deps build
	$(SIGNOFF) run $(CORE)
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build

# CONTROL LOGIC BENCHES
.PHONY: ctrl_bench ctrl_reset ctrl_flow

ctrl_bench ctrl_reset ctrl_flow:
	$(SIGNOFF) sim $(CONFIG) $@
