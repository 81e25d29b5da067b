PYTHON ?= python3
BENCHES = gain ac cmrr noise loop power aol neural startup headroom cin model wells
CROSSING_BENCHES = gain aol ac loop power headroom recovery settle
CROSSING_CORNERS = ss_cold_lowrc,ff_hot_lowv,sf,fs,fs_hot
PLOT_RUN ?= build/signoff/channel/spec
PYTHON_EXE ?= $(PYTHON)
PYTHON_PACKAGES = numpy pytest gdstk matplotlib
PIP_INSTALL = $(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check
TEST_TOOLS = ngspice patch
SIM_TOOLS = ngspice magic netgen klayout signoff

.PHONY: packages test-tools sim-tools tables size netlists sim test signoff layout extracted crossings model area plots docs

# SET-UP
# A Debian system Python refuses plain pip installs, so the install is retried with its override.
packages:
	@$(PYTHON) -c "import numpy, pytest, gdstk, matplotlib" 2>/dev/null || { \
	    echo "installing $(PYTHON_PACKAGES) for $(PYTHON)"; \
	    $(PIP_INSTALL) $(PYTHON_PACKAGES) || $(PIP_INSTALL) --break-system-packages $(PYTHON_PACKAGES); }

test-tools:
	@sh .ci/tools $(TEST_TOOLS)

sim-tools:
	@sh .ci/tools $(SIM_TOOLS)

# BUILDS AND RUNS

tables: packages
	$(PYTHON) -m mbf.tables --out build/tables

size: tables
	$(PYTHON) -m mbf.size --tables build/tables

netlists:
	$(PYTHON) circuit/mbf_feedback.py

sim: sim-tools extracted
	for bench in $(BENCHES); do signoff sim signoff/channel.toml $$bench --corner tt || exit 1; done

test: test-tools tables
	$(PYTHON) -m pytest -q tests

# Each run records its commit beside its report, for make docs and make plots.
signoff: sim-tools extracted
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    signoff run $$config || exit 1; \
	    git describe --always --dirty > build/signoff/$$(basename $$config .toml)/commit; \
	done

crossings: extracted
	$(PYTHON) -m mbf.crossings build/layout/mbf_ota_merged.spice build/crossings/mbf_ota_merged.spice
	status=0; \
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 --out build/crossings/corners || status=1; \
	signoff sim crossings/crossings.toml cmrr --corner tt --samples 0 -D merged=build/crossings/mbf_ota_merged.spice --out build/crossings/junctions || status=1; \
	exit $$status

layout: packages
	$(PYTHON) layout/mbf_ota.py --out build/layout/mbf_ota.gds

extracted: layout
	signoff extract signoff/ota.toml -D merged= -j 2 --out build/signoff/extract
	$(PYTHON) -m mbf.fingers build/extracted/mbf_ota.spice build/layout/mbf_ota_merged.spice --schematic circuit/mbf_ota.spice
	$(PYTHON) -m mbf.wells build/layout/mbf_ota.gds build/extracted/mbf_ota.spice build/layout/mbf_ota_wells.spice --work build/wells

model: packages
	signoff sim signoff/channel.toml model --corner tt --out build/model
	$(PYTHON) -m mbf.model --parameters build/model/spec/model/tt/parameters.json --record build/model/record.dat

area: packages
	$(PYTHON) -m mbf.area build/signoff/ota/report.json

plots: layout
	$(PYTHON) -m mbf.plots $(PLOT_RUN)
	$(PYTHON_EXE) layout/picture.py --width 320

docs: packages
	$(PYTHON) -m mbf.docs --runs build/signoff
