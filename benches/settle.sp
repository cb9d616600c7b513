Residue amplifier settling, 0.8 V differential step in the amplify configuration

* The bias cell and the MDAC are not drawn, so the drawn core's own
* configuration, which lists ota_core alone, takes them from their schematics
* here.
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/mdac.spice

* supplies and bias
Vdd vdd 0 {vdd}
Vcm_src vcm_s 0 0.9
Rcm vcm_s vcm 50
Ccm vcm 0 10n
Ibias vdd ibias 5u
Xbias ibias vdd vdd 0 ibn ibnc ibp ibpc bias

* ladder taps on the MDAC's tap inputs
Vr10 r10 0 1.0
Vr08 r08 0 0.8

* inputs behind the 1 kOhm source
Vin in_s 0 0.9
Rinp in_s inp 1k
Rinn in_s inn 1k

* residue step at 150 ns on the Cs bottom plates through the reference pins
Vstep_p refp_s 0 pwl(0 0.9 150n 0.9 151n 1.3)
Rstep_p refp_s vrefp 50
Vstep_n refn_s 0 pwl(0 0.9 150n 0.9 151n 0.5)
Rstep_n refn_s vrefn 50

* reset released at 100 ns
Vxo xo 0 pwl(0 {vdd} 100n {vdd} 101n 0)
Vxob xob 0 pwl(0 0 100n 0 101n {vdd})

* stage as in the channel
* amplify with d = -1, the p half's Cs on vrefn and the n half's on vrefp
XMDAC inp inn vcm vrefp vrefn r10 r08 xp xn vop von
*  tv tx  bi bib bt btb bso bsob bfo bfob dpp_b dnp dpn_b dnn dz bfc hv  hx xo xob
+  0  vdd 0  vdd 0  vdd 0   vdd  vdd 0    vdd   vdd 0     0   0  0   vdd 0  xo xob
+ vdd 0 mdac
Xdut xn xp vop von vop von vcm ibn ibnc ibp ibpc vdd 0 ota_core

* loads of the residue nets outside the MDAC, as in the channel
* The two comparator inputs on each net, with the clock low as in both
* phases, take 10.0 to 10.8 fF each at every corner from 0.5 to 1.3 V.
CCMPP vop 0 21f
CCMPN von 0 21f
CWVOP vop 0 20f
CWVON von 0 20f

.save v(vop) v(von)
.control
set num_threads=1
option reltol=1e-4
tran 0.1n 1.5u 0 0.2n
let vd = v(vop) - v(von)
meas tran v_start find vd at=149n
meas tran v_settle find vd at=310n
meas tran v_final find vd at=1.5u
let step_v = v_final - v_start
let error_mv = 1000*abs(v_settle - v_final)
print step_v
print error_mv
set wr_singlescale
set wr_vecnames
wrdata settle.txt vd
.endc
.end
