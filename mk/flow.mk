# Logic: RTL to a routed GDS on sky130hd through the stock OpenROAD flow

.PHONY: flow

flow:
	flow/run.sh
