Phase generator gaps and leads with drivers-sized loads

* supply and 2.75 MHz clock through 50 Ohm
Vdd vdd 0 {vdd}
Vclk ck 0 pulse(0 {vdd} 20n 1n 1n 180.8n 363.6n)
Rclk ck clk 50

Xph clk vdd 0 clkb p1 p1e p2 p2e phases

* latch clocks and gates of drivers, about 150 fF each
Xc1 clkb 0 sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
Xc2 p1 0 sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
Xc3 p1e 0 sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
Xc4 p2 0 sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
Xc5 p2e 0 sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66

.control
set num_threads=1
save v(vdd) v(clkb) v(p1) v(p1e) v(p2) v(p2e)
tran 20p 1.12u
let half = v(vdd)[0]/2
let low = v(vdd)[0]*0.1
let high = v(vdd)[0]*0.9

* edges in the second and third clocks
let gap12_ns = 1e6
let gap21_ns = 1e6
let lead1_ns = 1e6
let lead2_ns = 1e6
let clkb_lead_ns = 1e6
let edge_ns = 0
foreach n 2 3
  meas tran t_p1f when v(p1)=$&half fall=$n
  meas tran t_p1ef when v(p1e)=$&half fall=$n
  meas tran t_p2r when v(p2)=$&half rise=$n
  meas tran t_p2er when v(p2e)=$&half rise=$n
  meas tran t_p2f when v(p2)=$&half fall=$n
  meas tran t_p2ef when v(p2e)=$&half fall=$n
  meas tran t_p1r when v(p1)=$&half rise=$n
  meas tran t_p1er when v(p1e)=$&half rise=$n
  meas tran t_ckf when v(clkb)=$&half fall=$n
  meas tran t_ckr when v(clkb)=$&half rise=$n
  meas tran t_rise trig v(p1) val=$&low rise=$n targ v(p1) val=$&high rise=$n
  meas tran t_fall trig v(p2) val=$&high fall=$n targ v(p2) val=$&low fall=$n

  let first2 = t_p2r
  if t_p2er lt first2
    let first2 = t_p2er
  end
  let first1 = t_p1r
  if t_p1er lt first1
    let first1 = t_p1er
  end
  let g12 = (first2 - t_p1f)*1e9
  let g21 = (first1 - t_p2f)*1e9
  let l1 = (t_p1f - t_p1ef)*1e9
  let l2 = (t_p2f - t_p2ef)*1e9
  let c1 = (t_p1ef - t_ckf)*1e9
  let c2 = (t_p2ef - t_ckr)*1e9
  if g12 lt gap12_ns
    let gap12_ns = g12
  end
  if g21 lt gap21_ns
    let gap21_ns = g21
  end
  if l1 lt lead1_ns
    let lead1_ns = l1
  end
  if l2 lt lead2_ns
    let lead2_ns = l2
  end
  if c1 lt clkb_lead_ns
    let clkb_lead_ns = c1
  end
  if c2 lt clkb_lead_ns
    let clkb_lead_ns = c2
  end
  if t_rise*1e9 gt edge_ns
    let edge_ns = t_rise*1e9
  end
  if t_fall*1e9 gt edge_ns
    let edge_ns = t_fall*1e9
  end
end

* high time of p1e, the comparator-free part of phase 1
meas tran t_a when v(p1e)=$&half rise=2
meas tran t_b when v(p1e)=$&half fall=2
let p1e_high_ns = (t_b - t_a)*1e9

echo "gap12_ns = $&gap12_ns"
echo "gap21_ns = $&gap21_ns"
echo "lead1_ns = $&lead1_ns"
echo "lead2_ns = $&lead2_ns"
echo "clkb_lead_ns = $&clkb_lead_ns"
echo "edge_ns = $&edge_ns"
echo "p1e_high_ns = $&p1e_high_ns"
.endc
.end
