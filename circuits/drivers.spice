* Retiming latches, switch gates, DAC decode and comparator control
.subckt drivers p1 p1e p2 p2e clkb samp cal amp last frc fp up dn tv tx bi bib bt btb bso bsob bfo bfob dpp_b dnp dpn_b dnn dz bfc hv hx xo xob cclk enm enb snorm szero splus_u sminus_u splus_d sminus_d vdd vss

* latch clocks
XK1 p1 p1_n vdd vss drivers_inv wn=0.5 wp=1
XK2 p2 p2_n vdd vss drivers_inv wn=0.5 wp=1

* latch A, transparent in phase 2
XLA1 samp p2 p2_n samp_a samp_a_n vdd vss drivers_latch
XLA2 cal p2 p2_n cal_a cal_a_n vdd vss drivers_latch
XLA3 amp p2 p2_n amp_a amp_a_n vdd vss drivers_latch
XLA4 last p2 p2_n last_a last_a_n vdd vss drivers_latch
XLA5 frc p2 p2_n frc_a frc_a_n vdd vss drivers_latch
XLA6 fp p2 p2_n fp_a fp_a_n vdd vss drivers_latch

* latch B, transparent in phase 1, fed from A
XLB1 samp_a p1 p1_n samp_b samp_b_n vdd vss drivers_latch
XLB2 amp_a p1 p1_n amp_b amp_b_n vdd vss drivers_latch
XLB3 last_a p1 p1_n last_b last_b_n vdd vss drivers_latch

* mode terms
XM1 samp_a_n last_a_n samp_last_a vdd vss drivers_nand2
XM2 amp_b_n last_b_n amp_last_b vdd vss drivers_nand2
XM3 samp_b_n amp_b_n samp_amp_b vdd vss drivers_nand2
XM4 amp_a_n last_a_n amp_last_a vdd vss drivers_nand2
XM5 samp_a_n amp_a_n samp_amp_a vdd vss drivers_nand2
XM6 samp_b_n last_b_n samp_last_b vdd vss drivers_nand2
XM7 samp_a_n cal_a input_a vdd vss drivers_nor2
XM8 samp_a_n cal_a_n tap_a vdd vss drivers_nor2

* top plates
XG1 p1e samp_last_a p2e amp_last_b tv_x vdd vss drivers_aoi22
XB1 tv_x tv vdd vss drivers_inv wn=1 wp=2
XG2 p2 samp_b p1 amp_a tx_x vdd vss drivers_aoi22
XB2 tx_x tx vdd vss drivers_inv wn=1 wp=2

* bottom plates, each with its complement for the transmission gates
XG3 p1 input_a bi_x vdd vss drivers_nand2
XB3 bi_x bi vdd vss drivers_inv wn=1 wp=2
XC3 bi bib vdd vss drivers_inv wn=1 wp=2
XG4 p1 tap_a bt_x vdd vss drivers_nand2
XB4 bt_x bt vdd vss drivers_inv wn=1 wp=2
XC4 bt btb vdd vss drivers_inv wn=1 wp=2
XG5 p2 samp_amp_b p1 last_a bso_x vdd vss drivers_aoi22
XB5 bso_x bso vdd vss drivers_inv wn=1 wp=2
XC5 bso bsob vdd vss drivers_inv wn=1 wp=2
XG6 p2 samp_amp_b p1 amp_last_a bfo_x vdd vss drivers_aoi22
XB6 bfo_x bfo vdd vss drivers_inv wn=1 wp=2
XC6 bfo bfob vdd vss drivers_inv wn=1 wp=2

* DAC decode
* The decisions change only while p1 is low, so one gated level per side can
* be active in phase 1 and the DAC switches of a side never overlap.
XD1 frc_a fp_a frc_a_n up pos_n vdd vss drivers_aoi22
XD2 pos_n pos vdd vss drivers_inv wn=0.5 wp=1
XD3 dn dn_n vdd vss drivers_inv wn=0.5 wp=1
XD4 frc_a dn_n neg vdd vss drivers_nor2
XD5 pos neg mid vdd vss drivers_nor2
XD6 p1 amp_a dac_n vdd vss drivers_nand2
XD7 dac_n dac vdd vss drivers_inv wn=0.5 wp=1
XD8 dac pos dnn_x vdd vss drivers_nand2
XB8 dnn_x dnn vdd vss drivers_inv wn=1 wp=2
XC8 dnn dpp_b vdd vss drivers_inv wn=1 wp=2
XD9 dac neg dnp_x vdd vss drivers_nand2
XB9 dnp_x dnp vdd vss drivers_inv wn=1 wp=2
XC9 dnp dpn_b vdd vss drivers_inv wn=1 wp=2
XG10 dac mid p2 last_b dz_x vdd vss drivers_aoi22
XB10 dz_x dz vdd vss drivers_inv wn=1 wp=2
XG11 p2 last_b bfc_x vdd vss drivers_nand2
XB11 bfc_x bfc vdd vss drivers_inv wn=1 wp=2

* hold capacitor and unity-gain reset
XG12 p1e samp_amp_a p2 samp_last_b hv_x vdd vss drivers_aoi22
XB12 hv_x hv vdd vss drivers_inv wn=1 wp=2
XG13 p2 amp_b p1 last_a hx_x vdd vss drivers_aoi22
XB13 hx_x hx vdd vss drivers_inv wn=1 wp=2
XG14 p1 samp_a p2 last_b xo_x vdd vss drivers_aoi22
XB14 xo_x xo vdd vss drivers_inv wn=1 wp=2
XC14 xo xob vdd vss drivers_inv wn=1 wp=2

* comparator clock and latch enables
* clkb leads p1e and p2e by 0.3 ns or more, so no_clock settles before the
* falling early phase could open a spurious window.
XE1 clkb last_a no_clock vdd vss drivers_nor2
XE2 p1e p2e no_clock window vdd vss drivers_nor3
XE3 window window_n vdd vss drivers_inv wn=0.5 wp=1
XE4 window_n cclk vdd vss drivers_inv wn=2 wp=4
XE5 clkb clkb_n vdd vss drivers_inv wn=0.5 wp=1
XE6 clkb_n enm vdd vss drivers_inv wn=1 wp=2
XE7 clkb_n last_a enb_n vdd vss drivers_nand2
XE8 enb_n enb vdd vss drivers_inv wn=1 wp=2

* threshold selects
XS1 last_b snorm vdd vss drivers_inv wn=1 wp=2
XS2 last_b_n up dn szero vdd vss drivers_nor3
XS3 last_b up select_up_n vdd vss drivers_nand2
XS4 select_up_n splus_u vdd vss drivers_inv wn=1 wp=2
XS5 select_up_n sminus_d vdd vss drivers_inv wn=1 wp=2
XS6 last_b dn select_dn_n vdd vss drivers_nand2
XS7 select_dn_n sminus_u vdd vss drivers_inv wn=1 wp=2
XS8 select_dn_n splus_d vdd vss drivers_inv wn=1 wp=2

* wire estimates, 10 fF on each net that runs to the MDAC switches
Cw1 tv vss 10f
Cw2 tx vss 10f
Cw3 bi vss 10f
Cw4 bib vss 10f
Cw5 bt vss 10f
Cw6 btb vss 10f
Cw7 bso vss 10f
Cw8 bsob vss 10f
Cw9 bfo vss 10f
Cw10 bfob vss 10f
Cw11 dpp_b vss 10f
Cw12 dnp vss 10f
Cw13 dpn_b vss 10f
Cw14 dnn vss 10f
Cw15 dz vss 10f
Cw16 bfc vss 10f
Cw17 hv vss 10f
Cw18 hx vss 10f
Cw19 xo vss 10f
Cw20 xob vss 10f
.ends drivers

* 0.5/1 um: inner gates with a few fF of load
* 1/2 um: about 0.3 ns edges into 40 fF
.subckt drivers_inv a y vdd vss wn=0.5 wp=1
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends drivers_inv

.subckt drivers_nand2 a b y vdd vss
XMNA y a m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB m b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends drivers_nand2

.subckt drivers_nor2 a b y vdd vss
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPA m a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB y b m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends drivers_nor2

* 3 um PMOS for the 20 to 30 fF of szero and the comparator clock
.subckt drivers_nor3 a b c y vdd vss
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNC y c vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPA m1 a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPB m2 b m1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPC y c m2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends drivers_nor3

* y = !(a1 & a2 | b1 & b2)
.subckt drivers_aoi22 a1 a2 b1 b2 y vdd vss
XMNA1 y a1 ma vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNA2 ma a2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB1 y b1 mb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB2 mb b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPA1 mp a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA2 mp a2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB1 y b1 mp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB2 y b2 mp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends drivers_aoi22

* transparent while en is high; q follows d, q_n is its complement
* The storage loop is x, q_n and fb. q leaves through its own inverter, so the
* next latch's input gate, which shares charge with q as it opens, cannot pull
* the loop: with q inside the loop, latch A of samp lost its state when latch B
* opened in the converter run at xtrtol = 7.
.subckt drivers_latch d en en_n q q_n vdd vss
XTN d en x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTP d en_n x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI1 x q_n vdd vss drivers_inv wn=0.5 wp=1
XI2 q_n fb vdd vss drivers_inv wn=0.5 wp=1
XFN fb en_n x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFP fb en x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XO q_n q vdd vss drivers_inv wn=0.5 wp=1
.ends drivers_latch
