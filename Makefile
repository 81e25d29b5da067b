PYTHON ?= python3
BENCHES = gain ac cmrr noise loop power aol neural startup headroom cin model wells
CROSSING_BENCHES = gain aol ac loop power headroom
CROSSING_CORNERS = ss_cold_lowrc,ff_hot_lowv,sf,fs,fs_hot
PLOT_RUN ?= build/signoff/channel/spec
PYTHON_EXE ?= $(PYTHON)

.PHONY: tables size netlists sim test signoff layout extracted crossings model area plots

tables:
	$(PYTHON) -m mbf.tables --out build/tables

size: tables
	$(PYTHON) -m mbf.size --tables build/tables

netlists:
	$(PYTHON) circuit/mbf_feedback.py

sim: extracted
	for bench in $(BENCHES); do signoff sim signoff/channel.toml $$bench --corner tt || exit 1; done

test: tables
	$(PYTHON) -m pytest -q tests

signoff: extracted
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

crossings: extracted
	$(PYTHON) -m mbf.crossings build/layout/mbf_ota_merged.spice build/crossings/mbf_ota_merged.spice
	status=0; \
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 --out build/crossings/corners || status=1; \
	signoff sim crossings/crossings.toml cmrr --corner tt --samples 0 -D merged=build/crossings/mbf_ota_merged.spice --out build/crossings/junctions || status=1; \
	exit $$status

layout:
	$(PYTHON) layout/mbf_ota.py --out build/layout/mbf_ota.gds

extracted: layout
	signoff extract signoff/ota.toml -D merged= -j 2 --out build/signoff/extract
	$(PYTHON) -m mbf.fingers build/extracted/mbf_ota.spice build/layout/mbf_ota_merged.spice --schematic circuit/mbf_ota.spice
	$(PYTHON) -m mbf.wells build/layout/mbf_ota.gds build/extracted/mbf_ota.spice build/layout/mbf_ota_wells.spice --work build/wells

model:
	signoff sim signoff/channel.toml model --corner tt --out build/model
	$(PYTHON) -m mbf.model --parameters build/model/spec/model/tt/parameters.json --record build/model/record.dat

area:
	$(PYTHON) -m mbf.area build/signoff/ota/report.json

plots: layout
	$(PYTHON) -m mbf.plots $(PLOT_RUN)
	$(PYTHON_EXE) layout/picture.py --width 320
