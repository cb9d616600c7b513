* Llacyra top: shared ladder and bias, one channel, and its logic through d_cosim
.subckt adc vdd vss inp inn vcm vrefp vrefn ibias clk rst_n en dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 cal_done

* shared references and bias
XLAD vrefp vrefn r11 r10 r09 r08 r07 vss ladder
XBIAS ibias en vdd vss ibn ibnc ibp ibpc bias

* channel
XCH inp inn vcm vrefp vrefn r11 r10 r09 r08 r07 ibn ibnc ibp ibpc clk samp cal amp last frc fp up dn b vdd vss adc_channel

* logic
* The Verilator model is built by make logic. Its outputs sit low at the operating point
* and take their reset levels one delay later.
.model adc_logic d_cosim simulation="$ROOT/build/logic/llacyra_cosim.so" delay=1n
.model adc_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p
.model adc_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=0.2n t_fall=0.2n
AIN [b dn up en rst_n clk] [b_d dn_d up_d en_d rst_n_d clk_d] adc_in
ALOGIC [b_d dn_d up_d en_d rst_n_d clk_d]
+ [radix15_d radix14_d radix13_d radix12_d radix11_d radix10_d radix9_d radix8_d
+ radix7_d radix6_d radix5_d radix4_d radix3_d radix2_d radix1_d
+ cal_done_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ fp_d frc_d last_d amp_d cal_d samp_d] adc_logic
AOUT [samp_d cal_d amp_d last_d frc_d fp_d cal_done_d code0_d code1_d code2_d code3_d code4_d code5_d code6_d code7_d code8_d code9_d]
+ [samp cal amp last frc fp cal_done dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9] adc_out

* Bits 15 to 1 of the calibration's radix code E, two's complement, for the
* benches only. They are no pins of the converter and drive nothing.
ARADIX [radix1_d radix2_d radix3_d radix4_d radix5_d radix6_d radix7_d
+ radix8_d radix9_d radix10_d radix11_d radix12_d radix13_d radix14_d radix15_d]
+ [radix1 radix2 radix3 radix4 radix5 radix6 radix7
+ radix8 radix9 radix10 radix11 radix12 radix13 radix14 radix15] adc_out

* wire estimates: mode levels run across the channel to the drivers
CWSAMP samp vss 10f
CWCAL cal vss 10f
CWAMP amp vss 10f
CWLAST last vss 10f
CWFRC frc vss 10f
CWFP fp vss 10f
.ends adc
