Comparator decisions at 1 mV overdrive, threshold mux and latch hold

* supply, references and ladder
Vdd vdd 0 {vdd}
Vrp rp 0 1.3
Vrn rn 0 0.5
Rrp rp vrefp 50
Rrn rn vrefn 50
Xcp vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=2236 l=2236
Xcn vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=2236 l=2236
Xlad vrefp vrefn r11 r10 r09 r08 r07 0 ladder

* inputs through 1 kOhm per leg, one step every 250 ns
* Steps 1 to 6 and 16 are 1 mV decisions at the zero threshold, where the
* comparator is symmetric. Steps 7 to 12 sit 20 mV either side of the other
* thresholds, because kickback moves those trip points by about 10 mV.
Vinp sp 0 pwl(0 0.6000 260n 0.6000 261n 0.9005 510n 0.9005 511n 0.8995 760n 0.8995 761n 0.9005 1010n 0.9005 1011n 0.8995 1260n 0.8995 1261n 0.9005 1760n 0.9005 1761n 0.9900 2010n 0.9900 2011n 1.0100 2260n 1.0100 2261n 1.0900 2510n 1.0900 2511n 1.1100 2760n 1.1100 2761n 0.6900 3010n 0.6900 3011n 0.7100 3260n 0.7100 3261n 0.6000 3760n 0.6000 3761n 1.2000 4010n 1.2000 4011n 0.8995)
Vinn sn 0 pwl(0 1.2000 260n 1.2000 261n 0.8995 510n 0.8995 511n 0.9005 760n 0.9005 761n 0.8995 1010n 0.8995 1011n 0.9005 1260n 0.9005 1261n 0.8995 1760n 0.8995 1761n 0.8100 2010n 0.8100 2011n 0.7900 2260n 0.7900 2261n 0.7100 2510n 0.7100 2511n 0.6900 2760n 0.6900 2761n 1.1100 3010n 1.1100 3011n 1.0900 3260n 1.0900 3261n 1.2000 3760n 1.2000 3761n 0.6000 4010n 0.6000 4011n 0.9005)
Rinp sp inp 1k
Rinn sn inn 1k
* OTA output node with its hold and feedback plates, about 0.5 pF a side
Xcip inp 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
Xcin inn 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* evaluate 7 ns in each step, clock through 50 Ohm
Vclk ck 0 pulse(0 {vdd} 200n 1n 1n 6n 250n)
Rclk ck clk 50

* selects and latch enables as the drivers make them
Vsnorm snorm 0 pwl(0 0 1760n 0 1761n {vdd} 2260n {vdd} 2261n 0 3260n 0 3261n {vdd} 4010n {vdd} 4011n 0)
Vszero szero 0 pwl(0 {vdd} 1760n {vdd} 1761n 0 4010n 0 4011n {vdd})
Vsplus splus 0 pwl(0 0 2260n 0 2261n {vdd} 2760n {vdd} 2761n 0)
Vsminus sminus 0 pwl(0 0 2760n 0 2761n {vdd} 3260n {vdd} 3261n 0)
Venm enm 0 pwl(0 0 190n 0 191n {vdd} 240n {vdd} 241n 0 440n 0 441n {vdd} 490n {vdd} 491n 0 690n 0 691n {vdd} 740n {vdd} 741n 0 1440n 0 1441n {vdd} 1490n {vdd} 1491n 0 1940n 0 1941n {vdd} 1990n {vdd} 1991n 0 2190n 0 2191n {vdd} 2240n {vdd} 2241n 0 3690n 0 3691n {vdd} 3740n {vdd} 3741n 0 3940n 0 3941n {vdd} 3990n {vdd} 3991n 0 4190n 0 4191n {vdd} 4240n {vdd} 4241n 0)
Venb enb 0 pwl(0 0 190n 0 191n {vdd} 240n {vdd} 241n 0 940n 0 941n {vdd} 990n {vdd} 991n 0 1190n 0 1191n {vdd} 1240n {vdd} 1241n 0 1690n 0 1691n {vdd} 1740n {vdd} 1741n 0 2440n 0 2441n {vdd} 2490n {vdd} 2491n 0 2690n 0 2691n {vdd} 2740n {vdd} 2741n 0 2940n 0 2941n {vdd} 2990n {vdd} 2991n 0 3190n 0 3191n {vdd} 3240n {vdd} 3241n 0 4190n 0 4191n {vdd} 4240n {vdd} 4241n 0)

* device under test and the second comparator on the same inputs
Xup inp inn r11 r10 r09 r08 r07 clk enm enb snorm szero splus sminus d b vdd 0 comparator
Xdn inn inp r11 r10 r09 r08 r07 clk enm enb snorm szero splus sminus d2 b2 vdd 0 comparator

* decode gates in the drivers
Xld d 0 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
Xlb b 0 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
Xld2 d2 0 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
Xlb2 b2 0 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24

* A 1 mV decision is below the default tolerance of about 1 mV at 1 V.
.option reltol=1e-5 vntol=1e-7

.control
set num_threads=1
save v(vdd) v(clk) v(d) v(b) v(inp) v(inn) v(sp) v(sn) v(xup.setd_n) v(xup.resetd_n) v(xup.setb_n) v(xup.resetb_n)
tran 0.1n 4.25u
let half = v(vdd)[0]/2

* expected latch contents after each step
compose dexp values 0 1 0 0 0 1 1 0 1 1 1 1 1 1 0 1 0
compose bexp values 0 0 0 1 0 0 1 1 1 0 1 0 1 1 1 1 0
let wrong_decisions = 0
let k = 0
while k < 17
  let ts = k*250e-9 + 245e-9
  meas tran dv find v(d) at=$&ts
  meas tran bv find v(b) at=$&ts
  let dgot = dv gt half
  let bgot = bv gt half
  let dwant = dexp[$&k]
  let bwant = bexp[$&k]
  if dgot ne dwant
    let wrong_decisions = wrong_decisions + 1
    echo "step $&k: d wrong"
  end
  if bgot ne bwant
    let wrong_decisions = wrong_decisions + 1
    echo "step $&k: b wrong"
  end
  let k = k + 1
end

* decision time at 1 mV, clock midpoint to the latch set or reset input
* midpoint, which is reached whatever the sign of the decision
let strobe_d = v(xup.setd_n) + v(xup.resetd_n)
let strobe_b = v(xup.setb_n) + v(xup.resetb_n)
let level = 1.5*v(vdd)[0]
let t_decide_ns = 0
foreach step 1 2 5 16
  let tc = $step*250e-9 + 199e-9
  meas tran tclk when v(clk)=$&half rise=1 td=$&tc
  meas tran tout when strobe_d=$&level fall=1 td=$&tc
  let t = (tout - tclk)*1e9
  if t gt t_decide_ns
    let t_decide_ns = t
  end
end
foreach step 3 4 6 16
  let tc = $step*250e-9 + 199e-9
  meas tran tclk when v(clk)=$&half rise=1 td=$&tc
  meas tran tout when strobe_b=$&level fall=1 td=$&tc
  let t = (tout - tclk)*1e9
  if t gt t_decide_ns
    let t_decide_ns = t
  end
end

* kickback on the differential input in the full-scale decisions
let kick = abs((v(inp) - v(inn)) - (v(sp) - v(sn)))
meas tran kick_a max kick from=3699n to=3720n
meas tran kick_b max kick from=3949n to=3970n
let kick_max = kick_a
if kick_b gt kick_a
  let kick_max = kick_b
end
let kickback_mv = kick_max*1e3

echo "t_decide_ns = $&t_decide_ns"
echo "wrong_decisions = $&wrong_decisions"
echo "kickback_mv = $&kickback_mv"
.endc
.end
