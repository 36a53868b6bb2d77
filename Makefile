# sopra-delay: build, tests and sign-off (run from the project root)

SIGNOFF ?= signoff
PYTHON ?= python3
SETTLE_CYCLES ?= 15

include mk/cosim.mk

.PHONY: all test signoff clean

all: cosim

test:
	$(PYTHON) -m pytest -q tests

signoff: cosim
	$(SIGNOFF) run signoff/sopra_delay.toml

clean: cosim-clean
	rm -rf build/signoff

# operating-point and device figures for the design notes, at every corner
.PHONY: characterise
characterise:
	for corner in tt ss_cold ff_hot; do \
	  $(SIGNOFF) sim signoff/sopra_delay.toml headroom --corner $$corner | head -n 1; \
	  $(SIGNOFF) sim signoff/sopra_delay.toml devices --corner $$corner | head -n 1; \
	done

# datasheet curves from the last sign-off run
.PHONY: figures
figures:
	$(PYTHON) doc/plots.py --run build/signoff/sopra_delay/spec --out doc/figures
