# OVERT make targets

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/overt.toml
CORNER ?= tt
CORNERS := tt,ss_cold,ff_hot
JOBS ?= $(shell nproc)
RF_JOBS ?= 6
MARGIN_JOBS ?= 2
CROSSING_JOBS ?= 3
OUT := build/sim

BENCHES := harvest overdrive sensitivity pce field idle pgdet pgstart sink turnon clamploop fallback clamp_idle

.PHONY: test pytest signoff stages corners rf-compare rf-states margin crossings mismatch turnon_weak pglow macro_start $(BENCHES)

# One bench at one corner, e.g. make harvest CORNER=ss_cold
$(BENCHES):
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) --out $(OUT)/$@

# Clamp turn-on at the weakest power that reaches the set point, about 11 CPU minutes a corner
turnon_weak:
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) --out $(OUT)/$@

# Whole-macro cold start from 0 V at -10 dBm into 5 uA, about 15 CPU minutes at tt
macro_start:
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) --out $(OUT)/$@

# Detector below its working range, with VDDT at 0 V and at both ends of its range
pglow:
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) --at vdd=0,1.62,1.98 --out $(OUT)/$@

# Every bench at the three corners, with the figures kept in doc/corners.txt
# It exits non-zero when a figure misses, also at a corner that its row does not name.
corners:
	@mkdir -p $(OUT)
	@echo "Figures of every bench at tt, ss_cold and ff_hot, on the schematic. Written by make corners on $$(date -u +%F)." > $(OUT)/corners.txt
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) --corner $(CORNERS) -j $(JOBS) --out $(OUT)/corners | tee -a $(OUT)/corners.txt; \
		status=$$?; cp $(OUT)/corners.txt doc/corners.txt; exit $$status

# Stage count and chain device study, recorded in doc/stages.rst
stages:
	$(PYTHON) tools/stages.py run

pytest:
	$(PYTHON) -m pytest -v tests

# Sign-off of every configuration in signoff/
signoff:
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

test: pytest signoff

# Short RF runs against the long ones, recorded in doc/rf_runs.rst
rf-compare:
	$(PYTHON) tools/rf_compare.py --jobs $(RF_JOBS)

# Settled starting states of harvest, overdrive and field, written to benches/rf_states.inc
rf-states:
	$(PYTHON) tools/rf_states.py --jobs $(RF_JOBS)

# Lowest input power that holds the headline at each corner, recorded in doc/margin.rst
# It takes about 60 CPU minutes, two runs at a time unless MARGIN_JOBS says otherwise.
margin:
	SIGNOFF=$(SIGNOFF) $(PYTHON) tools/margin.py --jobs $(MARGIN_JOBS)

# Each block's shortest bench at the crossing corners, recorded in doc/crossings.rst
# ONLY=block or a list such as pgdet,turnon runs some of them; the record keeps the others' logs.
crossings:
	$(PYTHON) tools/crossings.py crossings --jobs $(CROSSING_JOBS) $(if $(ONLY),--benches $(ONLY))

# harvest and overdrive under mismatch at ss_cold, recorded in doc/mismatch.rst
mismatch:
	$(PYTHON) tools/crossings.py mismatch --jobs $(CROSSING_JOBS) $(if $(ONLY),--benches $(ONLY))
