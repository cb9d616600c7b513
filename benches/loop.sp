Residue amplifier loop gain, differential and common mode, four configurations

* supplies, references and bias
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vcm_src vcm_s 0 0.9
Rcm vcm_s vcm 50
Ccm vcm 0 10n
Vrefp vrefp 0 1.3
Vrefn vrefn 0 0.5
Vin vin 0 0.9

* ladder taps on the MDAC's tap inputs
Vr10 r10 0 1.0
Vr08 r08 0 0.8

* loads of the residue nets outside the MDAC, as in the channel
* The two comparator inputs on each net, with the clock low as in both
* phases, take 10.0 to 10.8 fF each at every corner from 0.5 to 1.3 V. A
* capacitor stands in for them, since the comparator cells' idle latches are
* metastable in the operating point and made this bench four times slower.
.subckt residue vop von vss
CCMPP vop vss 21f
CCMPN von vss 21f
CWVOP vop vss 20f
CWVON von vss 20f
.ends residue

* DC path of the open summing node
* The converter has none: x floats from the reset to the next sampling. An
* operating point needs one, and the NMOS junctions of the cell's switches on
* x leak more than a PMOS pseudo-resistor passes, which left x at 0.44 V at
* tt. A 1 MH inductor holds x at the output level in the operating point, as
* a reset does, and is open across the sweep (6 GOhm at 1 kHz).

* the stage in each configuration: MDAC gates held, inputs behind the 1 kOhm source
* Each copy has its own source resistors, so that no two loops share a node
* other than an ideal source and the decoupled VCM.
.subckt amplify xp xn vop von vin vcm vrefp vrefn r10 r08 vdd vss swing=0
Rinp vin inp 1k
Rinn vin inn 1k
* decision d = 0, Cs on VCM
XMDAC inp inn vcm vrefp vrefn r10 r08 xp xn vop von
*  tv  tx  bi  bib bt  btb bso bsob bfo bfob dpp_b dnp dpn_b dnn dz  bfc hv  hx  xo  xob
+  vss vdd vss vdd vss vdd vss vdd  vdd vss  vdd   vss vdd   vss vdd vss vdd vss vss vdd
+ vdd vss mdac
XR vop von vss residue
Lp xp mp 1e6
Ln xn mn 1e6
Vswp mp vop dc {-swing/2}
Vswn mn von dc {swing/2}
.ends amplify

.subckt transfer xp xn vop von vin vcm vrefp vrefn r10 r08 vdd vss swing=0
Rinp vin inp 1k
Rinn vin inn 1k
XMDAC inp inn vcm vrefp vrefn r10 r08 xp xn vop von
*  tv  tx  bi  bib bt  btb bso bsob bfo bfob dpp_b dnp dpn_b dnn dz  bfc hv  hx  xo  xob
+  vdd vss vss vdd vss vdd vdd vss  vdd vss  vdd   vss vdd   vss vss vss vss vdd vss vdd
+ vdd vss mdac
XR vop von vss residue
Lp xp mp 1e6
Ln xn mn 1e6
Vswp mp vop dc {-swing/2}
Vswn mn von dc {swing/2}
.ends transfer

.subckt unity xp xn vop von vin vcm vrefp vrefn r10 r08 vdd vss
Rinp vin inp 1k
Rinn vin inn 1k
XMDAC inp inn vcm vrefp vrefn r10 r08 xp xn vop von
*  tv  tx  bi  bib bt  btb bso bsob bfo bfob dpp_b dnp dpn_b dnn dz  bfc hv  hx  xo  xob
+  vss vdd vss vdd vss vdd vdd vss  vdd vss  vdd   vss vdd   vss vss vss vdd vss vss vdd
+ vdd vss mdac
XR vop von vss residue
Lp xp vop 1e6
Ln xn von 1e6
.ends unity

* x is on the output through the reset gate, so no DC path
.subckt reset xp xn vop von vin vcm vrefp vrefn r10 r08 vdd vss
Rinp vin inp 1k
Rinn vin inn 1k
XMDAC inp inn vcm vrefp vrefn r10 r08 xp xn vop von
*  tv  tx  bi  bib bt  btb bso bsob bfo bfob dpp_b dnp dpn_b dnn dz  bfc hv  hx  xo  xob
+  vdd vss vdd vss vss vdd vss vdd  vss vdd  vdd   vss vdd   vss vss vss vdd vss vdd vss
+ vdd vss mdac
XR vop von vss residue
.ends reset

* Differential loop, broken at the ota_core outputs, with the MDAC's vop and
* von on the network side. Tian probe per side: a series source from the
* amplifier side (a) to the network side (o) and a current source into the
* amplifier side. The n side is wired reversed, so equal ac values make a
* differential injection.

* amplify, differential
Ib_da vdd ib_da 5u
Xb_da ib_da en vdd 0 bn_da bnc_da bp_da bpc_da bias
Xa_da xn_da xp_da ap_da an_da ap_da an_da vcm bn_da bnc_da bp_da bpc_da vdd 0 ota_core
Vvp_da ap_da op_da dc 0 ac 0
Vvn_da on_da an_da dc 0 ac 0
Iip_da 0 ap_da dc 0 ac 0
Iin_da an_da 0 dc 0 ac 0
Xs_da xp_da xn_da op_da on_da vin vcm vrefp vrefn r10 r08 vdd 0 amplify

* transfer, differential
Ib_dt vdd ib_dt 5u
Xb_dt ib_dt en vdd 0 bn_dt bnc_dt bp_dt bpc_dt bias
Xa_dt xn_dt xp_dt ap_dt an_dt ap_dt an_dt vcm bn_dt bnc_dt bp_dt bpc_dt vdd 0 ota_core
Vvp_dt ap_dt op_dt dc 0 ac 0
Vvn_dt on_dt an_dt dc 0 ac 0
Iip_dt 0 ap_dt dc 0 ac 0
Iin_dt an_dt 0 dc 0 ac 0
Xs_dt xp_dt xn_dt op_dt on_dt vin vcm vrefp vrefn r10 r08 vdd 0 transfer

* unity, differential
Ib_du vdd ib_du 5u
Xb_du ib_du en vdd 0 bn_du bnc_du bp_du bpc_du bias
Xa_du xn_du xp_du ap_du an_du ap_du an_du vcm bn_du bnc_du bp_du bpc_du vdd 0 ota_core
Vvp_du ap_du op_du dc 0 ac 0
Vvn_du on_du an_du dc 0 ac 0
Iip_du 0 ap_du dc 0 ac 0
Iin_du an_du 0 dc 0 ac 0
Xs_du xp_du xn_du op_du on_du vin vcm vrefp vrefn r10 r08 vdd 0 unity

* reset, differential
Ib_dr vdd ib_dr 5u
Xb_dr ib_dr en vdd 0 bn_dr bnc_dr bp_dr bpc_dr bias
Xa_dr xn_dr xp_dr ap_dr an_dr ap_dr an_dr vcm bn_dr bnc_dr bp_dr bpc_dr vdd 0 ota_core
Vvp_dr ap_dr op_dr dc 0 ac 0
Vvn_dr on_dr an_dr dc 0 ac 0
Iip_dr 0 ap_dr dc 0 ac 0
Iin_dr an_dr 0 dc 0 ac 0
Xs_dr xp_dr xn_dr op_dr on_dr vin vcm vrefp vrefn r10 r08 vdd 0 reset

* Common-mode loop, broken between the ota_core outputs and its sense ports.
* The sense ports are the follower gates, the only way the output level
* enters the CMFB, and the outputs keep the network. A Tian probe as above,
* with the sense side as the rest of the loop, keeps the follower gates and
* the sense tracks loaded onto the outputs.

* amplify, common mode
Ib_ca vdd ib_ca 5u
Xb_ca ib_ca en vdd 0 bn_ca bnc_ca bp_ca bpc_ca bias
Xa_ca xn_ca xp_ca op_ca on_ca sp_ca sn_ca vcm bn_ca bnc_ca bp_ca bpc_ca vdd 0 ota_core
Vvp_ca op_ca sp_ca dc 0 ac 0
Vvn_ca on_ca sn_ca dc 0 ac 0
Iip_ca 0 op_ca dc 0 ac 0
Iin_ca 0 on_ca dc 0 ac 0
Xs_ca xp_ca xn_ca op_ca on_ca vin vcm vrefp vrefn r10 r08 vdd 0 amplify

* transfer, common mode
Ib_ct vdd ib_ct 5u
Xb_ct ib_ct en vdd 0 bn_ct bnc_ct bp_ct bpc_ct bias
Xa_ct xn_ct xp_ct op_ct on_ct sp_ct sn_ct vcm bn_ct bnc_ct bp_ct bpc_ct vdd 0 ota_core
Vvp_ct op_ct sp_ct dc 0 ac 0
Vvn_ct on_ct sn_ct dc 0 ac 0
Iip_ct 0 op_ct dc 0 ac 0
Iin_ct 0 on_ct dc 0 ac 0
Xs_ct xp_ct xn_ct op_ct on_ct vin vcm vrefp vrefn r10 r08 vdd 0 transfer

* unity, common mode
Ib_cu vdd ib_cu 5u
Xb_cu ib_cu en vdd 0 bn_cu bnc_cu bp_cu bpc_cu bias
Xa_cu xn_cu xp_cu op_cu on_cu sp_cu sn_cu vcm bn_cu bnc_cu bp_cu bpc_cu vdd 0 ota_core
Vvp_cu op_cu sp_cu dc 0 ac 0
Vvn_cu on_cu sn_cu dc 0 ac 0
Iip_cu 0 op_cu dc 0 ac 0
Iin_cu 0 on_cu dc 0 ac 0
Xs_cu xp_cu xn_cu op_cu on_cu vin vcm vrefp vrefn r10 r08 vdd 0 unity

* reset, common mode
Ib_cr vdd ib_cr 5u
Xb_cr ib_cr en vdd 0 bn_cr bnc_cr bp_cr bpc_cr bias
Xa_cr xn_cr xp_cr op_cr on_cr sp_cr sn_cr vcm bn_cr bnc_cr bp_cr bpc_cr vdd 0 ota_core
Vvp_cr op_cr sp_cr dc 0 ac 0
Vvn_cr on_cr sn_cr dc 0 ac 0
Iip_cr 0 op_cr dc 0 ac 0
Iin_cr 0 on_cr dc 0 ac 0
Xs_cr xp_cr xn_cr op_cr on_cr vin vcm vrefp vrefn r10 r08 vdd 0 reset

* Common mode with the outputs a full residue apart (1.3 and 0.5 V), where
* the CMFB's sensing is least linear, in the two configurations that hold a
* residue at the end of their phase.

* amplify at full swing, common mode
Ib_cas vdd ib_cas 5u
Xb_cas ib_cas en vdd 0 bn_cas bnc_cas bp_cas bpc_cas bias
Xa_cas xn_cas xp_cas op_cas on_cas sp_cas sn_cas vcm bn_cas bnc_cas bp_cas bpc_cas vdd 0 ota_core
Vvp_cas op_cas sp_cas dc 0 ac 0
Vvn_cas on_cas sn_cas dc 0 ac 0
Iip_cas 0 op_cas dc 0 ac 0
Iin_cas 0 on_cas dc 0 ac 0
Xs_cas xp_cas xn_cas op_cas on_cas vin vcm vrefp vrefn r10 r08 vdd 0 amplify swing=0.8

* transfer at full swing, common mode
Ib_cts vdd ib_cts 5u
Xb_cts ib_cts en vdd 0 bn_cts bnc_cts bp_cts bpc_cts bias
Xa_cts xn_cts xp_cts op_cts on_cts sp_cts sn_cts vcm bn_cts bnc_cts bp_cts bpc_cts vdd 0 ota_core
Vvp_cts op_cts sp_cts dc 0 ac 0
Vvn_cts on_cts sn_cts dc 0 ac 0
Iip_cts 0 op_cts dc 0 ac 0
Iin_cts 0 on_cts dc 0 ac 0
Xs_cts xp_cts xn_cts op_cts on_cts vin vcm vrefp vrefn r10 r08 vdd 0 transfer swing=0.8

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set filetype=ascii

op
print v(op_ca) v(on_ca) v(ap_da) v(an_da) v(op_cr) v(ap_dr) v(xa_ca.vtc) v(xa_ca.vpf)
let swing_amplify = v(op_cas) - v(on_cas)
let swing_transfer = v(op_cts) - v(on_cts)
print swing_amplify swing_transfer

* gm of the fast-path PMOS sources, for the fast transconductance
* The command writes in the sum over the devices that it finds on the nets
* of XM7 and XM8, since the extraction renumbers and splits them.
let gm_fast_p = FAST_GM_P
let gm_fast_n = FAST_GM_N
set gm_fast_p = "$&gm_fast_p"
set gm_fast_n = "$&gm_fast_n"

* dm volt injection
alter @vvp_da[acmag]=1
alter @vvn_da[acmag]=1
alter @vvp_dt[acmag]=1
alter @vvn_dt[acmag]=1
alter @vvp_du[acmag]=1
alter @vvn_du[acmag]=1
alter @vvp_dr[acmag]=1
alter @vvn_dr[acmag]=1
ac dec 20 1k 3g
let v_amplify = (v(ap_da)-v(an_da))/2
let i_amplify = (i(vvp_da)+i(vvn_da))/2
let v_transfer = (v(ap_dt)-v(an_dt))/2
let i_transfer = (i(vvp_dt)+i(vvn_dt))/2
let v_unity = (v(ap_du)-v(an_du))/2
let i_unity = (i(vvp_du)+i(vvn_du))/2
let v_reset = (v(ap_dr)-v(an_dr))/2
let i_reset = (i(vvp_dr)+i(vvn_dr))/2
wrdata loop_dm_volt.txt v_amplify i_amplify v_transfer i_transfer v_unity i_unity v_reset i_reset
alter @vvp_da[acmag]=0
alter @vvn_da[acmag]=0
alter @vvp_dt[acmag]=0
alter @vvn_dt[acmag]=0
alter @vvp_du[acmag]=0
alter @vvn_du[acmag]=0
alter @vvp_dr[acmag]=0
alter @vvn_dr[acmag]=0

* dm curr injection
alter @iip_da[acmag]=1
alter @iin_da[acmag]=1
alter @iip_dt[acmag]=1
alter @iin_dt[acmag]=1
alter @iip_du[acmag]=1
alter @iin_du[acmag]=1
alter @iip_dr[acmag]=1
alter @iin_dr[acmag]=1
ac dec 20 1k 3g
let v_amplify = (v(ap_da)-v(an_da))/2
let i_amplify = (i(vvp_da)+i(vvn_da))/2
let v_transfer = (v(ap_dt)-v(an_dt))/2
let i_transfer = (i(vvp_dt)+i(vvn_dt))/2
let v_unity = (v(ap_du)-v(an_du))/2
let i_unity = (i(vvp_du)+i(vvn_du))/2
let v_reset = (v(ap_dr)-v(an_dr))/2
let i_reset = (i(vvp_dr)+i(vvn_dr))/2
wrdata loop_dm_curr.txt v_amplify i_amplify v_transfer i_transfer v_unity i_unity v_reset i_reset
alter @iip_da[acmag]=0
alter @iin_da[acmag]=0
alter @iip_dt[acmag]=0
alter @iin_dt[acmag]=0
alter @iip_du[acmag]=0
alter @iin_du[acmag]=0
alter @iip_dr[acmag]=0
alter @iin_dr[acmag]=0

* cm volt injection
alter @vvp_ca[acmag]=1
alter @vvn_ca[acmag]=1
alter @vvp_ct[acmag]=1
alter @vvn_ct[acmag]=1
alter @vvp_cu[acmag]=1
alter @vvn_cu[acmag]=1
alter @vvp_cr[acmag]=1
alter @vvn_cr[acmag]=1
alter @vvp_cas[acmag]=1
alter @vvn_cas[acmag]=1
alter @vvp_cts[acmag]=1
alter @vvn_cts[acmag]=1
ac dec 20 1k 3g
let v_amplify = (v(op_ca)+v(on_ca))/2
let i_amplify = (i(vvp_ca)+i(vvn_ca))/2
let v_transfer = (v(op_ct)+v(on_ct))/2
let i_transfer = (i(vvp_ct)+i(vvn_ct))/2
let v_unity = (v(op_cu)+v(on_cu))/2
let i_unity = (i(vvp_cu)+i(vvn_cu))/2
let v_reset = (v(op_cr)+v(on_cr))/2
let i_reset = (i(vvp_cr)+i(vvn_cr))/2
let v_amplify_swing = (v(op_cas)+v(on_cas))/2
let i_amplify_swing = (i(vvp_cas)+i(vvn_cas))/2
let v_transfer_swing = (v(op_cts)+v(on_cts))/2
let i_transfer_swing = (i(vvp_cts)+i(vvn_cts))/2
wrdata loop_cm_volt.txt v_amplify i_amplify v_transfer i_transfer v_unity i_unity v_reset i_reset v_amplify_swing i_amplify_swing v_transfer_swing i_transfer_swing

* fast path in amplify: sensed output level and the PMOS source gate
let v_sense = (v(sp_ca) + v(sn_ca))/2
let v_vpf = v(xa_ca.vpf)
let gm_p = 0*v_sense + $gm_fast_p
let gm_n = 0*v_sense + $gm_fast_n
wrdata loop_fast.txt v_sense v_vpf gm_p gm_n
alter @vvp_ca[acmag]=0
alter @vvn_ca[acmag]=0
alter @vvp_ct[acmag]=0
alter @vvn_ct[acmag]=0
alter @vvp_cu[acmag]=0
alter @vvn_cu[acmag]=0
alter @vvp_cr[acmag]=0
alter @vvn_cr[acmag]=0
alter @vvp_cas[acmag]=0
alter @vvn_cas[acmag]=0
alter @vvp_cts[acmag]=0
alter @vvn_cts[acmag]=0

* cm curr injection
alter @iip_ca[acmag]=1
alter @iin_ca[acmag]=1
alter @iip_ct[acmag]=1
alter @iin_ct[acmag]=1
alter @iip_cu[acmag]=1
alter @iin_cu[acmag]=1
alter @iip_cr[acmag]=1
alter @iin_cr[acmag]=1
alter @iip_cas[acmag]=1
alter @iin_cas[acmag]=1
alter @iip_cts[acmag]=1
alter @iin_cts[acmag]=1
ac dec 20 1k 3g
let v_amplify = (v(op_ca)+v(on_ca))/2
let i_amplify = (i(vvp_ca)+i(vvn_ca))/2
let v_transfer = (v(op_ct)+v(on_ct))/2
let i_transfer = (i(vvp_ct)+i(vvn_ct))/2
let v_unity = (v(op_cu)+v(on_cu))/2
let i_unity = (i(vvp_cu)+i(vvn_cu))/2
let v_reset = (v(op_cr)+v(on_cr))/2
let i_reset = (i(vvp_cr)+i(vvn_cr))/2
let v_amplify_swing = (v(op_cas)+v(on_cas))/2
let i_amplify_swing = (i(vvp_cas)+i(vvn_cas))/2
let v_transfer_swing = (v(op_cts)+v(on_cts))/2
let i_transfer_swing = (i(vvp_cts)+i(vvn_cts))/2
wrdata loop_cm_curr.txt v_amplify i_amplify v_transfer i_transfer v_unity i_unity v_reset i_reset v_amplify_swing i_amplify_swing v_transfer_swing i_transfer_swing
alter @iip_ca[acmag]=0
alter @iin_ca[acmag]=0
alter @iip_ct[acmag]=0
alter @iin_ct[acmag]=0
alter @iip_cu[acmag]=0
alter @iin_cu[acmag]=0
alter @iip_cr[acmag]=0
alter @iin_cr[acmag]=0
alter @iip_cas[acmag]=0
alter @iin_cas[acmag]=0
alter @iip_cts[acmag]=0
alter @iin_cts[acmag]=0
.endc
.end
