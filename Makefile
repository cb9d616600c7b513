# Llacyra: make sim runs the whole converter at tt; make test is CI

PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
HALF := $(shell echo $$(( ($(JOBS) + 1) / 2 )))

.PHONY: all sim test pytest signoff-adc signoff-review clean
all: logic

include mk/logic.mk

sim: logic
	$(SIGNOFF) sim signoff/adc.toml adc_dc --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

# The two configurations run side by side, each on half the cores, so that
# their whole-converter runs start together.
test: logic logic-test pytest
	$(MAKE) -j2 --output-sync=target signoff-adc signoff-review
	cat signoff/pending

signoff-adc:
	$(SIGNOFF) run signoff/adc.toml -j $(HALF)

signoff-review:
	$(SIGNOFF) run signoff/review.toml -j $(HALF)

clean:
	rm -rf build
