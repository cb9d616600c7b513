Sampling of a late input step, and the summing node in the unity-gain reset before it
.include ../circuits/adc_channel.spice

.param tclk = {1/2.75meg}
.param first = 20n
.param vcm0 = 0.9

* The leg reaches 0.95 V 30 ns before CLK falls and the top plates open. Cs and
* Cf charge together through 1 kOhm, the input gates and the top-plate switch,
* and with every switch at its 5 kOhm bound that loop settles 50 mV to 0.1 LSB
* in about 30 ns. A transmission gate that is off at mid-rail takes several
* times longer.
.param step_lead = 30n
.param step_end = {first + 4.5*tclk - step_lead}

* The frozen copy keeps its clock high from the middle of clock 4 phase 1, so it
* stays in the reset of clock 0 and gives the settled summing node. The clocked
* copy is held the same way one clock later, once its last measured edge has
* passed, so that the rest of the run has no edges.
.param freeze = {first + 4.25*tclk}
.param hold = {first + 5.25*tclk}
.param tstop = {first + 5.75*tclk}
.csparam tclk = {tclk}
.csparam first = {first}
.csparam tstop = {tstop}
.csparam step_end = {step_end}

* one channel with its ladder, bias, and the networks at its pins
.subckt channel_copy vdd clk_source inp_source inn_source vrefp_source vrefn_source vcm_source samp cal amp last frc fp
Rclk clk_source clk 50
Rinp inp_source inp 1k
Rinn inn_source inn 1k
Rrefp vrefp_source vrefp 50
Crefp vrefp 0 10n
Rrefn vrefn_source vrefn 50
Crefn vrefn 0 10n
Rcm vcm_source vcm 50
Ccm vcm 0 10n
Ibias vdd ibias 5u
XLAD vrefp vrefn r11 r10 r09 r08 r07 0 ladder
XBIAS ibias vdd vdd 0 ibn ibnc ibp ibpc bias
XCH inp inn vcm vrefp vrefn r11 r10 r09 r08 r07 ibn ibnc ibp ibpc clk samp cal amp last frc fp up dn b vdd 0 adc_channel
.ends channel_copy

* supply and references
Vdd vdd 0 {vdd}
Vrefp vrefp_source 0 1.3
Vrefn vrefn_source 0 0.5
Vcm vcm_source 0 {vcm0}

* 2.75 MHz clock with 1 ns edges, its held copy and its frozen copy
Vclk clk_source 0 pulse(0 {vdd} {first} 1n 1n {tclk/2-1n} {tclk})
Bheld held_source 0 v = time < {hold} ? v(clk_source) : {vdd}
Bfrozen frozen_source 0 v = time < {freeze} ? v(clk_source) : {vdd}

* Mode levels change 10 ns after CLK falls and describe the next clock:
* 0 last, 1 samp, 2 amp, 3 last, 4 samp, 5 amp. Clock 4 is the measured
* clock 0 of a frame.
* Clocks 1 to 3 leave a residue of 0.64 V in CH at the end of a frame, so the
* reset of clock 3 phase 2 and clock 4 phase 1 starts from a large step.
Vsamp samp 0 pwl(0 0 {first+0.5*tclk+10n} 0 {first+0.5*tclk+11n} {vdd} {first+1.5*tclk+10n} {vdd} {first+1.5*tclk+11n} 0
+ {first+3.5*tclk+10n} 0 {first+3.5*tclk+11n} {vdd} {first+4.5*tclk+10n} {vdd} {first+4.5*tclk+11n} 0)
Vamp amp 0 pwl(0 0 {first+1.5*tclk+10n} 0 {first+1.5*tclk+11n} {vdd} {first+2.5*tclk+10n} {vdd} {first+2.5*tclk+11n} 0
+ {first+4.5*tclk+10n} 0 {first+4.5*tclk+11n} {vdd})
Vlast last 0 pwl(0 {vdd} {first+0.5*tclk+10n} {vdd} {first+0.5*tclk+11n} 0 {first+2.5*tclk+10n} 0 {first+2.5*tclk+11n} {vdd}
+ {first+3.5*tclk+10n} {vdd} {first+3.5*tclk+11n} 0)
Vcal cal 0 0
Vfrc frc 0 0
Vfp fp 0 0

* inputs 0.72 V apart for clock 1, then both at VCM until the late step
Vinp inp_source 0 pwl(0 {vcm0+0.36} {first+2.25*tclk} {vcm0+0.36} {first+2.25*tclk+1n} {vcm0}
+ {step_end-1n} {vcm0} {step_end} {vcm0+0.05})
Vinn inn_source 0 pwl(0 {vcm0-0.36} {first+2.25*tclk} {vcm0-0.36} {first+2.25*tclk+1n} {vcm0})

Xclocked vdd held_source inp_source inn_source vrefp_source vrefn_source vcm_source samp cal amp last frc fp channel_copy
Xfrozen vdd frozen_source inp_source inn_source vrefp_source vrefn_source vcm_source samp cal amp last frc fp channel_copy

.tran 0.2n {tstop} 0 1n

.control
set num_threads=1
option reltol=1e-4
save v(vdd) v(xclocked.xch.vop) v(xclocked.xch.von) v(xclocked.xch.p1e) v(xclocked.xch.p2e) v(xfrozen.xch.xp) v(xfrozen.xch.xn)
save v(xclocked.xch.xmdac.xp.bs) v(xclocked.xch.xmdac.xp.t) v(xclocked.xch.xmdac.xn.bs) v(xclocked.xch.xmdac.xn.t)
run
let half = v(vdd)[0]/2
let lsb = 1.6/1024
let output = v(xclocked.xch.vop) - v(xclocked.xch.von)
let summing = v(xfrozen.xch.xp) - v(xfrozen.xch.xn)
let across_cs = v(xclocked.xch.xmdac.xp.bs) - v(xclocked.xch.xmdac.xp.t) - v(xclocked.xch.xmdac.xn.bs) + v(xclocked.xch.xmdac.xn.t)
let clock3 = first + 3*tclk
let clock4 = first + 4*tclk
let clock5 = first + 5*tclk

* Every measure starts from a value it cannot return, and a miss stops the run.
let misses = 0

* edges of clock 4
let t_p1e = -1
let t_p2e = -1
meas tran t_p1e when v(xclocked.xch.p1e)=half fall=1 td=$&clock4
meas tran t_p2e when v(xclocked.xch.p2e)=half fall=1 td=$&clock5
if t_p1e < clock4
  let misses = misses + 1
end
if t_p2e < clock5
  let misses = misses + 1
end
let read_time = t_p2e - 2n
let held_time = clock3 + tclk/2 - 5n
let late_time = tstop - 1n
let drift_time = tstop - 101n

* residue held before the reset, sampled output, and summing node
let held_v = 1e9
let sampled_v = 1e9
let summing_edge = 1e9
let summing_late = 1e9
let summing_before = 1e9
meas tran held_v find output at=$&held_time
meas tran sampled_v find output at=$&read_time
meas tran summing_edge find summing at=$&t_p1e
meas tran summing_late find summing at=$&late_time
meas tran summing_before find summing at=$&drift_time
foreach name held_v sampled_v summing_edge summing_late summing_before
  if abs($name) > 1e8
    let misses = misses + 1
  end
end

* last crossing of the 0.2 mV band since the reset of clock 3 began
let reset_start = clock3 + tclk/2
let sum_error = abs(summing - summing_late)
let t_crossed = -1
meas tran t_crossed when sum_error=0.2m cross=last from=$&reset_start to=$&t_p1e
if t_crossed < reset_start
  let misses = misses + 1
end

* voltage across Cs against the input when the top plates open
let band = lsb/10
let track_error = abs(across_cs - 0.05)
let track_left = 1e9
meas tran track_left find track_error at=$&t_p1e
if abs(track_left) > 1e8
  let misses = misses + 1
end

if misses > 0
  echo "error: $&misses measures of the sampling bench found nothing"
else
  * The settled summing node is the frozen copy's at the end of the run, 450 ns
  * after phi1e. Its drift over the last 100 ns shows how still that value is.
  let held_residue_mv = 1000*held_v
  let sampled_mv = 1000*sampled_v
  let sample_error_lsb = abs(sampled_v - 0.05)/lsb
  let sum_settle_mv = 1000*abs(summing_edge - summing_late)
  let sum_drift_mv = 1000*abs(summing_late - summing_before)
  let sum_margin_ns = 1e9*(t_p1e - t_crossed)
  if sum_settle_mv > 0.2
    let sum_margin_ns = -sum_margin_ns
  end
  echo "held_residue_mv = $&held_residue_mv"
  echo "sampled_mv = $&sampled_mv"
  echo "sample_error_lsb = $&sample_error_lsb"
  echo "sum_settle_mv = $&sum_settle_mv"
  echo "sum_drift_mv = $&sum_drift_mv"
  echo "sum_margin_ns = $&sum_margin_ns"

  * time the step takes to reach Cs within 0.1 LSB, where it gets there
  if track_left < band
    let t_tracked = -1
    meas tran t_tracked when track_error=$&band cross=last from=$&step_end to=$&t_p1e
    if t_tracked < step_end
      echo "error: the step on Cs never crossed 0.1 LSB"
    else
      let track_ns = 1e9*(t_tracked - step_end)
      echo "track_ns = $&track_ns"
    end
  else
    echo "Cs is still more than 0.1 LSB from the input when the top plates open"
  end
end
.endc
.end
