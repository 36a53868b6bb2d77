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
