# Layout: the residue amplifier core from the kit's generators in Magic

MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_GDS := build/layout/ota_core.gds

.PHONY: layout
layout: $(LAYOUT_GDS)

# Magic exits with success even when the script stops on an error. The GDS
# is written last, so a run that stopped early leaves no GDS behind.
$(LAYOUT_GDS): layout/ota_core.tcl layout/draw.tcl mk/layout.mk
	rm -f $@
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ota_core.tcl \
		> build/layout/magic.log 2>&1 < /dev/null
	@test -f $@ || { tail -20 build/layout/magic.log; echo "Magic wrote no $@"; exit 1; }
