Llacyra whole converter: eight DC inputs, codes and supply power
.include ../circuits/adc_channel.spice
.include ../circuits/adc.spice

.param tclk = {1/2.75meg}
* first normal frame: reset release, two synchroniser clocks, four idle clocks, one calibration pair
.param first = 39
.param tstop = {(first + 8*11 + 1.75)*tclk}

* eight differential inputs from -0.72 V to +0.72 V, each changed mid-frame
.param vcm0 = 0.9
.param vstep = {1.44/7}

* supply
Vsup vdd 0 {vdd}

* references through 50 Ohm with 10 nF at the pin
Vrefp_s vrefp_s 0 1.3
Rrefp vrefp_s vrefp 50
Crefp vrefp 0 10n
Vrefn_s vrefn_s 0 0.5
Rrefn vrefn_s vrefn 50
Crefn vrefn 0 10n
Vcm_s vcm_s 0 {vcm0}
Rcm vcm_s vcm 50
Ccm vcm 0 10n

* 5 uA into IBIAS from its own bench rail, so VDD carries the converter alone
Vbias_rail bias_rail 0 1.8
Ibias bias_rail ibias 5u

* clock through 50 Ohm with 1 ns edges; reset released after one clock
Vclk clk_s 0 pulse(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
Rclk clk_s clk 50
Vrst rst_s 0 pwl(0 0 {1.1*tclk} 0 {1.1*tclk+1n} {vdd})
Rrst rst_s rst_n 50
Ven en_s 0 {vdd}
Ren en_s en 50

* inputs through 1 kOhm per leg, each level changed in clock 5 of a frame
Vinp_s inp_source 0 pwl(
+ 0 {vcm0+(-0.72)/2}
+ {(first+5)*tclk} {vcm0+(-0.72+0*vstep)/2} {(first+5)*tclk+1n} {vcm0+(-0.72+1*vstep)/2}
+ {(first+16)*tclk} {vcm0+(-0.72+1*vstep)/2} {(first+16)*tclk+1n} {vcm0+(-0.72+2*vstep)/2}
+ {(first+27)*tclk} {vcm0+(-0.72+2*vstep)/2} {(first+27)*tclk+1n} {vcm0+(-0.72+3*vstep)/2}
+ {(first+38)*tclk} {vcm0+(-0.72+3*vstep)/2} {(first+38)*tclk+1n} {vcm0+(-0.72+4*vstep)/2}
+ {(first+49)*tclk} {vcm0+(-0.72+4*vstep)/2} {(first+49)*tclk+1n} {vcm0+(-0.72+5*vstep)/2}
+ {(first+60)*tclk} {vcm0+(-0.72+5*vstep)/2} {(first+60)*tclk+1n} {vcm0+(-0.72+6*vstep)/2}
+ {(first+71)*tclk} {vcm0+(-0.72+6*vstep)/2} {(first+71)*tclk+1n} {vcm0+(-0.72+7*vstep)/2})
Rinp inp_source inp 1k
Vinn_s inn_source 0 pwl(
+ 0 {vcm0-(-0.72)/2}
+ {(first+5)*tclk} {vcm0-(-0.72+0*vstep)/2} {(first+5)*tclk+1n} {vcm0-(-0.72+1*vstep)/2}
+ {(first+16)*tclk} {vcm0-(-0.72+1*vstep)/2} {(first+16)*tclk+1n} {vcm0-(-0.72+2*vstep)/2}
+ {(first+27)*tclk} {vcm0-(-0.72+2*vstep)/2} {(first+27)*tclk+1n} {vcm0-(-0.72+3*vstep)/2}
+ {(first+38)*tclk} {vcm0-(-0.72+3*vstep)/2} {(first+38)*tclk+1n} {vcm0-(-0.72+4*vstep)/2}
+ {(first+49)*tclk} {vcm0-(-0.72+4*vstep)/2} {(first+49)*tclk+1n} {vcm0-(-0.72+5*vstep)/2}
+ {(first+60)*tclk} {vcm0-(-0.72+5*vstep)/2} {(first+60)*tclk+1n} {vcm0-(-0.72+6*vstep)/2}
+ {(first+71)*tclk} {vcm0-(-0.72+6*vstep)/2} {(first+71)*tclk+1n} {vcm0-(-0.72+7*vstep)/2})
Rinn inn_source inn 1k

XADC vdd 0 inp inn vcm vrefp vrefn ibias clk rst_n en dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 cal_done adc

* KLU instead of the default sparse solver saves about a fifth of the run
* time, at the same time points.
* The logic's code models make ngspice lower trtol from 7 to 1, and the deck
* keeps it there. At 7 the phase edges, which an RC ramp sets off inside the
* phase generator, were crossed in single steps of nearly 1 ns, and the
* coupling flipped driver latches.
.option klu

.tran 10n {tstop}

.control
set num_threads=1
save xadc.samp xadc.cal cal_done dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 inp_source inn_source vsup#branch
* phases, residue and switch gates for the mode-change figures
save xadc.xch.p1 xadc.xch.p2e xadc.xch.vop xadc.xch.von vrefp vrefn
* radix code E of the calibration less its lowest bit, read once CAL_DONE is high
save xadc.radix1 xadc.radix2 xadc.radix3 xadc.radix4 xadc.radix5 xadc.radix6 xadc.radix7
save xadc.radix8 xadc.radix9 xadc.radix10 xadc.radix11 xadc.radix12 xadc.radix13 xadc.radix14 xadc.radix15
save xadc.xch.tv xadc.xch.tx xadc.xch.bi xadc.xch.bt xadc.xch.bso xadc.xch.bfo xadc.xch.dnp xadc.xch.dnn xadc.xch.dz xadc.xch.bfc xadc.xch.hv xadc.xch.hx xadc.xch.xo xadc.xch.dpp_b xadc.xch.dpn_b
run
rusage time totiter accept rejected
let samp = xadc.samp
let cal = xadc.cal
let vsup = vsup#branch
let p1 = xadc.xch.p1
let p2e = xadc.xch.p2e
let vop = xadc.xch.vop
let von = xadc.xch.von
let tv = xadc.xch.tv
let tx = xadc.xch.tx
let bi = xadc.xch.bi
let bt = xadc.xch.bt
let bso = xadc.xch.bso
let bfo = xadc.xch.bfo
let dnp = xadc.xch.dnp
let dnn = xadc.xch.dnn
let dz = xadc.xch.dz
let bfc = xadc.xch.bfc
let hv = xadc.xch.hv
let hx = xadc.xch.hx
let xo = xadc.xch.xo
let dpp_b = xadc.xch.dpp_b
let dpn_b = xadc.xch.dpn_b
set wr_singlescale
set wr_vecnames
wrdata adc_dc.txt samp cal cal_done dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 inp_source inn_source vsup p1 p2e vop von vrefp vrefn tv tx bi bt bso bfo dnp dnn dz bfc hv hx xo dpp_b dpn_b
+ xadc.radix1 xadc.radix2 xadc.radix3 xadc.radix4 xadc.radix5 xadc.radix6 xadc.radix7
+ xadc.radix8 xadc.radix9 xadc.radix10 xadc.radix11 xadc.radix12 xadc.radix13 xadc.radix14 xadc.radix15
.endc
.end
