Residue amplifier in the amplify configuration, a staircase of residues for the converter model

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

* Cs bottom plates step every clock (364 ns) from 150 ns. The output first
* walks from -1 V to +1 V in steps of 0.1 V, then jumps between +-a for a of
* 0.1 to 0.45 V, which gives steps of 0.2 to 0.9 V of both signs.
.csparam step_start = 150n
.csparam step_hold = 364n
.csparam step_count = 38
Vstep_p refp_s 0 pwl(0 0.9 150n 0.9 151n 1.400 514n 1.400 515n 1.400 878n 1.400 879n 1.350
+ 1242n 1.350 1243n 1.300 1606n 1.300 1607n 1.250 1970n 1.250 1971n 1.200 2334n 1.200 2335n 1.150
+ 2698n 1.150 2699n 1.100 3062n 1.100 3063n 1.050 3426n 1.050 3427n 1.000 3790n 1.000 3791n 0.950
+ 4154n 0.950 4155n 0.900 4518n 0.900 4519n 0.850 4882n 0.850 4883n 0.800 5246n 0.800 5247n 0.750
+ 5610n 0.750 5611n 0.700 5974n 0.700 5975n 0.650 6338n 0.650 6339n 0.600 6702n 0.600 6703n 0.550
+ 7066n 0.550 7067n 0.500 7430n 0.500 7431n 0.450 7794n 0.450 7795n 0.400 8158n 0.400 8159n 0.850
+ 8522n 0.850 8523n 0.950 8886n 0.950 8887n 0.850 9250n 0.850 9251n 1.000 9614n 1.000 9615n 0.800
+ 9978n 0.800 9979n 1.000 10342n 1.000 10343n 0.750 10706n 0.750 10707n 1.050 11070n 1.050
+ 11071n 0.750 11434n 0.750 11435n 1.100 11798n 1.100 11799n 0.700 12162n 0.700 12163n 1.100
+ 12526n 1.100 12527n 0.675 12890n 0.675 12891n 1.125 13254n 1.125 13255n 0.675 13618n 0.675
+ 13619n 0.900)
Rstep_p refp_s refp 50
Vstep_n refn_s 0 pwl(0 0.9 150n 0.9 151n 0.400 514n 0.400 515n 0.400 878n 0.400 879n 0.450
+ 1242n 0.450 1243n 0.500 1606n 0.500 1607n 0.550 1970n 0.550 1971n 0.600 2334n 0.600 2335n 0.650
+ 2698n 0.650 2699n 0.700 3062n 0.700 3063n 0.750 3426n 0.750 3427n 0.800 3790n 0.800 3791n 0.850
+ 4154n 0.850 4155n 0.900 4518n 0.900 4519n 0.950 4882n 0.950 4883n 1.000 5246n 1.000 5247n 1.050
+ 5610n 1.050 5611n 1.100 5974n 1.100 5975n 1.150 6338n 1.150 6339n 1.200 6702n 1.200 6703n 1.250
+ 7066n 1.250 7067n 1.300 7430n 1.300 7431n 1.350 7794n 1.350 7795n 1.400 8158n 1.400 8159n 0.950
+ 8522n 0.950 8523n 0.850 8886n 0.850 8887n 0.950 9250n 0.950 9251n 0.800 9614n 0.800 9615n 1.000
+ 9978n 1.000 9979n 0.800 10342n 0.800 10343n 1.050 10706n 1.050 10707n 0.750 11070n 0.750
+ 11071n 1.050 11434n 1.050 11435n 0.700 11798n 0.700 11799n 1.100 12162n 1.100 12163n 0.700
+ 12526n 0.700 12527n 1.125 12890n 1.125 12891n 0.675 13254n 0.675 13255n 1.125 13618n 1.125
+ 13619n 0.900)
Rstep_n refn_s refn 50

Xdut xn xp op on op on vcm ibn ibnc ibp ibpc vdd 0 ota_core

* one side of the stage in amplify, as in the settling bench: Cf from out to x,
* Cs to the reference, CH to VCM, comparator input 20 fF; plain capacitors
* are wire estimates
.subckt model_side o x ref vcm rst vdd vss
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
.ends model_side
Xside_p op xp refp vcm rst vdd 0 model_side
Xside_n on xn refn vcm rst vdd 0 model_side

.save v(op) v(on) v(xp) v(xn) v(vcm) v(xside_p.b) v(xside_n.b)
.control
set num_threads=1

* Residue errors are read to a few microvolts, so the tolerances are
* tighter than in the other benches.
option reltol=1e-5 vntol=1e-7
tran 0.1n 13.982u 0 1n
let output = v(op) - v(on)
let summing = v(xp) - v(xn)
let common = (v(op) + v(on))/2 - v(vcm)
let bottom = v(xside_p.b) - v(xside_n.b)
set wr_singlescale
set wr_vecnames
wrdata amplify.txt output summing common bottom
let cs_p = @c.xside_p.xcs.c1[capacitance]
let cf_p = @c.xside_p.xcf.c1[capacitance]
let cs_n = @c.xside_n.xcs.c1[capacitance]
let cf_n = @c.xside_n.xcf.c1[capacitance]
echo "bench_cs_p = $&cs_p"
echo "bench_cf_p = $&cf_p"
echo "bench_cs_n = $&cs_n"
echo "bench_cf_n = $&cf_n"
echo "step_start = $&step_start"
echo "step_hold = $&step_hold"
echo "step_count = $&step_count"
.endc
.end
