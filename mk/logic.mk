# Logic: d_cosim model and Icarus benches

LOGIC_SOURCES := $(wildcard rtl/*.sv)
LOGIC_MODEL := build/logic/llacyra_cosim.so
LOGIC_WORK := build/logic/verilator

.PHONY: logic logic-test

logic: $(LOGIC_MODEL)

# vlnggen names its library after a .v source. With only .sv sources it
# writes ".so", which is renamed. Flops start at zero (--x-initial 0), which
# is the reset state, and ngspice returns success even when the build fails,
# so the library is checked for.
$(LOGIC_MODEL): $(LOGIC_SOURCES) mk/logic.mk
	rm -rf $(LOGIC_WORK) $@
	mkdir -p $(LOGIC_WORK)
	cd $(LOGIC_WORK) && ngspice vlnggen -- --top-module llacyra_cosim --x-initial 0 \
		$(addprefix $(CURDIR)/,$(LOGIC_SOURCES)) > vlnggen.log 2>&1 || true
	@test -f $(LOGIC_WORK)/.so || { cat $(LOGIC_WORK)/vlnggen.log; \
		echo "vlnggen built no library"; exit 1; }
	mv $(LOGIC_WORK)/.so $@

logic-test:
	tests/logic/run.sh
