Residue amplifier output common-mode error over the 1.6 Vpp swing

* supplies, references and bias
Vdd vdd 0 {vdd}
Vcm_src vcm_s 0 0.9
Rcm vcm_s vcm 50
Ccm vcm 0 10n
Ibias vdd ibias 5u
Xbias ibias vdd vdd 0 ibn ibnc ibp ibpc bias

* Differential input from a floating source through 1 kOhm per leg. The
* resistive inverting stage (gain -1, 200 kOhm) holds the outputs at DC, and
* its input level follows from the summing nodes, which sit at VCM.
Vd inp_s inn_s dc 0
Rsp inp_s inp 1k
Rsn inn_s inn 1k
XRip inp xp 0 sky130_fd_pr__res_high_po w=0.35 l=200
XRin inn xn 0 sky130_fd_pr__res_high_po w=0.35 l=200
XRfp xp op 0 sky130_fd_pr__res_high_po w=0.35 l=200
XRfn xn on 0 sky130_fd_pr__res_high_po w=0.35 l=200

Xdut xn xp op on op on vcm ibn ibnc ibp ibpc vdd 0 ota_core

* output loads: CH through its switch, comparator input, wire estimate
XChp op tp sky130_fd_pr__cap_mim_m3_1 w=17.32 l=17.32
XShp tp vdd vcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XChn on tn sky130_fd_pr__cap_mim_m3_1 w=17.32 l=17.32
XShn tn vdd vcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCcp op 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
XCcn on 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Cwp op 0 50f
Cwn on 0 50f

* test currents: common-mode injection at the outputs, and a common skew of
* the PMOS sources (2 % of 24 uA into each folding node)
Iinj_p 0 op dc 0
Iinj_n 0 on dc 0
Iskew_p 0 xdut.xamp.fold_p dc 0
Iskew_n 0 xdut.xamp.fold_n dc 0

.control
set num_threads=1

* outputs at 1.3/0.5 V, mid and 0.5/1.3 V (the stage gain is a little below one)
dc Vd -0.85 0.85 0.85
let cm = (v(op) + v(on))/2 - v(vcm)
let vod = v(op) - v(on)
print vod cm
let cm_error_mv = 1000*vecmax(abs(cm))
print cm_error_mv

* common-mode current injection of +-0.5 uA per output, at mid swing
op
let cm_mid = (v(op) + v(on))/2
set cm_mid = "$&cm_mid"
alter iinj_p dc=0.5u
alter iinj_n dc=0.5u
op
let cm_up = (v(op) + v(on))/2
set cm_up = "$&cm_up"
alter iinj_p dc=-0.5u
alter iinj_n dc=-0.5u
op
let cm_down = (v(op) + v(on))/2 - $cm_mid
alter iinj_p dc=0
alter iinj_n dc=0
let cm_up = $cm_up - $cm_mid
let cm_inject_mv = 1000*max(abs(cm_up), abs(cm_down))
print cm_inject_mv

* 2 % skew of the PMOS sources
alter iskew_p dc=0.48u
alter iskew_n dc=0.48u
op
let cm_skew_mv = 1000*abs((v(op) + v(on))/2 - $cm_mid)
print cm_skew_mv
.endc
.end
