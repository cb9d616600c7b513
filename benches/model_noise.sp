Noise that the MDAC's sampling capacitors keep in its amplify and transfer configurations, for the converter model

* Stage as in the channel. The cell, the core and the bias come first and in the amplify deck's order, so
* that they draw the same mismatch as there.
XMDAC inp inn vcm vrefp vrefn tapp tapn xp xn vop von tv tx bi bib bt btb bso bsob bfo bfob dpp_b dnp dpn_b dnn
+ dz bfc hv hx xo xob vdd 0 mdac
XOTA xn xp vop von vop von vcm ibn ibnc ibp ibpc vdd 0 ota_core
Ibias vdd ibias 5u
Xbias ibias vdd vdd 0 ibn ibnc ibp ibpc bias

* supplies and references
Vdd vdd 0 {vdd}
Vcm_src vcm_s 0 0.9
Rcm vcm_s vcm 50
Ccm vcm 0 10n
Vref_p vrefp 0 1.3
Vref_n vrefn 0 0.5

* input and calibration taps, switched off in both configurations
* The analysis names Vin_p as its input, but only the output noise is used.
Vin_p inp 0 dc 0.9 ac 1
Vin_n inn 0 0.9
Vtap_p tapp 0 1.0
Vtap_n tapn 0 0.8

* Sampled noise. CH keeps its voltage when hv opens at the end of amplify, and Cs with Cf keep theirs
* when tv opens at the end of transfer. Each switch filters the output's noise before its capacitor, so
* the analysis reads the voltage across the capacitors and not the output.
Ehold_p hold_p 0 vop xmdac.xp.hb 1
Ehold_n hold_n 0 von xmdac.xn.hb 1
Bsample_p sample_p 0 v = (v(xmdac.xp.bs) + v(xmdac.xp.bf))/2 - v(xmdac.xp.t)
Bsample_n sample_n 0 v = (v(xmdac.xn.bs) + v(xmdac.xn.bf))/2 - v(xmdac.xn.t)

* residue load: channel wire and both comparators in reset, on ladder taps
CWVOP vop 0 20f
CWVON von 0 20f
Vr11 r11 0 1.1
Vr10 r10 0 1.0
Vr09 r09 0 0.9
Vr08 r08 0 0.8
Vr07 r07 0 0.7
Vcclk cclk 0 0
Venm enm 0 0
Venb enb 0 0
Vsnorm snorm 0 {vdd}
Vszero szero 0 0
Vsplus splus 0 0
Vsminus sminus 0 0
XUP vop von r11 r10 r09 r08 r07 cclk enm enb snorm szero splus sminus up b vdd 0 comparator
XDN von vop r11 r10 r09 r08 r07 cclk enm enb snorm szero splus sminus dn bdn vdd 0 comparator

* The summing nodes have no DC path in either configuration, so the bench
* adds one from each output, outside the cell. The switches' junctions leak
* about 15 pA from a summing node at ss_hot, which a pseudo-resistor carries
* only with 0.5 V across it, so a 2 GOhm resistor is used and drops about
* 30 mV. Its pole with Cf lies near 270 Hz, below the integrated band, and
* its noise counts with the bench's own.
Rdc_p xp vop 2g
Rdc_n xn von 2g

* switch gates, amplify with d = 0: tx, bfo, hv and dz on
Vtv tv 0 0
Vtx tx 0 {vdd}
Vbi bi 0 0
Vbib bib 0 {vdd}
Vbt bt 0 0
Vbtb btb 0 {vdd}
Vbso bso 0 0
Vbsob bsob 0 {vdd}
Vbfo bfo 0 {vdd}
Vbfob bfob 0 0
Vdpp_b dpp_b 0 {vdd}
Vdnp dnp 0 0
Vdpn_b dpn_b 0 {vdd}
Vdnn dnn 0 0
Vdz dz 0 {vdd}
Vbfc bfc 0 0
Vhv hv 0 {vdd}
Vhx hx 0 0
Vxo xo 0 0
Vxob xob 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The default solver is kept, because KLU breaks .noise. With a summary every
* point, the noise plot holds a column in V/sqrt(Hz) for each noise source of
* each device beside onoise_spectrum, and the model splits the total by them.
op
let high = v(vdd)
set supply = $&high
let amplify_summing_mv = 1000 * (v(xp) - v(vop) + v(xn) - v(von)) / 2
print amplify_summing_mv
noise v(hold_p,hold_n) vin_p dec 20 1k 10g 1
setplot noise1
wrdata amplify_noise.txt all

* transfer: tv, bso, bfo and hx on
alter vtx dc = 0
alter vhv dc = 0
alter vdz dc = 0
alter vtv dc = $supply
alter vhx dc = $supply
alter vbso dc = $supply
alter vbsob dc = 0
op
let transfer_summing_mv = 1000 * (v(xp) - v(vop) + v(xn) - v(von)) / 2
print transfer_summing_mv
noise v(sample_p,sample_n) vin_p dec 20 1k 10g 1
setplot noise3
wrdata transfer_noise.txt all
.endc
.end
