* Folded-cascode residue amplifier, fully differential
.subckt ota vip vin vop von ibn ibnc ibp ibpc vpf vtc vdd vss

* gate bias from the currents of the bias block
XB1 ibn ibnc nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB2 nbias ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB3 ibnc ibnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB4 ibp ibpc pbias vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* The sources on ibp (XM5, XM6 and the CMFB's XD1, XD2, XK6) are whole
* fingers of this 3/1.5 um diode. Its mismatch moves all of them at once and
* the controlled tail takes up the difference, so it is kept large.
XB5 pbias ibp vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=1.5 nf=3 ad=2.61 as=2.61 pd=18.58 ps=18.58
XB6 ibpc ibpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input pair, about 8.5 uA each, gm/Id about 21
XM1 fold_n vip tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2 fold_p vin tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Tail: a fixed 2 uA, the rest set by the slow CMFB path. The slow path
* must absorb the mismatch of the PMOS sources, the sinks and the fast
* path, which is several uA, so the fixed part is kept small.
XM3 tail ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 tail vtc vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* PMOS sources: fixed 12 uA, and about 9 uA driven by the fast CMFB path
XM5 fold_p ibp vdd vdd sky130_fd_pr__pfet_01v8 w=54 l=1.5 nf=18 ad=15.66 as=15.66 pd=108.58 ps=108.58
XM6 fold_n ibp vdd vdd sky130_fd_pr__pfet_01v8 w=54 l=1.5 nf=18 ad=15.66 as=15.66 pd=108.58 ps=108.58
XM7 fold_p vpf vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM8 fold_n vpf vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=6 ad=3.48 as=3.48 pd=24.58 ps=24.58

* PMOS cascodes, 12 uA
* L = 1 um doubles their gm*ro and takes the DC gain from 65 to 71 dB at tt;
* the fold pole still leaves 79 deg in the fastest configuration.
XM9 vop ibpc fold_p vdd sky130_fd_pr__pfet_01v8 w=48 l=1 nf=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
XM10 von ibpc fold_n vdd sky130_fd_pr__pfet_01v8 w=48 l=1 nf=2 ad=13.92 as=13.92 pd=96.58 ps=96.58

* NMOS cascodes and sinks, 12 uA
XM11 vop ibnc sink_p vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM12 von ibnc sink_n vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM13 sink_p ibn vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM14 sink_n ibn vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends ota
