# Llacyra: make sim runs the whole converter at tt; make test is CI

PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
HALF := $(shell echo $$(( ($(JOBS) + 1) / 2 )))

.PHONY: all sim test pytest signoff-adc signoff-review signoff-ota-core clean
all: logic layout

include mk/logic.mk
include mk/layout.mk
include mk/crossings.mk
include mk/flow.mk
include mk/model.mk

sim: logic layout
	$(SIGNOFF) sim signoff/adc.toml adc_dc --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

# The converter's configuration takes half the cores for its four
# whole-converter runs; the review and the drawn core share the rest.
test: logic layout logic-test pytest
	$(MAKE) -j3 --output-sync=target signoff-adc signoff-review signoff-ota-core
	cat signoff/pending

signoff-adc:
	$(SIGNOFF) run signoff/adc.toml -j $(HALF)

signoff-review:
	$(SIGNOFF) run signoff/review.toml -j $(HALF)

signoff-ota-core:
	$(SIGNOFF) run signoff/ota_core.toml -j 1

clean:
	rm -rf build
