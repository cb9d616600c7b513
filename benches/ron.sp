Switch on-resistance over the signal range, gates at the driver's rails
.include ../circuits/mdac.spice

Vsup vdd 0 {vdd}
Von on 0 {vdd}
Voff onb 0 0

* each switch passes 10 mV from a node swept over its range:
* signal gates 0.4 to 1.4 V, VCM and summing-node switches 0.85 to 0.95 V,
* reference legs +-50 mV about their reference
Vtg at 0 0.9
Vdtg at bt 0.01
Vtgb bt btx 0
XTG at btx on onb vdd 0 mdac_tg

Vsx ax 0 0.9
Vdsx ax bx 0.01
Vsxb bx bxx 0
XSX ax bxx on 0 mdac_swx

Vsc ac 0 0.9
Vdsc ac bc 0.01
Vscb bc bcx 0
XSC ac bcx on 0 mdac_swc

Vsp ap 0 1.3
Vdsp ap bp 0.01
Vspb bp bpx 0
XSP ap bpx onb vdd mdac_swp

Vsr ar 0 0.5
Vdsr ar br 0.01
Vsrb br brx 0
XSR ar brx on 0 mdac_swr

.control
set num_threads=1
dc Vtg 0.4 1.4 0.02
let r_tg = -0.01/i(Vtgb)/1000
meas dc ron_tg_kohm max r_tg
dc Vsx 0.85 0.95 0.01
let r_sx = -0.01/i(Vsxb)/1000
meas dc ron_x_kohm max r_sx
dc Vsc 0.85 0.95 0.01
let r_sc = -0.01/i(Vscb)/1000
meas dc ron_vcm_kohm max r_sc
dc Vsp 1.25 1.35 0.01
let r_sp = -0.01/i(Vspb)/1000
meas dc ron_vrefp_kohm max r_sp
dc Vsr 0.45 0.55 0.01
let r_sr = -0.01/i(Vsrb)/1000
meas dc ron_vrefn_kohm max r_sr
.endc
.end
