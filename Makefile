# Llacyra: make sim runs the whole converter at tt; make test is CI

PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all sim test pytest signoff clean
all: logic

include mk/logic.mk

sim: logic
	$(SIGNOFF) sim signoff/adc.toml adc_dc --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

test: logic logic-test pytest
	$(SIGNOFF) run signoff/adc.toml
	cat signoff/pending

clean:
	rm -rf build
