Residue amplifier settling, 0.8 V differential step in the amplify configuration

* The bias cell is not drawn, so the drawn core's own configuration, which
* lists ota_core alone, takes it from its schematic here.
.include $ROOT/circuits/bias.spice

* supplies, references and bias
Vdd vdd 0 {vdd}
Vcm_src vcm_s 0 0.9
Rcm vcm_s vcm 50
Ccm vcm 0 10n
Ibias vdd ibias 5u
Xbias ibias vdd vdd 0 ibn ibnc ibp ibpc bias

* reset phase drive, released at 100 ns
Vrst rst_s 0 pwl(0 {vdd} 100n {vdd} 101n 0)
Rrst rst_s rst 50

* residue step on the Cs bottom plates at 150 ns, through the reference path
Vstep_p refp_s 0 pwl(0 0.9 150n 0.9 151n 0.5)
Rstep_p refp_s refp 50
Vstep_n refn_s 0 pwl(0 0.9 150n 0.9 151n 1.3)
Rstep_n refn_s refn 50

Xdut xn xp op on op on vcm ibn ibnc ibp ibpc vdd 0 ota_core

* one side of the stage in amplify: Cf from out to x, Cs to the reference,
* CH to VCM, comparator input 20 fF; plain capacitors are wire estimates
.subckt side o x ref vcm rst vdd vss
XCf o x sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
XCs x b sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
XSsn b vdd ref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSsp b vss ref vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCh o t sky130_fd_pr__cap_mim_m3_1 w=17.32 l=17.32
XSh t vdd vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSr x rst o vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCc o vss sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Cw o vss 50f
Cx x vss 100f
.ends side
Xside_p op xp refp vcm rst vdd 0 side
Xside_n on xn refn vcm rst vdd 0 side

.save v(op) v(on)
.control
set num_threads=1
option reltol=1e-4
tran 0.1n 1.5u 0 0.2n
let vd = v(op) - v(on)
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
