# OVERT make targets

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/overt.toml
CORNER ?= tt
CORNERS := tt,ss_cold,ff_hot
OUT := build/sim

BENCHES := harvest overdrive sensitivity pce field idle pgdet sink

.PHONY: test pytest signoff stages corners $(BENCHES)

# One bench at one corner, e.g. make harvest CORNER=ss_cold
$(BENCHES):
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) --out $(OUT)/$@

# Every bench at the three corners, figures only
corners:
	@mkdir -p build
	for bench in $(BENCHES); do \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNERS) --samples 0 --out $(OUT)/corners-$$bench || exit 1; \
	done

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
