* Reference ladder, taps every 0.1 V between VREFP and VREFN
.subckt ladder vrefp vrefn r11 r10 r09 r08 r07 vss

* segments: 8 x 50k, about 2 uA at 0.8 V
* res_high_po at w = 0.35 um is about 2.3 kOhm per square with its heads
XR1 vrefp r12 vss sky130_fd_pr__res_high_po w=0.35 l=53
XR2 r12 r11 vss sky130_fd_pr__res_high_po w=0.35 l=53
XR3 r11 r10 vss sky130_fd_pr__res_high_po w=0.35 l=53
XR4 r10 r09 vss sky130_fd_pr__res_high_po w=0.35 l=53
XR5 r09 r08 vss sky130_fd_pr__res_high_po w=0.35 l=53
XR6 r08 r07 vss sky130_fd_pr__res_high_po w=0.35 l=53
XR7 r07 r06 vss sky130_fd_pr__res_high_po w=0.35 l=53
XR8 r06 vrefn vss sky130_fd_pr__res_high_po w=0.35 l=53

* Tap decoupling, 0.5 pF each on the used taps. It matches the 0.5 pF on
* the residue nodes, so a comparator's kickback dips its signal and
* threshold gates alike. With 1 pF the +-V/2 trip points moved more than
* 20 mV at the fast, hot corner crossings.
XC11 r11 vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC10 r10 vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC09 r09 vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC08 r08 vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC07 r07 vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
.ends ladder
