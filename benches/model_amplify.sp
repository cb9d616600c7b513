Residue amplifier on the MDAC cell in the amplify configuration, a staircase of residues for the converter model

* supplies
Vdd vdd 0 {vdd}
Vcm_src vcm_s 0 0.9
Rcm vcm_s vcm 50
Ccm vcm 0 10n

* Stage as in the channel. The cell is the first instance, so that it draws the same mismatch as the
* capacitor deck's, whose Cs and Cf the model uses.
Xmdac inp inn vcm refp refn tap tap xp xn op on tv tx bi bib bt btb bso bsob bfo bfob dpp_b dnp dpn_b dnn
+ dz bfc hv hx xo xob vdd 0 mdac
Xdut xn xp op on op on vcm ibn ibnc ibp ibpc vdd 0 ota_core
Ibias vdd ibias 5u
Xbias ibias vdd vdd 0 ibn ibnc ibp ibpc bias
Vin_p in_s 0 0.9
Rin_p in_s inp 1k
Rin_n in_s inn 1k
Vtap tap 0 0.9

* residue load: channel wire and both comparators in reset, on ladder taps
CWVOP op 0 20f
CWVON on 0 20f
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
XUP op on r11 r10 r09 r08 r07 cclk enm enb snorm szero splus sminus up b vdd 0 comparator
XDN on op r11 r10 r09 r08 r07 cclk enm enb snorm szero splus sminus dn bdn vdd 0 comparator

* amplify: Cf from the output to the summing node, CH loading the output to VCM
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
Vbfc bfc 0 0
Vhv hv 0 {vdd}
Vhx hx 0 0

* unity-gain reset, released at 100 ns
Vxo xo 0 pwl(0 {vdd} 100n {vdd} 101n 0)
Vxob xob 0 pwl(0 0 100n 0 101n {vdd})

* Staircase of target outputs, one level a clock (364 ns) from 150 ns. The output is held at zero for eight
* clocks while the CMFB starts, walks up to +1 V, down to -1 V and back to zero in 0.1 V steps, then jumps
* between +-a for a of 0.1 to 0.45 V, which gives steps of 0.2 to 0.9 V of both signs.
.csparam hold_start = 150n
.csparam hold_count = 8
.csparam step_start = 3062n
.csparam step_hold = 364n
.csparam step_count = 56
Vtarget target 0 pwl(0 0 3062n 0 3063n 0.1 3426n 0.1 3427n 0.2 3790n 0.2 3791n 0.3 4154n 0.3 4155n 0.4
+ 4518n 0.4 4519n 0.5 4882n 0.5 4883n 0.6 5246n 0.6 5247n 0.7 5610n 0.7 5611n 0.8 5974n 0.8 5975n 0.9
+ 6338n 0.9 6339n 1 6702n 1 6703n 0.9 7066n 0.9 7067n 0.8 7430n 0.8 7431n 0.7 7794n 0.7 7795n 0.6 8158n
+ 0.6 8159n 0.5 8522n 0.5 8523n 0.4 8886n 0.4 8887n 0.3 9250n 0.3 9251n 0.2 9614n 0.2 9615n 0.1 9978n
+ 0.1 9979n 0 10342n 0 10343n -0.1 10706n -0.1 10707n -0.2 11070n -0.2 11071n -0.3 11434n -0.3 11435n
+ -0.4 11798n -0.4 11799n -0.5 12162n -0.5 12163n -0.6 12526n -0.6 12527n -0.7 12890n -0.7 12891n -0.8
+ 13254n -0.8 13255n -0.9 13618n -0.9 13619n -1 13982n -1 13983n -0.9 14346n -0.9 14347n -0.8 14710n
+ -0.8 14711n -0.7 15074n -0.7 15075n -0.6 15438n -0.6 15439n -0.5 15802n -0.5 15803n -0.4 16166n -0.4
+ 16167n -0.3 16530n -0.3 16531n -0.2 16894n -0.2 16895n -0.1 17258n -0.1 17259n 0 17622n 0 17623n 0.1
+ 17986n 0.1 17987n -0.1 18350n -0.1 18351n 0.1 18714n 0.1 18715n -0.2 19078n -0.2 19079n 0.2 19442n
+ 0.2 19443n -0.2 19806n -0.2 19807n 0.3 20170n 0.3 20171n -0.3 20534n -0.3 20535n 0.3 20898n 0.3
+ 20899n -0.4 21262n -0.4 21263n 0.4 21626n 0.4 21627n -0.4 21990n -0.4 21991n 0.45 22354n 0.45 22355n
+ -0.45 22718n -0.45 22719n 0.45 23082n 0.45 23083n 0)

* DAC legs as the drivers set them: a positive target takes the P half's Cs to VREFN and the N half's to
* VREFP (d = -1), a negative one the reverse, and zero takes both to VCM. The two reference pins carry
* 0.9 V +- half the target, so every leg passes the level that it passes in the converter.
Brefp refp_s 0 v = 0.9 + abs(v(target))/2
Rrefp refp_s refp 50
Brefn refn_s 0 v = 0.9 - abs(v(target))/2
Rrefn refn_s refn 50
Bdnp dnp 0 v = {vdd}*min(1, max(0, v(target)/0.01))
Bdpn dpn_b 0 v = {vdd}*(1 - min(1, max(0, v(target)/0.01)))
Bdnn dnn 0 v = {vdd}*min(1, max(0, -v(target)/0.01))
Bdpp dpp_b 0 v = {vdd}*(1 - min(1, max(0, -v(target)/0.01)))
Bdz dz 0 v = {vdd}*max(0, 1 - abs(v(target))/0.01)

.save v(op) v(on) v(xp) v(xn) v(vcm) v(xmdac.xp.bs) v(xmdac.xn.bs)
.control
set num_threads=1

* Residue errors are read to a few microvolts, so the tolerances are
* tighter than in the other benches.
option reltol=1e-5 vntol=1e-7
tran 0.1n 23.446u 0 1n
let output = v(op) - v(on)
let summing = v(xp) - v(xn)
let common = (v(op) + v(on))/2 - v(vcm)
let bottom = v(xmdac.xp.bs) - v(xmdac.xn.bs)
set wr_singlescale
set wr_vecnames
wrdata amplify.txt output summing common bottom
let cs_p = @c.xmdac.xp.xcs.c1[capacitance]
let cf_p = @c.xmdac.xp.xcf.c1[capacitance]
let cs_n = @c.xmdac.xn.xcs.c1[capacitance]
let cf_n = @c.xmdac.xn.xcf.c1[capacitance]
echo "bench_cs_p = $&cs_p"
echo "bench_cf_p = $&cf_p"
echo "bench_cs_n = $&cs_n"
echo "bench_cf_n = $&cf_n"
echo "hold_start = $&hold_start"
echo "hold_count = $&hold_count"
echo "step_start = $&step_start"
echo "step_hold = $&step_hold"
echo "step_count = $&step_count"
.endc
.end
