* StrongARM comparator with selectable threshold pairs and two SR latches
.subckt comparator inp inn r11 r10 r09 r08 r07 clk enm enb snorm szero splus sminus d b vdd vss

* StrongARM with one threshold pair per select
* Each select turns on its own threshold pair, whose gates sit on the ladder
* taps with no switch between. A switched threshold node would share its
* charge with the 1 pF taps at every select change and would see kickback
* through the switch resistance, which moved the trip point by 20 mV.
* Side a carries inp and thn, side b inn and thp, so outa falls first when
* inp - inn > thp - thn. Equal pairs at equal common mode trip exactly there.

* tail
XMT tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* signal pair, about 34 fF of gate each, behind an always-on copy of the
* select switch so that both kinds of pair see the same source resistance
* At W = 6 um the trip points at +-V/2 spread by 15 to 16 mV (one sigma) over
* mismatch and missed 60 mV at three sigma, so every pair is twice as wide.
XMS sig vdd tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1 xa inp sig vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2 xb inn sig vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58

* threshold pairs, same size as the signal pair
XSN norm snorm tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNA xa r08 norm vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNB xb r10 norm vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSZ zero szero tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XZA xa r09 zero vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58
XZB xb r09 zero vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSP plus splus tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPA xa r07 plus vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58
XPB xb r11 plus vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSM minus sminus tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA xa r11 minus vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMB xb r07 minus vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Mirror of the norm pair, never on. It gives xa and xb the same load from
* the pairs that are off, which the plus and minus pairs already do for each
* other. Without it the zero threshold trips 0.3 to 0.8 mV off.
XSD dummy vss tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDA xa r10 dummy vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58
XDB xb r08 dummy vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58

* cross-coupled pair
* w = 4 um, to cut the latch's share of the offset
XM5 outa outb xa vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6 outb outa xb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7 outa outb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM8 outb outa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* precharge
XM9 outa clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 outb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM11 xa clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12 xb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 17 fF MIM on each output. A regenerated output holds under 10 fC on its own,
* below ngspice's charge tolerance, and a long step elsewhere in the converter
* once converged with the latch flipped; the added charge makes the time-step
* control reject such a step. 25 fF slowed the decision enough to move the
* +-V/2 trip points by 20 mV at ss_hot.
XCA outa vss sky130_fd_pr__cap_mim_m3_1 w=2.77 l=2.77
XCB outb vss sky130_fd_pr__cap_mim_m3_1 w=2.77 l=2.77

* The output inverters switch near 0.6 V, so the common dip of both outputs
* early in a slow decision does not set and reset a latch at once.
XI1 outa deca vdd vss comparator_inv wn=1 wp=0.42
XI2 outb decb vdd vss comparator_inv wn=1 wp=0.42

* main latch d
XN1 deca enm setd_n vdd vss comparator_nand2
XN2 decb enm resetd_n vdd vss comparator_nand2
XN3 setd_n qd_n qd vdd vss comparator_nand2
XN4 resetd_n qd qd_n vdd vss comparator_nand2
XO1 qd_n d vdd vss comparator_inv wn=1 wp=2

* second-strobe latch b
XN5 deca enb setb_n vdd vss comparator_nand2
XN6 decb enb resetb_n vdd vss comparator_nand2
XN7 setb_n qb_n qb vdd vss comparator_nand2
XN8 resetb_n qb qb_n vdd vss comparator_nand2
XO2 qb_n b vdd vss comparator_inv wn=1 wp=2
.ends comparator

.subckt comparator_inv a y vdd vss wn=0.42 wp=0.84
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends comparator_inv

.subckt comparator_nand2 a b y vdd vss
XMNA y a m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNB m b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends comparator_nand2
