# Corner crossings: each block's shortest bench at the crossings of the
# specification's ranges, outside CI

CROSSINGS_JOBS ?= 2

.PHONY: crossings

crossings:
	$(SIGNOFF) run signoff/crossings.toml -j $(CROSSINGS_JOBS)
