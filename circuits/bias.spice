* Bias mirror with enable, one output set per residue amplifier
.subckt bias ibias en vdd vss ibn ibnc ibp ibpc

* enable inverter
XI1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Reference diode, 5 uA from the pin. It has no cascode, so that the pin
* takes its current at any supply level during a VDD ramp.
XN1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* cascode gate voltages
XP7 vnc pref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 vnc vnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN9 vpc ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP6 vpc vpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PMOS reference, 2 uA, left without a cascode so that vnc, which it
* feeds, cannot hold the mirror off at power-up
XN8 pref ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1 pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sunk outputs: 2 uA and 1 uA
XN3 ibp vnc n3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4 n3 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN5 ibpc vnc n5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN6 n5 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sourced outputs: 2 uA and 1 uA
XP2 ibn vpc p2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3 p2 pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP4 ibnc vpc p4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP5 p4 pref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down: mirror gates to the rails while EN is low
XS1 ibias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2 vnc enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS3 pref en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4 vpc en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias
