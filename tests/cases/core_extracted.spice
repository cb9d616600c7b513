* ota_core, extracted by Magic
.subckt ota_core vip vin vop von svop svon vcm ibn ibnc ibp ibpc vdd vss
X0 xamp_tail vtc vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=2
X1 vss vtc xamp_tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.58 as=0.435 ps=3.29 w=3 l=2
X2 xamp_tail ibn vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X3 xamp_fold_n vip xamp_tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.5
X4 xamp_tail vin xamp_fold_p vss sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.58 as=0.435 ps=3.29 w=3 l=0.5
X5 xamp_fold_p vpf vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X6 vdd vpf xamp_fold_p vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.5
X7 xamp_fold_p vpf vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.5
X8 xamp_fold_n vpf vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X9 vdd vpf xamp_fold_n__1 vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.29
+ ps=2.29 w=2 l=0.5
X10 vdd vpf vpf vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.5
X11 xamp_fold_p ibp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1.5
X12 xamp_fold_p vpf vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X13 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0 ps=0 w=3 l=0.5
X14 xcmfb_fol_p svop xcmfb_fsup vss sky130_fd_pr__nfet_03v3_nvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.9
X15 vtc vss sky130_fd_pr__cap_mim_m3_1 l=22.36 w=22.36
X16 net_13_7_202_9 xcmfb_mid_p vss sky130_fd_pr__res_high_po_0p69 l=50
Cw0 xamp_tail vss 1.2e-15
Cw1 vpf xamp_fold_p 3.1e-16
.ends ota_core
