Residue amplifier loop gain, differential and common mode, four configurations

* supplies, references and bias
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vcm_src vcm_s 0 0.9
Rcm vcm_s vcm 50
Ccm vcm 0 10n

* switch held on, lvt NMOS, 1 to 3 kOhm over the corners
.subckt swon a b vdd vss
XS a vdd b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends swon

* Open reset switch, drawn as a back-to-back PMOS pseudo-resistor. An off
* NMOS leaks more through its junctions to vss than through its channel and
* pulls the floating summing node to ground in the operating point. These
* devices have no junction to a rail, so x settles at the output level.
.subckt swoff a b vdd vss
XPa a a m m sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPb b b m m sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends swoff

* one side of the stage: summing node x, output o
* Feedback switches sit on the output side, so that only the pseudo-resistor
* gives x its DC level.
* Cs = Cf = 300 fF, CH = 600 fF, 20 fF of comparator input at the output
* plain capacitors are wire and parasitic estimates
.subckt amplify o x vcm vdd vss
XCf o x sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
XCs x b sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
XSs b vcm vdd vss swon
XCh o t sky130_fd_pr__cap_mim_m3_1 w=17.32 l=17.32
XSh t vcm vdd vss swon
XSr x o vdd vss swoff
XCc o vss sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Cw o vss 50f
Cx x vss 100f
.ends amplify
.subckt transfer o x vcm vdd vss
XSh o t vdd vss swon
XCh t x sky130_fd_pr__cap_mim_m3_1 w=17.32 l=17.32
XCs o b sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
XSs b vcm vdd vss swon
XCf o c sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
XSf c vcm vdd vss swon
XSr x o vdd vss swoff
XCc o vss sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Cw o vss 50f
Cx x vss 100f
.ends transfer
.subckt unity o x vcm vdd vss
XSt o t vdd vss swon
XCs t x sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
XCf t x sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
XCh o b sky130_fd_pr__cap_mim_m3_1 w=17.32 l=17.32
XSh b vcm vdd vss swon
XSr x o vdd vss swoff
XCc o vss sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Cw o vss 50f
Cx x vss 100f
.ends unity
.subckt reset o x vcm vdd vss
XSr x o vdd vss swon
XCh o b sky130_fd_pr__cap_mim_m3_1 w=17.32 l=17.32
XSh b vcm vdd vss swon
XCc o vss sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Cw o vss 50f
Cx x vss 100f
.ends reset

* Differential loop, broken at the ota_core outputs. Tian probe per side: a
* series source from the amplifier side (a) to the network side (o) and a
* current source into the amplifier side. The n side is wired reversed, so
* equal ac values make a differential injection.

* amplify, differential
Ib_da vdd ib_da 5u
Xb_da ib_da en vdd 0 bn_da bnc_da bp_da bpc_da bias
Xa_da xn_da xp_da ap_da an_da ap_da an_da vcm bn_da bnc_da bp_da bpc_da vdd 0 ota_core
Vvp_da ap_da op_da dc 0 ac 0
Vvn_da on_da an_da dc 0 ac 0
Iip_da 0 ap_da dc 0 ac 0
Iin_da an_da 0 dc 0 ac 0
Xnp_da op_da xp_da vcm vdd 0 amplify
Xnn_da on_da xn_da vcm vdd 0 amplify

* transfer, differential
Ib_dt vdd ib_dt 5u
Xb_dt ib_dt en vdd 0 bn_dt bnc_dt bp_dt bpc_dt bias
Xa_dt xn_dt xp_dt ap_dt an_dt ap_dt an_dt vcm bn_dt bnc_dt bp_dt bpc_dt vdd 0 ota_core
Vvp_dt ap_dt op_dt dc 0 ac 0
Vvn_dt on_dt an_dt dc 0 ac 0
Iip_dt 0 ap_dt dc 0 ac 0
Iin_dt an_dt 0 dc 0 ac 0
Xnp_dt op_dt xp_dt vcm vdd 0 transfer
Xnn_dt on_dt xn_dt vcm vdd 0 transfer

* unity, differential
Ib_du vdd ib_du 5u
Xb_du ib_du en vdd 0 bn_du bnc_du bp_du bpc_du bias
Xa_du xn_du xp_du ap_du an_du ap_du an_du vcm bn_du bnc_du bp_du bpc_du vdd 0 ota_core
Vvp_du ap_du op_du dc 0 ac 0
Vvn_du on_du an_du dc 0 ac 0
Iip_du 0 ap_du dc 0 ac 0
Iin_du an_du 0 dc 0 ac 0
Xnp_du op_du xp_du vcm vdd 0 unity
Xnn_du on_du xn_du vcm vdd 0 unity

* reset, differential
Ib_dr vdd ib_dr 5u
Xb_dr ib_dr en vdd 0 bn_dr bnc_dr bp_dr bpc_dr bias
Xa_dr xn_dr xp_dr ap_dr an_dr ap_dr an_dr vcm bn_dr bnc_dr bp_dr bpc_dr vdd 0 ota_core
Vvp_dr ap_dr op_dr dc 0 ac 0
Vvn_dr on_dr an_dr dc 0 ac 0
Iip_dr 0 ap_dr dc 0 ac 0
Iin_dr an_dr 0 dc 0 ac 0
Xnp_dr op_dr xp_dr vcm vdd 0 reset
Xnn_dr on_dr xn_dr vcm vdd 0 reset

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
Xnp_ca op_ca xp_ca vcm vdd 0 amplify
Xnn_ca on_ca xn_ca vcm vdd 0 amplify

* transfer, common mode
Ib_ct vdd ib_ct 5u
Xb_ct ib_ct en vdd 0 bn_ct bnc_ct bp_ct bpc_ct bias
Xa_ct xn_ct xp_ct op_ct on_ct sp_ct sn_ct vcm bn_ct bnc_ct bp_ct bpc_ct vdd 0 ota_core
Vvp_ct op_ct sp_ct dc 0 ac 0
Vvn_ct on_ct sn_ct dc 0 ac 0
Iip_ct 0 op_ct dc 0 ac 0
Iin_ct 0 on_ct dc 0 ac 0
Xnp_ct op_ct xp_ct vcm vdd 0 transfer
Xnn_ct on_ct xn_ct vcm vdd 0 transfer

* unity, common mode
Ib_cu vdd ib_cu 5u
Xb_cu ib_cu en vdd 0 bn_cu bnc_cu bp_cu bpc_cu bias
Xa_cu xn_cu xp_cu op_cu on_cu sp_cu sn_cu vcm bn_cu bnc_cu bp_cu bpc_cu vdd 0 ota_core
Vvp_cu op_cu sp_cu dc 0 ac 0
Vvn_cu on_cu sn_cu dc 0 ac 0
Iip_cu 0 op_cu dc 0 ac 0
Iin_cu 0 on_cu dc 0 ac 0
Xnp_cu op_cu xp_cu vcm vdd 0 unity
Xnn_cu on_cu xn_cu vcm vdd 0 unity

* reset, common mode
Ib_cr vdd ib_cr 5u
Xb_cr ib_cr en vdd 0 bn_cr bnc_cr bp_cr bpc_cr bias
Xa_cr xn_cr xp_cr op_cr on_cr sp_cr sn_cr vcm bn_cr bnc_cr bp_cr bpc_cr vdd 0 ota_core
Vvp_cr op_cr sp_cr dc 0 ac 0
Vvn_cr on_cr sn_cr dc 0 ac 0
Iip_cr 0 op_cr dc 0 ac 0
Iin_cr 0 on_cr dc 0 ac 0
Xnp_cr op_cr xp_cr vcm vdd 0 reset
Xnn_cr on_cr xn_cr vcm vdd 0 reset

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set filetype=ascii

op
print v(op_ca) v(on_ca) v(ap_da) v(an_da) v(op_cr) v(ap_dr) v(xa_ca.vtc) v(xa_ca.vpf)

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
ac dec 20 1k 3g
let v_amplify = (v(op_ca)+v(on_ca))/2
let i_amplify = (i(vvp_ca)+i(vvn_ca))/2
let v_transfer = (v(op_ct)+v(on_ct))/2
let i_transfer = (i(vvp_ct)+i(vvn_ct))/2
let v_unity = (v(op_cu)+v(on_cu))/2
let i_unity = (i(vvp_cu)+i(vvn_cu))/2
let v_reset = (v(op_cr)+v(on_cr))/2
let i_reset = (i(vvp_cr)+i(vvn_cr))/2
wrdata loop_cm_volt.txt v_amplify i_amplify v_transfer i_transfer v_unity i_unity v_reset i_reset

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

* cm curr injection
alter @iip_ca[acmag]=1
alter @iin_ca[acmag]=1
alter @iip_ct[acmag]=1
alter @iin_ct[acmag]=1
alter @iip_cu[acmag]=1
alter @iin_cu[acmag]=1
alter @iip_cr[acmag]=1
alter @iin_cr[acmag]=1
ac dec 20 1k 3g
let v_amplify = (v(op_ca)+v(on_ca))/2
let i_amplify = (i(vvp_ca)+i(vvn_ca))/2
let v_transfer = (v(op_ct)+v(on_ct))/2
let i_transfer = (i(vvp_ct)+i(vvn_ct))/2
let v_unity = (v(op_cu)+v(on_cu))/2
let i_unity = (i(vvp_cu)+i(vvn_cu))/2
let v_reset = (v(op_cr)+v(on_cr))/2
let i_reset = (i(vvp_cr)+i(vvn_cr))/2
wrdata loop_cm_curr.txt v_amplify i_amplify v_transfer i_transfer v_unity i_unity v_reset i_reset
alter @iip_ca[acmag]=0
alter @iin_ca[acmag]=0
alter @iip_ct[acmag]=0
alter @iin_ct[acmag]=0
alter @iip_cu[acmag]=0
alter @iin_cu[acmag]=0
alter @iip_cr[acmag]=0
alter @iin_cr[acmag]=0
.endc
.end
