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
Vinp sp 0 pwl(0 0.6000 260n 0.6000 261n 1.0005 510n 1.0005 511n 0.9995 760n 0.9995 761n 1.0005 1010n 1.0005 1011n 0.9005 1260n 0.9005 1261n 0.8995 1510n 0.8995 1511n 0.9995 1760n 0.9995 1761n 1.1005 2010n 1.1005 2011n 1.0995 2260n 1.0995 2261n 0.7005 2510n 0.7005 2511n 0.6995 2760n 0.6995 2761n 1.2000 3260n 1.2000 3261n 0.6000 3510n 0.6000 3511n 0.9005)
Vinn sn 0 pwl(0 1.2000 260n 1.2000 261n 0.7995 510n 0.7995 511n 0.8005 760n 0.8005 761n 0.7995 1010n 0.7995 1011n 0.8995 1260n 0.8995 1261n 0.9005 1510n 0.9005 1511n 0.8005 1760n 0.8005 1761n 0.6995 2010n 0.6995 2011n 0.7005 2260n 0.7005 2261n 1.0995 2510n 1.0995 2511n 1.1005 2760n 1.1005 2761n 0.6000 3260n 0.6000 3261n 1.2000 3510n 1.2000 3511n 0.8995)
Rinp sp inp 1k
Rinn sn inn 1k

* evaluate 7 ns in each step, clock through 50 Ohm
Vclk ck 0 pulse(0 {vdd} 200n 1n 1n 6n 250n)
Rclk ck clk 50

* selects and latch enables as the drivers make them
Vsnorm snorm 0 pwl(0 {vdd} 1010n {vdd} 1011n 0 1510n 0 1511n {vdd} 1760n {vdd} 1761n 0 2760n 0 2761n {vdd} 3510n {vdd} 3511n 0)
Vszero szero 0 pwl(0 0 1010n 0 1011n {vdd} 1510n {vdd} 1511n 0 3510n 0 3511n {vdd})
Vsplus splus 0 pwl(0 0 1760n 0 1761n {vdd} 2260n {vdd} 2261n 0)
Vsminus sminus 0 pwl(0 0 2260n 0 2261n {vdd} 2760n {vdd} 2761n 0)
Venm enm 0 pwl(0 0 190n 0 191n {vdd} 240n {vdd} 241n 0 440n 0 441n {vdd} 490n {vdd} 491n 0 690n 0 691n {vdd} 740n {vdd} 741n 0 940n 0 941n {vdd} 990n {vdd} 991n 0 1690n 0 1691n {vdd} 1740n {vdd} 1741n 0 3190n 0 3191n {vdd} 3240n {vdd} 3241n 0 3440n 0 3441n {vdd} 3490n {vdd} 3491n 0 3690n 0 3691n {vdd} 3740n {vdd} 3741n 0)
Venb enb 0 pwl(0 0 190n 0 191n {vdd} 240n {vdd} 241n 0 1190n 0 1191n {vdd} 1240n {vdd} 1241n 0 1440n 0 1441n {vdd} 1490n {vdd} 1491n 0 1940n 0 1941n {vdd} 1990n {vdd} 1991n 0 2190n 0 2191n {vdd} 2240n {vdd} 2241n 0 2440n 0 2441n {vdd} 2490n {vdd} 2491n 0 2690n 0 2691n {vdd} 2740n {vdd} 2741n 0)

* device under test and the second comparator on the same inputs
Xup inp inn r11 r10 r09 r08 r07 clk enm enb snorm szero splus sminus d b vdd 0 comparator
Xdn inn inp r11 r10 r09 r08 r07 clk enm enb snorm szero splus sminus d2 b2 vdd 0 comparator

* decode gates in the drivers
Xld d 0 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
Xlb b 0 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
Xld2 d2 0 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
Xlb2 b2 0 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24

.control
set num_threads=1
save v(vdd) v(clk) v(d) v(b) v(inp) v(inn) v(sp) v(sn) v(xup.thp) v(xup.thn)
tran 20p 3.75u
let half = v(vdd)[0]/2

* expected latch contents after each step
compose dexp values 0 1 0 1 1 1 0 0 0 0 0 0 1 0 1
compose bexp values 0 0 0 0 1 0 0 1 0 1 0 0 0 0 0
let wrong_decisions = 0
let k = 0
while k < 15
  let ts = k*250e-9 + 245e-9
  meas tran dv find v(d) at=$&ts
  meas tran bv find v(b) at=$&ts
  let dgot = dv > half
  let bgot = bv > half
  if dgot ne dexp[k]
    let wrong_decisions = wrong_decisions + 1
    echo "step $&k: d wrong"
  end
  if bgot ne bexp[k]
    let wrong_decisions = wrong_decisions + 1
    echo "step $&k: b wrong"
  end
  let k = k + 1
end

* decision time at 1 mV overdrive, clock midpoint to latch output midpoint
let t_decide_ns = 0
foreach step 1 2 3 6 14
  let tc = $step*250e-9 + 199e-9
  meas tran tclk when v(clk)=$&half rise=1 td=$&tc
  meas tran tout when v(d)=$&half cross=1 td=$&tc
  let t = (tout - tclk)*1e9
  echo "d step $step: $&t ns"
  if t > t_decide_ns
    let t_decide_ns = t
  end
end
foreach step 4 5 7 8 9 10
  let tc = $step*250e-9 + 199e-9
  meas tran tclk when v(clk)=$&half rise=1 td=$&tc
  meas tran tout when v(b)=$&half cross=1 td=$&tc
  let t = (tout - tclk)*1e9
  echo "b step $step: $&t ns"
  if t > t_decide_ns
    let t_decide_ns = t
  end
end

* threshold seen by the pairs in each select
meas tran th_norm avg v(xup.thp)-v(xup.thn) from=700n to=900n
meas tran th_zero avg v(xup.thp)-v(xup.thn) from=1200n to=1400n
meas tran th_plus avg v(xup.thp)-v(xup.thn) from=1950n to=2150n
meas tran th_minus avg v(xup.thp)-v(xup.thn) from=2450n to=2650n
let th_norm_mv = th_norm*1e3
let th_zero_mv = th_zero*1e3
let th_plus_mv = th_plus*1e3
let th_minus_mv = th_minus*1e3

* kickback on the differential input through the 1 kOhm legs
let kick = abs((v(inp)-v(inn)) - (v(sp)-v(sn)))
meas tran kick_max max kick from=3440n to=3470n
let kickback_mv = kick_max*1e3

echo "t_decide_ns = $&t_decide_ns"
echo "wrong_decisions = $&wrong_decisions"
echo "th_norm_mv = $&th_norm_mv"
echo "th_zero_mv = $&th_zero_mv"
echo "th_plus_mv = $&th_plus_mv"
echo "th_minus_mv = $&th_minus_mv"
echo "kickback_mv = $&kickback_mv"
.endc
.end
