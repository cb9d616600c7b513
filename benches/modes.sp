Mode changes of one channel: clock-0 transfer, calibration DAC step and switch order
.include ../circuits/adc_channel.spice

.param tclk = {1/2.75meg}
.param vcm0 = 0.9
.param tstop = {12.2*tclk}

* The logic registers a mode level on the CLK fall before the clock it
* describes, and its bridges reach the channel about 1.5 ns after the fall
* with 0.2 ns edges. The levels here copy that timing.
.param dl = 1.5n
.param edge = 0.2n

* Clocks 0 and 1 are idle (last). Then four short frames of three clocks each,
* sample, amplify and reset, start in clocks 2, 5, 8 and 11. The first two are
* a calibration pair (taps sampled, d1 forced to 0 and then to +1) and the last
* two are normal frames at -0.72 V and +0.72 V. Each frame follows a reset
* clock as in the converter, so the residues of clock 1 are those of a full
* frame.

* supply and references through 50 Ohm with 10 nF at the pin
Vdd vdd 0 {vdd}
Vrefp_s vrefp_s 0 1.3
Rrefp vrefp_s vrefp 50
Crefp vrefp 0 10n
Vrefn_s vrefn_s 0 0.5
Rrefn vrefn_s vrefn 50
Crefn vrefn 0 10n
Vcm_s vcm_s 0 {vcm0}
Rcm vcm_s vcm 50
Ccm vcm 0 10n

* 5 uA into IBIAS from its own bench rail
Vbias_rail bias_rail 0 1.8
Ibias bias_rail ibias 5u

* clock through 50 Ohm with 1 ns edges
Vclk clk_s 0 pulse(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
Rclk clk_s clk 50

* mode levels
Vsamp samp_s 0 pulse(0 {vdd} {1.5*tclk+dl} {edge} {edge} {tclk-edge} {3*tclk})
Vamp amp_s 0 pulse(0 {vdd} {2.5*tclk+dl} {edge} {edge} {tclk-edge} {3*tclk})
Vlast last_s 0 pulse({vdd} 0 {1.5*tclk+dl} {edge} {edge} {2*tclk-edge} {3*tclk})
Vcal cal_s 0 pwl(0 0 {1.5*tclk+dl} 0 {1.5*tclk+dl+edge} {vdd} {2.5*tclk+dl} {vdd} {2.5*tclk+dl+edge} 0
+ {4.5*tclk+dl} 0 {4.5*tclk+dl+edge} {vdd} {5.5*tclk+dl} {vdd} {5.5*tclk+dl+edge} 0)
Vfrc frc_s 0 pwl(0 0 {2.5*tclk+dl} 0 {2.5*tclk+dl+edge} {vdd} {3.5*tclk+dl} {vdd} {3.5*tclk+dl+edge} 0
+ {5.5*tclk+dl} 0 {5.5*tclk+dl+edge} {vdd} {6.5*tclk+dl} {vdd} {6.5*tclk+dl+edge} 0)
Vfp fp_s 0 pwl(0 0 {5.5*tclk+dl} 0 {5.5*tclk+dl+edge} {vdd} {6.5*tclk+dl} {vdd} {6.5*tclk+dl+edge} 0)

* mode-level wires across the channel, as in the top netlist
Rsamp samp_s samp 100
Ramp amp_s amp 100
Rlast last_s last 100
Rcal cal_s cal 100
Rfrc frc_s frc 100
Rfp fp_s fp 100
CWSAMP samp 0 10f
CWCAL cal 0 10f
CWAMP amp 0 10f
CWLAST last 0 10f
CWFRC frc 0 10f
CWFP fp 0 10f

* inputs through 1 kOhm per leg: -0.72 V, then +0.72 V after the third frame has sampled
Vinp_s inp_source 0 pwl(0 {vcm0-0.36} {9.25*tclk} {vcm0-0.36} {9.25*tclk+1n} {vcm0+0.36})
Rinp inp_source inp 1k
Vinn_s inn_source 0 pwl(0 {vcm0+0.36} {9.25*tclk} {vcm0+0.36} {9.25*tclk+1n} {vcm0-0.36})
Rinn inn_source inn 1k

XLAD vrefp vrefn r11 r10 r09 r08 r07 0 ladder
XBIAS ibias vdd vdd 0 ibn ibnc ibp ibpc bias
XCH inp inn vcm vrefp vrefn r11 r10 r09 r08 r07 ibn ibnc ibp ibpc clk samp cal amp last frc fp up dn b vdd 0 adc_channel

* trtol as in the converter deck, where the logic's code models set it to 1.
* At ngspice's default of 7 the phase edges were crossed in single long steps,
* and a driver latch flipped.
.option klu trtol=1
.tran 10n {tstop}

.control
set num_threads=1
save samp cal inp_source inn_source vrefp vrefn
save xch.p1 xch.p2e xch.vop xch.von
save xch.tv xch.tx xch.bi xch.bt xch.bso xch.bfo xch.dnp xch.dnn xch.dz xch.bfc xch.hv xch.hx xch.xo xch.dpp_b xch.dpn_b
run
rusage time totiter accept rejected
let p1 = xch.p1
let p2e = xch.p2e
let vop = xch.vop
let von = xch.von
let tv = xch.tv
let tx = xch.tx
let bi = xch.bi
let bt = xch.bt
let bso = xch.bso
let bfo = xch.bfo
let dnp = xch.dnp
let dnn = xch.dnn
let dz = xch.dz
let bfc = xch.bfc
let hv = xch.hv
let hx = xch.hx
let xo = xch.xo
let dpp_b = xch.dpp_b
let dpn_b = xch.dpn_b
set wr_singlescale
set wr_vecnames
wrdata modes.txt samp cal inp_source inn_source vrefp vrefn p1 p2e vop von tv tx bi bt bso bfo dnp dnn dz bfc hv hx xo dpp_b dpn_b
.endc
.end
