Residue amplifier controlled tail current at mid swing

* supplies, references and bias
Vdd vdd 0 {vdd}
Vcm_src vcm_s 0 0.9
Rcm vcm_s vcm 50
Ccm vcm 0 10n
Ibias vdd ibias 5u
Xbias ibias vdd vdd 0 ibn ibnc ibp ibpc bias

* resistive stage of gain -1 through 1 kOhm per leg, as in the cm_error bench
Vd inp_s inn_s dc 0
Rsp inp_s inp 1k
Rsn inn_s inn 1k
XRip inp xp 0 sky130_fd_pr__res_high_po w=0.35 l=200
XRin inn xn 0 sky130_fd_pr__res_high_po w=0.35 l=200
XRfp xp op 0 sky130_fd_pr__res_high_po w=0.35 l=200
XRfn xn on 0 sky130_fd_pr__res_high_po w=0.35 l=200

* core with its sense ports on the outputs, as in the channel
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

.control
set num_threads=1
op

* The command writes in the sums over the devices that it finds on the nets
* of the tail devices XM4 and XM3, since the extraction renumbers and splits them.
let tail_ua = 1e6*TAIL_ID
let fixed_ua = 1e6*FIXED_ID
let cm_mv = 1000*((v(op) + v(on))/2 - v(vcm))
print fixed_ua cm_mv
print tail_ua
.endc
.end
