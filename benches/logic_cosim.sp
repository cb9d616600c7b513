Llacyra logic through d_cosim, smoke test of the Verilator model

* Run with ngspice -b from the project root after make logic. The model path
* is relative to that directory.
.model logic d_cosim simulation="build/logic/llacyra_cosim.so" delay=1n

.param vdd=1.8
.param tclk=363.636n

* bridges
.model to_digital adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=0.2n t_fall=0.2n

* sources
vclk clk_source 0 pulse(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
rclk clk_source clk 50
vrst rst_n 0 pwl(0 0 400n 0 401n {vdd})
ven en 0 {vdd}

* Decisions change at the clock start like the comparator latches. up is
* high in odd clocks and dn in every fourth clock from clock 0.
vup up 0 pulse(0 {vdd} {tclk} 1n 1n {tclk-1n} {2*tclk})
vdn dn 0 pulse(0 {vdd} 0 1n 1n {tclk-1n} {4*tclk})
vb b 0 {vdd}

adin [b dn up en rst_n clk] [b_d dn_d up_d en_d rst_n_d clk_d] to_digital

* d_cosim maps the first pin of each list to the top bit of the vector
alogic [b_d dn_d up_d en_d rst_n_d clk_d]
+ [radix15_d radix14_d radix13_d radix12_d radix11_d radix10_d radix9_d radix8_d
+ radix7_d radix6_d radix5_d radix4_d radix3_d radix2_d radix1_d
+ cal_done_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ fp_d frc_d last_d amp_d cal_d samp_d] logic

adout [samp_d cal_d amp_d last_d frc_d fp_d cal_done_d
+ code0_d code1_d code2_d code3_d code4_d code5_d code6_d code7_d code8_d code9_d]
+ [samp cal amp last frc fp cal_done
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9] to_analog

.control
set num_threads=1
save clk samp cal amp last frc fp cal_done code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
tran 90.909n 23.273u 0 100p

* d_cosim holds every output low at the operating point and drives the
* model's levels one delay after time zero, so idle_delay is that delay plus
* half an edge of the output bridge.
meas tran idle_delay when v(last)=0.9 rise=1
meas tran clock_to_mode trig v(clk) val=0.9 fall=7 targ v(samp) val=0.9 rise=1
let idle_delay_ns = idle_delay * 1e9
let clock_to_mode_ns = clock_to_mode * 1e9
echo "idle_delay_ns = $&idle_delay_ns"
echo "clock_to_mode_ns = $&clock_to_mode_ns"

* one sample a quarter clock after each rise, clock n at index 4n + 1
linearize samp cal amp last frc fp cal_done code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
let code = (code0 gt 0.9) + 2 * (code1 gt 0.9) + 4 * (code2 gt 0.9) + 8 * (code3 gt 0.9)
+ + 16 * (code4 gt 0.9) + 32 * (code5 gt 0.9) + 64 * (code6 gt 0.9) + 128 * (code7 gt 0.9)
+ + 256 * (code8 gt 0.9) + 512 * (code9 gt 0.9)

* Release reaches the state flops at the fall of clock 2, four idle clocks
* follow, the calibration pair fills clocks 7 to 38 and conversion frames
* start at clock 39.
let mode_errors = 0
let code_errors = 0
let n = 0
while n < 64
  let i = 4 * n + 1
  let want_samp = 0
  let want_cal = 0
  let want_amp = 0
  let want_last = 0
  let want_frc = 0
  let want_fp = 0
  let want_done = 0
  let want_code = 512
  if n < 7
    let want_last = 1
  else
    if n < 39
      let p = n - 7
      let c = p - 16 * floor(p / 16)
      if c = 0
        let want_samp = 1
        let want_cal = 1
      end
      if c = 1
        let want_frc = 1
        let want_fp = floor(p / 16)
      end
      if c > 0 & c < 15
        let want_amp = 1
      end
      if c = 15
        let want_last = 1
      end
    else
      let c = (n - 39) - 11 * floor((n - 39) / 11)
      if c = 0
        let want_samp = 1
      end
      if c > 0 & c < 10
        let want_amp = 1
      end
      if c = 10
        let want_last = 1
      end
    end
  end
  * CAL_DONE rises with the weights, at the fall in clock 10 of the first frame
  if n > 49
    let want_done = 1
  end

  * frame 1 decisions -1 +1 0 +1 -1 +1 0 +1 -1 +1 with b = 1 give Q = -819,
  * frame 2 decisions +1 -1 +1 0 +1 -1 +1 0 +1 -1 with b = 1 give Q = 1637
  if n > 50
    let want_code = 409
  end
  if n > 61
    let want_code = 716
  end

  let got = (samp[i] gt 0.9) + 2 * (cal[i] gt 0.9) + 4 * (amp[i] gt 0.9) + 8 * (last[i] gt 0.9)
  + + 16 * (frc[i] gt 0.9) + 32 * (fp[i] gt 0.9) + 64 * (cal_done[i] gt 0.9)
  let want = want_samp + 2 * want_cal + 4 * want_amp + 8 * want_last + 16 * want_frc
  + + 32 * want_fp + 64 * want_done
  if got ne want
    let mode_errors = mode_errors + 1
    echo mismatch at clock $&n: levels $&got, expected $&want
  end
  if code[i] ne want_code
    let code_errors = code_errors + 1
    echo mismatch at clock $&n: code $&code[$&i], expected $&want_code
  end
  let n = n + 1
end

let first_code = code[4 * 51 + 1]
echo "mode_errors = $&mode_errors"
echo "first_code = $&first_code"
echo "code_errors = $&code_errors"
.endc

.end
