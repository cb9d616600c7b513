Comparator trip points at each threshold in use, by binary search

* supply, references and ladder
Vdd vdd 0 {vdd}
Vrp rp 0 1.3
Vrn rn 0 0.5
Rrp rp vrefp 50
Rrn rn vrefn 50
Xcp vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=2236 l=2236
Xcn vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=2236 l=2236
Xlad vrefp vrefn r11 r10 r09 r08 r07 0 ladder

* residue about VCM through 1 kOhm per leg, OTA output plates about 0.5 pF a side
Vinp sp 0 dc 0.9
Vinn sn 0 dc 0.9
Rinp sp inp 1k
Rinn sn inn 1k
Xcip inp 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
Xcin inn 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* One strobe through 50 Ohm. The outputs are read at the end of the run, 20 ns
* after it rises, so that a decision 0.2 mV from the trip point has regenerated.
Vclk ck 0 pulse(0 {vdd} 5n 1n 1n 30n 100n)
Rclk ck clk 50

* Selects as the drivers set them. The latches stay shut, and the bench reads
* the StrongARM outputs, which start from precharge in every run.
Vsnorm snorm 0 dc 0
Vszero szero 0 dc 0
Vsplus_u splus_u 0 dc 0
Vsminus_u sminus_u 0 dc 0
Vsplus_d splus_d 0 dc 0
Vsminus_d sminus_d 0 dc 0
Ven en 0 dc 0

* both comparators of the channel on the same residue and taps
Xup inp inn r11 r10 r09 r08 r07 clk en en snorm szero splus_u sminus_u d b vdd 0 comparator
Xdn inn inp r11 r10 r09 r08 r07 clk en en snorm szero splus_d sminus_d d2 b2 vdd 0 comparator
Xld d 0 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
Xlb b 0 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
Xld2 d2 0 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
Xlb2 b2 0 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24

.csparam supply = {vdd}
.option reltol=1e-5 vntol=1e-7

.control
set num_threads=1
save v(xup.outa) v(xup.outb) v(xdn.outa) v(xdn.outb)

* Thresholds in use, in vop - von: the up comparator at +V/4 and the down
* comparator at -V/4 in normal clocks, and the up comparator's second strobe
* at 0, +V/2 and -V/2. The down comparator sees von - vop, so a decision of
* its own means vop - von is below its trip point. Negative entries are
* bracketed, because compose reads "0.2 -0.2" as a single difference.
set names = ( offset_up_norm_mv offset_dn_norm_mv offset_up_zero_mv offset_up_plus_mv offset_up_minus_mv )
compose target values 0.2 (-0.2) 0 0.4 (-0.4)
compose from_dn values 0 1 0 0 0
compose on_norm values 1 1 0 0 0
compose on_zero values 0 0 1 0 0
compose on_plus_u values 0 0 0 1 0
compose on_minus_u values 0 0 0 0 1
compose on_plus_d values 0 0 0 0 1
compose on_minus_d values 0 0 0 1 0

* Each search starts 100 mV either side of the ideal trip point and halves
* the interval nine times, to 0.4 mV. Both ends must decide as expected, and
* every decision must regenerate to more than half the supply. Plots are
* destroyed after each decision, so the working vectors stay in const.
set span = 0.1
set steps = 9
let misses = 0
let worst = 0
let c = 0
foreach name $names
  let vset = on_norm[$&c]*supply
  alter vsnorm dc = $&vset
  let vset = on_zero[$&c]*supply
  alter vszero dc = $&vset
  let vset = on_plus_u[$&c]*supply
  alter vsplus_u dc = $&vset
  let vset = on_minus_u[$&c]*supply
  alter vsminus_u dc = $&vset
  let vset = on_plus_d[$&c]*supply
  alter vsplus_d dc = $&vset
  let vset = on_minus_d[$&c]*supply
  alter vsminus_d dc = $&vset
  let goal = target[$&c]
  let dn = from_dn[$&c]
  let lo = goal - $span
  let hi = goal + $span
  let case_misses = 0

  let k = 0
  while k lt $steps + 2
    let vd = (lo + hi)/2
    if k eq 0
      let vd = lo
    end
    if k eq 1
      let vd = hi
    end
    let vp = 0.9 + vd/2
    let vn = 0.9 - vd/2
    alter vinp dc = $&vp
    alter vinn dc = $&vn
    tran 0.1n 25n 0 0.2n

    let last = length(time) - 1
    if const.dn eq 1
      let va = v(xdn.outa)[last]
      let vb = v(xdn.outb)[last]
    else
      let va = v(xup.outa)[last]
      let vb = v(xup.outb)[last]
    end
    let swing = abs(va - vb)
    let above = va lt vb
    if const.dn eq 1
      let above = 1 - above
    end
    set swing = $&swing
    set above = $&above
    destroy all

    if $swing lt supply/2
      echo "error: $name at $&vd V did not regenerate"
      let case_misses = case_misses + 1
    end
    if k eq 0
      if $above eq 1
        echo "error: $name trips more than $span V below its threshold"
        let case_misses = case_misses + 1
      end
    end
    if k eq 1
      if $above eq 0
        echo "error: $name trips more than $span V above its threshold"
        let case_misses = case_misses + 1
      end
    end
    if k gt 1
      if $above eq 1
        let hi = vd
      else
        let lo = vd
      end
    end
    let k = k + 1
  end

  if case_misses eq 0
    let offset = 1000*((lo + hi)/2 - goal)
    echo "$name = $&offset"
    if abs(offset) gt worst
      let worst = abs(offset)
    end
  end
  let misses = misses + case_misses
  let c = c + 1
end

if misses gt 0
  echo "error: $&misses decisions of the offset search went wrong"
else
  echo "offset_worst_mv = $&worst"
end
.endc
.end
