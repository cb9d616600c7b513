* Two-phase non-overlapping clock with early phases
.subckt phases clk vdd vss clkb p1 p1e p2 p2e

* clock input and buffered copy
XIN clk nclk vdd vss phases_inv wn=1 wp=2
* clkb drives up to 200 fF, about 0.3 ns edges
XCK nclk clkb vdd vss phases_inv wn=4 wp=8

* The early phases are gated from clkb itself, two stages later, so clkb
* always changes before p1e or p2e falls.
XG1 clkb ngate vdd vss phases_inv wn=0.5 wp=1
XG2 ngate gate vdd vss phases_inv wn=0.5 wp=1

* phase 1: opens 4 ns after p2 has fallen
XE1 ngate q2 e1 vdd vss phases_nor2 wn=0.5 wp=2
XA1 e1 ne1 vdd vss phases_inv wn=1 wp=2
XA2 ne1 p1e vdd vss phases_inv wn=4 wp=8
XL1 e1 l1 vdd vss phases_lead
XO1 e1 l1 np1 vdd vss phases_nor2 wn=1 wp=4
XO2 np1 p1 vdd vss phases_inv wn=4 wp=8
XD1 p1 q1 vdd vss phases_gap

* phase 2: mirror of phase 1
XE2 gate q1 e2 vdd vss phases_nor2 wn=0.5 wp=2
XA3 e2 ne2 vdd vss phases_inv wn=1 wp=2
XA4 ne2 p2e vdd vss phases_inv wn=4 wp=8
XL2 e2 l2 vdd vss phases_lead
XO3 e2 l2 np2 vdd vss phases_nor2 wn=1 wp=4
XO4 np2 p2 vdd vss phases_inv wn=4 wp=8
XD2 p2 q2 vdd vss phases_gap
.ends phases

.subckt phases_inv a y vdd vss wn=0.5 wp=1
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends phases_inv

.subckt phases_nor2 a b y vdd vss wn=0.5 wp=2
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMPA m a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB y b m vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends phases_nor2

* The kit delay cells give 0.15 to 0.5 ns each, so a 3 or 4 ns step would
* take eight or more of them. A poly resistor into a MIM capacitor gives the
* step with two inverters, and R and C track each other better over corners
* than gate delays do.

* lead: about 3.3 ns, tau = 20k x 200 fF with the driver
.subckt phases_lead a y vdd vss
XDR a n1 vdd vss phases_inv wn=1 wp=2
XR n1 n2 vss sky130_fd_pr__res_high_po w=0.35 l=17.5
XC n2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XS n2 y vdd vss phases_inv wn=0.5 wp=1
.ends phases_lead

* gap: about 4 ns, tau = 23k x 200 fF with the driver
.subckt phases_gap a y vdd vss
XDR a n1 vdd vss phases_inv wn=1 wp=2
XR n1 n2 vss sky130_fd_pr__res_high_po w=0.35 l=20.5
XC n2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XS n2 y vdd vss phases_inv wn=0.5 wp=1
.ends phases_gap
