PYTHON ?= python3
BENCHES = gain ac cmrr noise loop power aol neural startup

.PHONY: tables size netlists sim test signoff layout crossings plots

tables:
	$(PYTHON) -m mbf.tables --out build/tables

size: tables
	$(PYTHON) -m mbf.size --tables build/tables

netlists:
	$(PYTHON) circuit/mbf_feedback.py

sim:
	for bench in $(BENCHES); do signoff sim signoff/channel.toml $$bench --corner tt || exit 1; done

test: tables
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/channel.toml

layout:
	$(PYTHON) layout/mbf_ota.py --out build/layout/mbf_ota.gds

crossings plots:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@exit 1
