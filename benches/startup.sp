Residue amplifier start-up from VDD and from EN, outputs starting at either rail

Vcm_src vcm_s 0 0.9
Rcm vcm_s vcm 50
Ccm vcm 0 10n

* bias, ota_core and the reset configuration it idles in (x shorted to the
* output, CH to VCM); plain capacitors are wire estimates
.subckt stage vdd en vcm op on
Ibias vdd ibias 5u
Xbias ibias en vdd 0 ibn ibnc ibp ibpc bias
Xdut xn xp op on op on vcm ibn ibnc ibp ibpc vdd 0 ota_core
XSrp xp vdd op 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSrn xn vdd on 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XChp op tp sky130_fd_pr__cap_mim_m3_1 w=17.32 l=17.32
XShp tp vdd vcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XChn on tn sky130_fd_pr__cap_mim_m3_1 w=17.32 l=17.32
XShn tn vdd vcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCcp op 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
XCcn on 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Cwp op 0 50f
Cwn on 0 50f
Cxp xp 0 100f
Cxn xn 0 100f
.ends stage

* VDD ramps from 0 over 500 ns, EN tied to VDD. Both rails are at 0 V
* when the ramp starts, so the outputs start there.
Vramp vddr 0 pwl(0 0 500n {vdd})
Xramp vddr vddr vcm op1 on1 stage

* EN rises at 1 us through 50 Ohm with a 1 ns edge
Vdd vdd 0 {vdd}
Ven en_s 0 pwl(0 0 1u 0 1.001u {vdd})
Ren en_s en 50
Xen_low vdd en vcm op3 on3 stage
Xen_high vdd en vcm op4 on4 stage

.ic v(op1)=0 v(on1)=0
.ic v(op3)=0 v(on3)=0 v(op4)={vdd} v(on4)={vdd}

.save v(vcm) v(op1) v(on1) v(op3) v(on3) v(op4) v(on4) i(vdd)
.control
set num_threads=1
tran 2n 15u 0 10n

* idle supply current with EN low, without the IBIAS source
meas tran idle_a avg i(vdd) from=0.5u to=0.9u
let idle_ua = -1e6*idle_a/2 - 5
print idle_ua

* time from the start of the VDD ramp (0) or the EN edge (1 us) to the last
* time the output common mode leaves the 15 mV band
let settle_us = 0
foreach case 1 3 4
  let err = abs((v(op$case) + v(on$case))/2 - v(vcm))
  meas tran t_out when err=0.015 fall=last
  if err[length(err)-1] > 0.015
    let t_out = 15u
  end
  if $case > 1
    let t_out = t_out - 1u
  end
  let time_us = 1e6*t_out
  echo "settle_case$case = $&time_us"
  if time_us > settle_us
    let settle_us = time_us
  end
end
print settle_us
.endc
.end
