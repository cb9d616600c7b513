* Two-path DDA common-mode feedback with native followers
.subckt cmfb vop von vcm ibn ibnc ibp ibpc vpf vtc vdd vss

* native followers, about 2 uA each on a cascoded sink
XF1 fsup vop fol_p vss sky130_fd_pr__nfet_03v3_nvt w=40 l=0.9 ad=11.6 as=11.6 pd=80.58 ps=80.58
XF2 fsup von fol_n vss sky130_fd_pr__nfet_03v3_nvt w=40 l=0.9 ad=11.6 as=11.6 pd=80.58 ps=80.58
XF3 fsup vcm fol_c vss sky130_fd_pr__nfet_03v3_nvt w=40 l=0.9 ad=11.6 as=11.6 pd=80.58 ps=80.58
XF4 fol_p ibnc fsk_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF5 fol_n ibnc fsk_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF6 fol_c ibnc fsk_c vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF7 fsk_p ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF8 fsk_n ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF9 fsk_c ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Native followers conduct at zero gate drive, so their drains are fed
* through a switch that opens when the bias block stops the currents.
XF10 fsup ibpc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* split dividers, 2 x 1 MOhm, halve level and swing
XR1 fol_p mid_p vss sky130_fd_pr__res_high_po w=0.35 l=1000
XR2 mid_p vss vss sky130_fd_pr__res_high_po w=0.35 l=1000
XR3 fol_n mid_n vss sky130_fd_pr__res_high_po w=0.35 l=1000
XR4 mid_n vss vss sky130_fd_pr__res_high_po w=0.35 l=1000
XR5 fol_c mid_c vss sky130_fd_pr__res_high_po w=0.35 l=1000
XR6 mid_c vss vss sky130_fd_pr__res_high_po w=0.35 l=1000

* The upper resistors are bypassed by about the DDA gate load, so the divider
* keeps its ratio past 1 MHz instead of forming a pole with 500 kOhm.
XC1 fol_p mid_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2 fol_n mid_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3 fol_c mid_c sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1

* DDA pairs, 40.8 um2 devices, on tails of about 4 uA. A tail mismatch
* between the pairs turns differential swing into CM error, so the tails
* are large. Each sense device is drawn as two halves with separate drains,
* one for the slow path and one for the fast path, so that the large slow
* mirror does not load the fast path.
XD1 tail_a ibp vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=1 nf=4 ad=6.38 as=6.38 pd=44.58 ps=44.58
XD2 tail_b ibp vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=1 nf=4 ad=6.38 as=6.38 pd=44.58 ps=44.58
XD3 sense mid_p tail_a vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3.4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XD4 fast mid_p tail_a vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3.4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XD5 vtc mid_c tail_a vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=3.4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XD6 sense mid_n tail_b vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3.4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XD7 fast mid_n tail_b vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3.4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XD8 vtc mid_c tail_b vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=3.4 ad=3.48 as=3.48 pd=24.58 ps=24.58

* slow path: large mirror, twice the sense current into the reference side;
* its matching sets the static CM error
XL1 sense sense vss vss sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XL2 vtc sense vss vss sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XL3 vtc sense vss vss sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58

* high-impedance DDA output integrates on 2 pF
XC4 vtc vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* fast path: half sense current x4, less 4 uA, into the PMOS source diode
XK1 fast fast vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK2 vpf fast vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK3 vpf fast vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK4 vpf fast vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK5 vpf fast vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK6 vpf ibp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XK7 vpf vpf vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends cmfb
