Residue amplifier output noise in the amplify configuration, for the converter model

* supplies, references and bias
Vdd vdd 0 {vdd}
Vcm_src vcm_s 0 0.9
Rcm vcm_s vcm 50
Ccm vcm 0 10n
Ibias vdd ibias 5u
Xbias ibias vdd vdd 0 ibn ibnc ibp ibpc bias

* Cs bottom plates on the reference, which carries the analysis's input
Vref_p refp_s 0 dc 0.9 ac 1
Rref_p refp_s refp 50
Vref_n refn_s 0 dc 0.9
Rref_n refn_s refn 50

Xdut xn xp op on op on vcm ibn ibnc ibp ibpc vdd 0 ota_core

* switch held on
.subckt model_on a b vdd vss
XS a vdd b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends model_on

* Open reset switch as a back-to-back PMOS pseudo-resistor, which gives the
* summing node its DC level. Its noise lies below 1 Hz and is not integrated.
.subckt model_off a b vdd vss
XPa a a m m sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPb b b m m sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends model_off

* one side of the stage in amplify, loads as in the settling bench
.subckt model_side o x ref vcm vdd vss
XCf o x sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
XCs x b sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
XSs b ref vdd vss model_on
XCh o t sky130_fd_pr__cap_mim_m3_1 w=17.32 l=17.32
XSh t vcm vdd vss model_on
XSr x o vdd vss model_off
XCc o vss sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Cw o vss 50f
Cx x vss 100f
.ends model_side
Xside_p op xp refp vcm vdd 0 model_side
Xside_n on xn refn vcm vdd 0 model_side

.control
set num_threads=1

* The default solver is kept, because KLU breaks .noise.
op
noise v(op,on) vref_p dec 20 1k 10g

* The spectrum is written out and integrated by the model. The integrated
* onoise_total read 4e-4 V^2 where the same spectrum integrates to 1.6e-7 V^2.
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt onoise_spectrum
.endc
.end
