* a netlist without the amplifier core
.subckt bias ibias en vdd vss ibn ibnc ibp ibpc
XN1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
.ends bias
