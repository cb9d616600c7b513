Residue amplifier CMFB followers, sensed-level slope and DDA tail headroom

* supplies, references and bias
Vdd vdd 0 {vdd}
Vcm_src vcm_s 0 0.9
Rcm vcm_s vcm 50
Ccm vcm 0 10n
Ibias vdd ibias 5u
Xbias ibias vdd vdd 0 ibn ibnc ibp ibpc bias

* differential input through 1 kOhm per leg into a resistive stage of gain -1
Vd inp_s inn_s dc 0
Rsp inp_s inp 1k
Rsn inn_s inn 1k
XRip inp xp 0 sky130_fd_pr__res_high_po w=0.35 l=200
XRin inn xn 0 sky130_fd_pr__res_high_po w=0.35 l=200
XRfp xp op 0 sky130_fd_pr__res_high_po w=0.35 l=200
XRfn xn on 0 sky130_fd_pr__res_high_po w=0.35 l=200

Xdut xn xp op on op on vcm ibn ibnc ibp ibpc vdd 0 ota_core

XCcp op 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
XCcn on 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16

.save v(op) v(on) v(vdd) v(xdut.xcmfb.mid_p) v(xdut.xcmfb.mid_n) v(xdut.xcmfb.tail_a) v(xdut.xcmfb.tail_b)
.control
set num_threads=1

* VOP from 1.35 V down to 0.45 V (the stage gain is a little below one)
dc Vd -0.97 0.97 0.01
let slope_p = deriv(v(xdut.xcmfb.mid_p))/deriv(v(op))
let slope_n = deriv(v(xdut.xcmfb.mid_n))/deriv(v(on))
let npts = length(slope_p)
let mid = floor(npts/2)
let ref_p = slope_p[mid]
let ref_n = slope_n[mid]

* drop the end points, where the derivative is one-sided
let inner_p = slope_p[1,npts-2]
let inner_n = slope_n[1,npts-2]
let err_p = vecmax(abs(inner_p/ref_p - 1))
let err_n = vecmax(abs(inner_n/ref_n - 1))
let slope_err_pct = 100*max(err_p, err_n)
let headroom = min(v(vdd) - v(xdut.xcmfb.tail_a), v(vdd) - v(xdut.xcmfb.tail_b))
let dda_tail_headroom_v = vecmin(headroom)
let vop_low = vecmin(v(op))
let vop_high = vecmax(v(op))
print ref_p vop_low vop_high
print slope_err_pct
print dda_tail_headroom_v
.endc
.end
