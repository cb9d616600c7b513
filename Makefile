# Llacyra: make sim runs the whole converter at tt; make test is CI

PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)

.PHONY: all sim test pytest clean
all: logic

include mk/logic.mk

sim: logic
	$(SIGNOFF) sim signoff/adc.toml adc_dc --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

# the review's own rows run second, so a failed specification row stops CI first
test: logic logic-test pytest
	$(SIGNOFF) run signoff/adc.toml -j $(JOBS)
	$(SIGNOFF) run signoff/review.toml -j $(JOBS)
	cat signoff/pending

clean:
	rm -rf build
