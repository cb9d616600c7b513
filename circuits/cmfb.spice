* Two-path DDA common-mode feedback with native followers
.subckt cmfb vop von vcm ibn ibnc ibp ibpc vpf vtc vdd vss

* native followers, 3.6 uA each on cascoded sinks, fast against the gate load
XF1 fsup vop fol_p vss sky130_fd_pr__nfet_03v3_nvt w=40 l=0.9 ad=11.6 as=11.6 pd=80.58 ps=80.58
XF2 fsup von fol_n vss sky130_fd_pr__nfet_03v3_nvt w=40 l=0.9 ad=11.6 as=11.6 pd=80.58 ps=80.58
XF3 fsup vcm fol_c vss sky130_fd_pr__nfet_03v3_nvt w=40 l=0.9 ad=11.6 as=11.6 pd=80.58 ps=80.58
XF4 fol_p ibnc fsk_p vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XF5 fol_n ibnc fsk_n vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XF6 fol_c ibnc fsk_c vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XF7 fsk_p ibn vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XF8 fsk_n ibn vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XF9 fsk_c ibn vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Native followers conduct at zero gate drive, so their drains are fed
* through a switch that opens when the bias block stops the currents.
XF10 fsup ibpc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* split dividers, 2 x 470 kOhm, halve level and swing
* double-width strips for matching and a short recovery at start-up
XR1 fol_p mid_p vss sky130_fd_pr__res_high_po w=0.69 l=1000
XR2 mid_p vss vss sky130_fd_pr__res_high_po w=0.69 l=1000
XR3 fol_n mid_n vss sky130_fd_pr__res_high_po w=0.69 l=1000
XR4 mid_n vss vss sky130_fd_pr__res_high_po w=0.69 l=1000
XR5 fol_c mid_c vss sky130_fd_pr__res_high_po w=0.69 l=1000
XR6 mid_c vss vss sky130_fd_pr__res_high_po w=0.69 l=1000

* The upper resistors are bypassed by a little more than the pair gate load,
* so the dividers form no pole and pass somewhat more than half the swing at
* high frequency. A smaller XC3 lets the pair tails move mid_c and costs
* common-mode loop gain.
* The bottom plates sit on the follower side, which drives them, so their
* substrate capacitance stays off the divider's high-impedance node.
XC1 mid_p fol_p sky130_fd_pr__cap_mim_m3_1 w=17 l=17
XC2 mid_n fol_n sky130_fd_pr__cap_mim_m3_1 w=17 l=17
XC3 mid_c fol_c sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* exact tail reference, 2.4 uA
XT1 tail_bias ibnc tail_sink vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2 tail_sink ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT3 tail_bias tail_bias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT4 tail_bias tail_bias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58

* exact tails, 2.4 uA each, two 48 um2 units at gm/Id of 7 for matching
XT5 tail_a tail_bias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT6 tail_a tail_bias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT7 tail_b tail_bias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT8 tail_b tail_bias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58

* exact pairs, 80 um2 devices for offset
* Each pair sits in its own n-well tied to its tail. With the wells at VDD
* the two tails sit at different levels at full swing, the body effect then
* differs between the pairs, and they no longer steer alike.
XD3 sense mid_p tail_a tail_a sky130_fd_pr__pfet_01v8_lvt w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
XD5 vtc mid_c tail_a tail_a sky130_fd_pr__pfet_01v8_lvt w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
XD6 sense mid_n tail_b tail_b sky130_fd_pr__pfet_01v8_lvt w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
XD8 vtc mid_c tail_b tail_b sky130_fd_pr__pfet_01v8_lvt w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58

* exact path mirror, 1:1, wide enough that sense sits near vtc
XL1 sense sense vss vss sky130_fd_pr__nfet_01v8 w=16 l=12 ad=4.64 as=4.64 pd=32.58 ps=32.58
XL2 vtc sense vss vss sky130_fd_pr__nfet_01v8 w=16 l=12 ad=4.64 as=4.64 pd=32.58 ps=32.58

* high-impedance DDA output integrates on 1 pF
XC4 vtc vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* Fast pairs on tails of their own. Taking the fast current from halves of
* the exact pairs would let the split ratio, which differs from pair to pair,
* act as a tail mismatch on the exact path.
XD1 tail_c ibp vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=1.5 nf=3 ad=2.61 as=2.61 pd=18.58 ps=18.58
XD2 tail_d ibp vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=1.5 nf=3 ad=2.61 as=2.61 pd=18.58 ps=18.58

* fast pairs near weak inversion, for 60 uS per side at ss_hot
XD4 fast mid_p tail_c vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XD9 dump mid_c tail_c vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XD7 fast mid_n tail_d vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XD10 dump mid_c tail_d vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* reference halves into a copy of the fast diode, for equal drain levels
XK8 dump dump vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fast path: fast pair current x4, less 4.7 uA, into the PMOS source diode
* XK6 is seven fingers of the ibp unit against three in each fast tail. The
* controlled tail of the OTA then idles at 13 to 16 uA over the corners, about
* four sigma of mismatch above cut-off.
XK1 fast fast vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK2 vpf fast vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK3 vpf fast vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK4 vpf fast vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK5 vpf fast vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK6 vpf ibp vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=1.5 nf=7 ad=6.09 as=6.09 pd=42.58 ps=42.58

* vpf diode, 2 um fingers like XM7 and XM8, so that the small gate area keeps
* the vpf pole clear of the common-mode crossover
XK7 vpf vpf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends cmfb
