Drivers through one normal frame and a short calibration excerpt

* supply and 2.75 MHz clock through 50 Ohm
Vdd vdd 0 {vdd}
Vclk ck 0 pulse(0 {vdd} 20n 1n 1n 180.8n 363.6n)
Rclk ck clk 50

Xph clk vdd 0 clkb p1 p1e p2 p2e phases

* Mode levels change 10 ns after CLK falls and describe the next clock:
* 0 idle last, 1 samp, 2 to 10 amp, 11 last, 12 samp with cal,
* 13 and 14 amp with frc (fp high, then low), 15 amp, 16 last.
* Decisions change 3 ns after CLK rises, inside the comparator window.
Vsamp samp 0 pwl(0 0 211.8n 0 212.8n {vdd} 575.4n {vdd} 576.4n 0 4211.4n 0 4212.4n {vdd} 4575.0n {vdd} 4576.0n 0)
Vcal cal 0 pwl(0 0 4211.4n 0 4212.4n {vdd} 4575.0n {vdd} 4576.0n 0)
Vamp amp 0 pwl(0 0 575.4n 0 576.4n {vdd} 3847.8n {vdd} 3848.8n 0 4575.0n 0 4576.0n {vdd} 5665.8n {vdd} 5666.8n 0)
Vlast last 0 pwl(0 {vdd} 211.8n {vdd} 212.8n 0 3847.8n 0 3848.8n {vdd} 4211.4n {vdd} 4212.4n 0 5665.8n 0 5666.8n {vdd})
Vfrc frc 0 pwl(0 0 4575.0n 0 4576.0n {vdd} 5302.2n {vdd} 5303.2n 0)
Vfp fp 0 pwl(0 0 4575.0n 0 4576.0n {vdd} 4938.6n {vdd} 4939.6n 0)
Vup up 0 pwl(0 0 386.6n 0 387.6n {vdd} 750.2n {vdd} 751.2n 0 1113.8n 0 1114.8n {vdd} 1477.4n {vdd} 1478.4n 0 2204.6n 0 2205.6n {vdd} 2931.8n {vdd} 2932.8n 0 3659.0n 0 3660.0n {vdd} 4022.6n {vdd} 4023.6n 0 5113.4n 0 5114.4n {vdd} 5477.0n {vdd} 5478.0n 0 5840.6n 0 5841.6n {vdd})
Vdn dn 0 pwl(0 0 750.2n 0 751.2n {vdd} 1113.8n {vdd} 1114.8n 0 1841.0n 0 1842.0n {vdd} 2204.6n {vdd} 2205.6n 0 2931.8n 0 2932.8n {vdd} 3295.4n {vdd} 3296.4n 0 4022.6n 0 4023.6n {vdd} 4386.2n {vdd} 4387.2n 0 4749.8n 0 4750.8n {vdd} 5113.4n {vdd} 5114.4n 0 5477.0n 0 5478.0n {vdd} 5840.6n {vdd} 5841.6n 0)

Xdrv p1 p1e p2 p2e clkb samp cal amp last frc fp up dn tv tx bi bib bt btb bso bsob bfo bfob dpp_b dnp dpn_b dnn dz bfc hv hx xo xob cclk enm enb snorm szero splus_u sminus_u splus_d sminus_d vdd 0 drivers

* MDAC switch gates, two of about 10 fF on each net
Xl_tv tv 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Xl_tx tx 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Xl_bi bi 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Xl_bib bib 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Xl_bt bt 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Xl_btb btb 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Xl_bso bso 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Xl_bsob bsob 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Xl_bfo bfo 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Xl_bfob bfob 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Xl_dpp_b dpp_b 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Xl_dnp dnp 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Xl_dpn_b dpn_b 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Xl_dnn dnn 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Xl_dz dz 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Xl_bfc bfc 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Xl_hv hv 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Xl_hx hx 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Xl_xo xo 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Xl_xob xob 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16

* comparator clock, enables and selects of the two comparators
Xl_cclk cclk 0 sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87
Xl_enm enm 0 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
Xl_enb enb 0 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
Xl_snorm snorm 0 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
Xl_szero szero 0 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
Xl_splus_u splus_u 0 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xl_sminus_u sminus_u 0 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xl_splus_d splus_d 0 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xl_sminus_d sminus_d 0 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
.control
set num_threads=1
save v(vdd) v(clkb) v(p1) v(p2) v(tv) v(tx) v(bi) v(bib) v(bt) v(btb) v(bso) v(bsob) v(bfo) v(bfob) v(dpp_b) v(dnp) v(dpn_b) v(dnn) v(dz) v(bfc) v(hv) v(hx) v(xo) v(xob) v(cclk) v(enm) v(enb) v(snorm) v(szero) v(splus_u) v(sminus_u) v(splus_d) v(sminus_d)
tran 0.5n 6.2u
let half = v(vdd)[0]/2

* levels of each clock, and decisions
compose samp_k values 0 1 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 0
compose cal_k values 0 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 0
compose amp_k values 0 0 1 1 1 1 1 1 1 1 1 0 0 1 1 1 0 0
compose last_k values 1 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 1 1
compose frc_k values 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 0 0 0
compose fp_k values 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0
compose up_k values 0 1 0 1 0 0 1 1 0 0 1 0 0 0 1 0 1
compose dn_k values 0 0 1 0 0 1 0 0 1 0 0 1 0 1 0 1 0
* Every output is checked against its equation in the middle of each phase.
* In phase 1 of clock n both latches hold clock n. In phase 2, A is already
* transparent to clock n + 1 and B holds clock n.
let gate_errors = 0
let n = 0
while n lt 17
  let ph = 1
  while ph lt 3
    if ph eq 1
      let ts = 20e-9 + n*363.6e-9 + 91e-9
      let q_1 = 1
      let na = n
    else
      let ts = 20e-9 + n*363.6e-9 + 272.7e-9
      let q_1 = 0
      let na = n + 1
    end
    let q_2 = 1 - q_1
    let q_clk = q_1
    let sa = samp_k[$&na]
    let ca = cal_k[$&na]
    let aa = amp_k[$&na]
    let la = last_k[$&na]
    let fa = frc_k[$&na]
    let pa = fp_k[$&na]
    let sb = samp_k[$&n]
    let ab = amp_k[$&n]
    let lb = last_k[$&n]
    let u = up_k[$&n]
    let w = dn_k[$&n]

    let d_p = fa*pa + (1 - fa)*u
    let d_n = (1 - fa)*w
    let d_z = (1 - d_p)*(1 - d_n)
    let dac = q_1*aa

    let t1 = q_1*(sa + la - sa*la)
    let t2 = q_2*(ab + lb - ab*lb)
    let e_tv = t1 + t2 - t1*t2
    let t1 = q_2*sb
    let t2 = q_1*aa
    let e_tx = t1 + t2 - t1*t2
    let e_bi = q_1*sa*(1 - ca)
    let e_bib = 1 - e_bi
    let e_bt = q_1*sa*ca
    let e_btb = 1 - e_bt
    let t1 = q_2*(sb + ab - sb*ab)
    let t2 = q_1*la
    let e_bso = t1 + t2 - t1*t2
    let e_bsob = 1 - e_bso
    let t2 = q_1*(aa + la - aa*la)
    let e_bfo = t1 + t2 - t1*t2
    let e_bfob = 1 - e_bfo
    let e_dnn = dac*d_p
    let e_dpp_b = 1 - e_dnn
    let e_dnp = dac*d_n
    let e_dpn_b = 1 - e_dnp
    let t1 = dac*d_z
    let t2 = q_2*lb
    let e_dz = t1 + t2 - t1*t2
    let e_bfc = q_2*lb
    let t1 = q_1*(sa + aa - sa*aa)
    let t2 = q_2*(sb + lb - sb*lb)
    let e_hv = t1 + t2 - t1*t2
    let t1 = q_2*ab
    let t2 = q_1*la
    let e_hx = t1 + t2 - t1*t2
    let t1 = q_1*sa
    let t2 = q_2*lb
    let e_xo = t1 + t2 - t1*t2
    let e_xob = 1 - e_xo
    let e_cclk = 0
    let e_enm = q_clk
    let e_enb = (1 - q_clk)*la
    let e_snorm = 1 - lb
    let e_szero = lb*(1 - u)*(1 - w)
    let e_splus_u = lb*u
    let e_sminus_u = lb*w
    let e_splus_d = lb*w
    let e_sminus_d = lb*u

    foreach name tv tx bi bib bt btb bso bsob bfo bfob dpp_b dnp dpn_b dnn dz bfc hv hx xo xob cclk enm enb snorm szero splus_u sminus_u splus_d sminus_d
      meas tran got find v($name) at=$&ts
      let high = got gt half
      let want = e_$name
      if high ne want
        let gate_errors = gate_errors + 1
        echo "clock $&n phase $&ph: $name wrong"
      end
    end
    let ph = ph + 1
  end

  * comparator windows: after p2e falls, and after p1e falls in a last clock
  let ts = 20e-9 + n*363.6e-9 + 3e-9
  meas tran got find v(cclk) at=$&ts
  if got lt half
    let gate_errors = gate_errors + 1
    echo "clock $&n: window 1 missing"
  end
  let ts = 20e-9 + n*363.6e-9 + 185.3e-9
  meas tran got find v(cclk) at=$&ts
  let high = got gt half
  let want = last_k[$&n]
  if high ne want
    let gate_errors = gate_errors + 1
    echo "clock $&n: window 2 wrong"
  end
  let n = n + 1
end

* time with two DAC switches of one side on, gate past mid-rail
let on_pp = v(dpp_b) lt half
let on_np = v(dnp) gt half
let on_pn = v(dpn_b) lt half
let on_nn = v(dnn) gt half
let on_z = v(dz) gt half
let both = on_pp*on_np + on_pp*on_z + on_np*on_z + on_pn*on_nn + on_pn*on_z + on_nn*on_z
let overlap = both gt 0
meas tran overlap_s integ overlap from=20n to=6.2u
let dac_overlap_ns = overlap_s*1e9

* slowest 10 to 90 % edge among a few loaded gates
let low = v(vdd)[0]*0.1
let top = v(vdd)[0]*0.9
let edge_ns = 0
foreach name tv dnn dpp_b xob bso
  meas tran t_r trig v($name) val=$&low rise=2 targ v($name) val=$&top rise=2
  meas tran t_f trig v($name) val=$&top fall=2 targ v($name) val=$&low fall=2
  if t_r*1e9 gt edge_ns
    let edge_ns = t_r*1e9
  end
  if t_f*1e9 gt edge_ns
    let edge_ns = t_f*1e9
  end
end

echo "gate_errors = $&gate_errors"
echo "dac_overlap_ns = $&dac_overlap_ns"
echo "edge_ns = $&edge_ns"
.endc
.end
