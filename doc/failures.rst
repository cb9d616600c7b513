Design failures
===============

Each entry is a failure met while designing, with its cause and the fix.

LVT PMOS below its minimum length
---------------------------------

The first switch netlist gave the LVT PMOS devices L = 0.15 um, and ngspice stopped with "could not
find a valid modelname". The kit bins pfet_01v8_lvt from L = 0.35 um only. The transmission gates and the
VREFP leg now use L = 0.35 um.

Summing-node and VCM switches too weak at ss_cold
-------------------------------------------------

At 3 um by 0.5 um the NMOS LVT switch measured 5.7 kOhm at 0.95 V at ss_cold, above the 5 kOhm target
(ron bench). Body effect at 0.9 V raises the threshold, and only 0.8 V of drive is left at 1.71 V. The
devices were widened to 6 um, which gives 4.6 kOhm there.

Comparator latch flipped by a long time step
--------------------------------------------

In the first whole-converter run, codes at ±0.72 V and at −0.1 V were tens of codes off. Both comparators
decided correctly within a nanosecond of the strobe, but about 6 ns later one of them flipped, so the
DAC saw both decisions at once. The flip happened in a single 0.2 ns step, with no intermediate
points, while the phase generator switched elsewhere in the circuit. A regenerated StrongARM output holds
under 10 fC, below ngspice's default charge tolerance of 10 fC, so the time-step control accepted a
step in which Newton's method had converged to the other state of the latch. A 25 fF MIM capacitor on
each comparator output fixed it at no cost in run time; a charge tolerance of 0.1 fC fixed it as well but
tripled the run time.

The 25 fF capacitors then failed the review row comparator_latches at ss_hot (make test, 2026-12-25):
the slower regeneration moved the trip points of the ±V/2 thresholds by more than the bench's 20 mV, and
b was wrong twice. Without the capacitors, and with 12 or 17 fF, the comparator bench gives no wrong
decision at any corner (signoff sim comparator, 2026-12-25). The capacitors are now 17 fF.

Common-mode error at full swing, first CMFB
-------------------------------------------

The first CMFB had two DDA pairs on tails of about 3.6 µA mirrored from ibp, and each sense device was
split into a half for the slow path and a half for the fast path. The cm_error bench on the schematic
(signoff sim, 2026-12-25), with eight mismatch samples, gave a worst output common-mode error of 15.1 mV at tt, 30.3 mV at ss_cold,
14.4 mV at ss_hot and 30.0 mV at ff_cold, against a limit of 15 mV. The error was mostly odd in the
differential output, so the two pairs had unequal gain. The 22 µm² tails ran at a gm/Id of 16 and
differed by about 3 % (one sigma). The share of each pair that reached the slow path differed by a
similar amount, because the two halves of a sense device do not match, and the slow path sees that as
a tail mismatch too. With their wells at VDD the pairs also sat at different body bias at full swing,
which added a few millivolts of even error, and the sense diode sat 0.13 V above vtc, which gave a
systematic offset of 2 to 6 mV.

Common-mode error at full swing, second CMFB
--------------------------------------------

The slow path now has pairs of its own, 80 µm² LVT devices in n-wells tied to their tails. Each of their
tails is two 48 µm² units in strong inversion on a local 2.4 µA reference. The fast path has small pairs
on separate ibp tails, whose reference halves drain into a copy of the fast diode. The slow mirror is 1:1
and wide enough that sense sits near vtc. The followers run at 3.6 µA and the dividers at 470 kΩ, so that
the common-mode loop keeps its margin and start-up stays short with the larger gate load. XK6 subtracts
3.6 µA instead of 4.3 µA, which moves the idle current of the controlled OTA tail from 16 to 18 µA at tt
and keeps it clear of cut-off in the worst samples.

In the signoff sim runs of 2026-12-25, before the amplifier's cascodes were lengthened, the cm_error
bench on the schematic gave a worst error over eight samples of 6.5 mV at tt, 8.3 mV at ss_cold, 7.4 mV
at ss_hot and 7.8 mV at ff_cold. Over 40 samples it stays within 10.5 mV at every corner. The loop
bench gives a common-mode phase margin of at least 58.3° and a common-mode crossover of 7.2 to 9.9 MHz
over the corners, where the first CMFB crossed at 8.0 to 11.3 MHz. Start-up takes at most 2.9 µs, and
the supply current of the amplifier with its bias rises from 77 to 86 µA at tt.

Residue amplifier gain below its target
---------------------------------------

The first whole-converter run with mode-change figures gave a difference of the two r1 of the calibration
pair 0.95 mV short of VREFP − VREFN at tt (signoff sim adc_dc, 2026-12-25), against the review's 0.5 mV.
The shortfall was the closed-loop gain error of the amplify configuration. An operating-point analysis of
the amplifier alone gave 65 dB of DC gain at mid-swing, below the plan's 70 dB, because the PMOS and NMOS
cascodes at L = 0.5 µm had an intrinsic gain of about 50. Both cascodes are now at L = 1 µm with twice
the width, which gives 71 dB at tt. In signoff sim at tt (2026-12-25) the loop bench still gives 77.7° in the fastest differential
configuration and the settling error stays under 1 µV at tt.

Controlled tail spread from the PMOS bias diode
-----------------------------------------------

Every PMOS current source on ibp followed XB5, a single 3/0.5 µm diode, while the sinks followed ibn, so
the mismatch of that one device moved all the PMOS sources at once and the controlled tail XM4 took up
the difference. The tail bench (signoff sim signoff/review.toml tail --samples 8, schematic,
2026-12-25) gave a sigma of 5.39 µA at tt, 6.52 µA at ss_cold, 4.93 µA at ss_hot and 6.05 µA at
ff_cold, with one ff_cold sample at 2.4 µA, close to cut-off. XB5 is now three 3/1.5 µm fingers, and
XM5, XM6, the fast tails XD1 and XD2 and XK6 are whole fingers of the same unit, so the mirror ratios
hold over the corners. The same bench gives 3.50, 3.83, 3.15 and 4.03 µA, and 3.45 µA over 40 samples
at tt, where it was 5.17 µA. Most of what is left comes from the NMOS mirror of the fast path and from
the bias block. Making that mirror longer dropped the common-mode phase margin to 47.6° at tt.

A first try with XB5 as one 9 µm finger moved the tail by tens of µA, because a wide single finger has
another threshold than the 3 µm fingers of XM5.

Common-mode bandwidth, first attempt
------------------------------------

The stretch row cm_bandwidth was 0.21 to 0.26, and the fast path gave 49.9 µS per side at tt and
46.4 µS at ss_hot against the design review's 60 µS (R2). The attempt left every current as it was.
The fast pairs went from 6/3.4 to 6/1.5 µm, near weak inversion. The vpf mirror (XK7, XM7, XM8) went
to 2 µm fingers, which lowers the gate load on vpf. The input pair went from 12/0.5 to 4/0.5 µm,
which lowers the differential loop's crossover. Runs: signoff sim signoff/adc.toml loop settle
--schematic, schematic, 2026-12-25.

With all three steps the ratio was 0.41 at tt, 0.42 at ss_cold, 0.44 at ss_hot and 0.37 at ff_cold.
The settling error rose to 0.33 mV at ss_cold and 0.35 mV at ss_hot (from 0.10 and 0.06 mV), and the
amplify loop gain fell by 0.6 to 0.9 dB. The input-pair step was dropped, because it spent most of the
settling margin and some OTA noise for 0.06 of a row that stays far from 1.

The first two steps were kept. They gave 0.335, 0.334, 0.359 and 0.309, and a fast path of 66.6,
75.9, 60.9 and 77.4 µS per side. The common-mode margin stays at 53.4° or more, every other row
holds at the four corners, and the supply current of the core with its bias stays within 0.1 µA in an
operating point at tt. A ratio of 1 would need the differential loop near 8 MHz in the reset and unity
configurations, which settling cannot afford.

Input tracks run out to the trunks
----------------------------------

In the first cut of the ota_core layout the vip and vin tracks ran to trunks at the right edge, beside
vop. Extraction gave 13 fF from vip to vop, and the settled step of the settling bench came out at
0.817 V instead of 0.800 V (extracted layout, signoff sim signoff/ota_core.toml settle --corner tt,
2026-12-25). The inputs now stay on short tracks in their own channel and are labelled there.

Unshielded tracks on the extracted core
---------------------------------------

Without shields the outputs took up to 21 fF from each other and from the bias lines, and the
settling error at ss_hot was 0.51 mV. With vss shields between all tracks and trunks, and with the
output and fold devices at the right ends of their rows, it was 0.30 mV (extracted layout,
signoff sim signoff/ota_core.toml settle --corner ss_hot, 2026-12-25). The schematic gives 0.06 mV
there.

MIM top-plate via beside the bottom plate
-----------------------------------------

The first via stack from a MIM top plate sat 0.8 µm from the bottom plate and failed capm.2b_a,
capm.11, m3.6 and via3.5 (signoff run signoff/ota_core.toml --only drc,lvs, 2026-12-25). The stack
now sits 2 µm below the plate on a 0.52 µm metal3 pad.

Bias cell listed without a layout
---------------------------------

Listing bias as a cell with an empty layout let the drawn core's settling deck run, but signoff then
judged the row "met on the schematic" and failed it, since the analog configuration wants every figure
from a drawn block. The drawn core's settling deck includes circuits/bias.spice itself instead.

Comparator offset at the second-strobe thresholds
-------------------------------------------------

The comparator offset bench on the schematic (signoff sim, eight mismatch samples, 2026-12-25) put the
+V/2 trip point's mean plus three sigma at 66 mV at tt, 65 mV at ss_cold, 71 mV at ss_hot and 62 mV at
ff_cold, against the 60 mV budget. The spread grows with the threshold, from 8 mV (one sigma) at 0 to
12 mV at ±V/4 and 16 mV at ±V/2, because at a large threshold each pair runs far from balance and its
stronger device carries the mismatch of the whole pair. Wider select switches changed nothing, and
longer pair devices raised the systematic shift. The pairs are now 12 µm wide and the latch devices
4 µm, which gives at most 52 mV at the four corners. Kickback on the inputs rose from 12 to 21 mV at
ss_cold and the decision at 1 mV from 1.08 to 1.11 ns.

Second-strobe trip points at the fast, hot crossings
----------------------------------------------------

make crossings (2026-12-25) gave wrong second-strobe decisions at ±0.42 V at ff_hot_low_vdd and
ff_high_rc_hot. The trip points lie more than 20 mV outside ±V/2, because the gate of the strong signal
device, on about 0.5 pF, dips further at the strobe than the gate of the strong threshold device on its
1 pF tap. With 1 pF on the inputs the shift is −4.9 mV. The comparator before the offset change fails
the same way. It is open.

Late input sample on the drawn core
-----------------------------------

With the converter benches on the extracted ota_core, the review row late_input_sample read 0.116 LSB
at ff_cold against 0.1 LSB (make test, 2026-12-25), and make crossings gave 0.102 LSB at
ff_hot_low_vdd. The same bench with the core's schematic gives 0.0096 LSB there. The late step reaches
Cs within 0.1 LSB in 9.8 ns, so the switches track, and the error is a shift of the clock-0 output that
the drawn core adds.

Cause: the input pair is drawn as XM1 XM2 XM2 XM1, so the vip track ran from the first part to the
last and the vin track only between the two middle parts. The extracted vip carried 9.42 fF and vin
8.07 fF, 1.35 fF apart. The summing nodes move in common mode between the reset and the amplifying
phase, and the unequal capacitance turns that move into a differential charge on the 300 fF Cf.
Adding 1.35 fF from vin to vss in the extracted netlist by hand took the row to 0.064 LSB at ff_cold
(ngspice on the signoff run deck, 2026-12-25).

Fix (first layout attempt): the local tracks of a channel now share one span, so both input tracks
are as long as the pair. The extracted inputs carry 9.42 and 10.05 fF, and the row reads 0.077 LSB at
ff_cold (signoff sim signoff/review.toml sampling --corner ff_cold, 2026-12-25).

Converter deck too slow for CI on a slower machine
--------------------------------------------------

The whole-converter deck took 10 to 13.5 minutes a corner in the project's own CI run and 22 to 25
minutes on another machine of the same kind, where the ff_cold run hit its 25-minute time-out. A run at
tt with rusage (ngspice by hand with signoff's .spiceinit, 2026-12-25) showed where the time goes: about
390 accepted and 150 rejected time points per clock, 4.3 Newton iterations per point and three quarters
of the CPU time in device evaluation. Nearly all points sit in the first 10 ns after each clock edge,
where the phase generator, the drivers and the comparators switch.

The logic's code models (d_cosim and its bridges) make ngspice lower trtol from 7 to 1. Putting it back
with xtrtol=7 gave 2.6 times fewer Newton iterations, but codes moved: one code was off by one, and at
xtrtol=4 one sample clock closed no input switch. The cause was a driver latch losing its state. The
phase edges are set off by RC ramps inside the phase generator, so the time-step control sees a slow
ramp and then crosses the sharp edge of phi1 or phi2 in a single step of up to 0.8 ns. The coupling of
that step into the latch's 3 fC storage node flipped latch A or latch B of a mode level, and the stage
then ran a wrong phase. The same flip showed in the channel bench for the mode figures, where a
calibration frame applied the wrong DAC level and the two r1 differed by 163 mV instead of 0.8 V.

A charge tolerance of 1 fC (chgtol=1e-15) with xtrtol=7 gave the eight codes of trtol = 1 at tt with
1.8 times fewer iterations on the circuits of commit 8d23c3f, but after the comparator pairs were widened
and the core was drawn, the same settings flipped latch B of amp in the first normal frame and the
clock-0 transfer erred by 384 mV (signoff sim adc_dc at tt, with and without the drawn core). Other
settings moved codes too (tt, runs by hand, 2026-12-25): a maximum step of 20 or 40 ns instead of 10 ns
(codes off by one, or by up to 30 codes), chgtol of 2 fC (one code off by four), xtrtol of 10 (two codes
off by 190 and 16), Gear integration (slower, and one code off by 13), and trapezoidal damping with xmu of
0.45 or 0.3 (codes off by one to 190). Bridge edges of 1 ns instead of 0.2 ns, the device bypass and a
larger abstol changed nothing. A reference run at reltol = 1e-4 with trtol = 1 gave the same eight codes
as the deck's own settings.

The deck therefore keeps trtol at 1, and the new channel bench for the mode figures uses trtol = 1 as
well. The CPU time of the converter deck is not halved. CI was made to hold on a slower machine in
other ways: the review's second converter run at tt is replaced by the channel bench (one converter run
a corner), and the converter bench's time-out is three times the slowest run measured.

A further attempt (2026-12-25) started from a latch fault that the loose tolerance showed. At
xtrtol=7 the run took 155 s instead of 483 s, but latch A of samp lost its state in a sample clock:
its output q was also its storage loop node, and when latch B opened, B's input gate shared charge
with q and pulled the loop. The latch now drives q from its own inverter outside the loop. With that
change the run at xtrtol=7 still failed: latch B of last flipped as it closed, and the calibration
step or one clock-0 transfer came out wrong. Two runs of the same deck that differed only in the
vectors they saved gave 18136 and 18131 accepted time points and different failures, so the runs at
loose tolerance are not even reproducible. xtrtol=3 took 28261 points with two codes off by 183 and
37. A limit of 20 or 40 Newton iterations a time point (itl4) left the channel bench's points and
iterations as they were: its rejected steps come from the truncation error, not from Newton's method.
A 20 fF MIM capacitor on each latch's storage node, so that its charge lies well above the charge
tolerance, made the run at xtrtol=7 hold every mode figure (clock-0 transfer 0.19 mV, calibration step
0.34 mV) in 177 s, but two codes came out one lower than at trtol = 1 (577 and 708 against 578 and
709), and the supply power read 208 µW against 167 µW: between the circuit's edges the supply current
rang from −21 to 228 µA from one time point to the next instead of staying near 80 µA, so its average
over the points is wrong. The capacitors were not kept. The deck keeps trtol = 1 with the new latch;
its time is not halved.

Verilator width warning stopped the logic model build
-----------------------------------------------------

The first calibration RTL added the second-strobe term as 22'sd2 * ($signed({1'b0, bA}) -
$signed({1'b0, bB})). Icarus accepted it and every Icarus test passed, but make logic built no
library: Verilator reported WIDTHEXPAND on the two 2-bit operands, and a lint warning stops vlnggen
(make logic, 2026-12-26). The term is now a case on the two strobes, and verilator --lint-only -Wall
on rtl/ reports nothing.

Icarus reads "\\r" as the letter r
----------------------------------

The logic bench's tokenizer listed "\\r" among the blanks. Icarus 13 compiled that literal as the
letter r, so the record pair was read as "pai" and the first case file was refused (logic bench,
2026-12-26). A case statement on strings also matched the wrong item there. The blanks are now byte
values and the records are compared with if and else.

OpenSTA path ends freed by the next search
------------------------------------------

Reading ``get_property $path_end slack`` after a later ``sta::worst_slack`` call crashed OpenROAD 26Q2
with signal 11 in the routed logic's timing session (flow/timing.tcl, 2026-12-26). The path ends of
``find_timing_paths`` are freed by the next search, so the script now reads their slacks straight after
the search.

Radix spread beyond its target at ss_hot
----------------------------------------

``make calibration-noise`` on 2026-12-26 gave 6.94e-4 and 6.98e-4 at three sigma for 16-pair calibration
over 200 noise seeds (ss_hot samples 1 and 2, earlier drawing of the core at commit cd1e413), against
6.6e-4, and 7.14e-4 and 7.65e-4 on the redrawn core of commit 995f512. The model's input-referred noise
estimate is 7.8 to 9.5e-8 V² over the 8 ss_hot samples on the redrawn core (7.4 to 8.6e-8 V² on the
earlier drawing), above the 6e-8 V² budget. The residue amplifier's output noise in the amplify
configuration (1.6 to 2.1e-7 V² on the redrawn core, a .noise estimate) enters at a quarter in the first
cycle and is most of it. Not fixed: the amplifier's input-referred noise would have to fall by about a
quarter.

Model step error mixed with compression at the swing's ends
-----------------------------------------------------------

The first staircase of the model's amplify deck took the error by level and by step from one set of 22
steps. Steps that ended near 0.9 V put the gain compression there into the step curve, and the model read
an INL of 1.03 LSB at ss_hot sample 4 (signoff sim signoff/adc.toml model --corner ss_hot, 2026-12-26).
The staircase now walks from −1 V to +1 V in 0.1 V steps for the error by level, then jumps between ±a
for the error by step. The same sample then gives 0.47 LSB.

Model DNL read from a noisy ramp
--------------------------------

The model's ramp was first converted with noise at 32 conversions a code. Each code's hits then scattered
by about 0.08 LSB rms, and the largest DNL read 0.28 to 0.50 LSB over the 8 ss_hot samples, where the same
calibrations gave 0.25 to 0.28 LSB on a noiseless ramp. The ramp is now converted without noise, so its
histogram is the static transfer of the calibrated converter. Calibration and the sine keep their noise.

Stock flow stopped under make test
----------------------------------

The first CI run of the logic flow's bench (.ci/run on a fresh clone of df40aa6, 2026-12-26) ended with
"No rule to make target ... 2_1_floorplan.sdc" in the stock flow, which had run clean by hand. Under
make test the job server's MAKEFLAGS (-j3 --output-sync=target) pass through signoff to flow/run.sh and
on to the flow's own make. The same script under make -j3 --output-sync=target failed the same way in a
copy of the tree. flow/run.sh now clears MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES before it calls
the flow.

Second strobe wrong at the fast, hot crossings
----------------------------------------------

At ff_hot_low_vdd and ff_high_rc_hot the comparator bench's second strobe decided wrongly for residues
20 mV outside ±V/2, because kickback dipped the signal gate, on about 0.5 pF, further than the threshold
gate on its 1 pF ladder tap (doc/crossings.rst). Three attempts were run on a copy of the tree with
``signoff sim signoff/crossings.toml comparator`` at both crossings and the review's benches
(2026-12-26):

- 0.5 pF taps: no wrong decision at either crossing, every review row of the comparator, its offsets and
  the channel bench met; cal_dac_step at ff_cold rose from 0.217 to 0.450 mV against 0.5 mV.
- 0.7 pF taps: no wrong decision, but cal_dac_step at ff_cold read 0.528 mV, a miss. The trip points at
  the crossing then lay within 1.8 mV of their ideal values.
- 1 pF taps with the StrongARM's inner precharge devices removed, to shorten the swing of the input
  drains: still two wrong decisions at ff_hot_low_vdd.

The ladder now has 0.5 pF taps. The calibration pair's error depends on how the taps recover between the
two frames and is not monotonic in the tap capacitance, so its margin at ff_cold is 10 %.

MIM plates shorted on the redrawn core
--------------------------------------

The first extraction of the redrawn core found all four MIM capacitors with both plates on one net, and
vtc on the same net as vss. The generator brings the bottom plate up to metal4 along the capacitor's right
edge. The top plate's metal4 drop was placed 0.5 um inside the left edge of the top-plate contact and the
bottom plate's drop on a metal3 tab at the left edge, so the two metal4 drops touched. The bottom plate
now leaves through the generator's own metal4 strap, the top plate through a drop near the other edge,
and the script refuses any two metal4 drops or trunks of different nets closer than 0.7 um.

vss shields left floating
-------------------------

LVS of the redrawn core then reported the vss port without the NMOS bodies, the dummies or the divider
ends. The channel table kept one height for each net, so the shield trunks reached only the top shield
of every channel. The other shields, among them the bottom shield of the input channel that carries the
vss label, were separate pieces. The channel table now keeps every shield's height, and the vss trunks
at both edges tie all of them.

ibn joined to tail_sink
-----------------------

ibn and tail_sink first shared one track, ibn on the left half and tail_sink on the right. ibn's trunks
at both edges stretched its span over the whole width, and LVS found XT1 and XT2 on ibn. tail_sink now
shares a track with nbias, whose spans stay apart.

Input-pair dummies kept by LVS
------------------------------

The dummy fingers at the ends of the input pair had their gates on vss and both stripes on tail. LVS
counted them as a fourth nfet_01v8_lvt device, because it drops only a device whose terminals all sit
on one net. Their gates now sit on tail too.

Exact tails drawn AABB
----------------------

The exact tails were first placed as two mirrored pairs, XT5 with XT6 and XT7 with XT8. The mirror table
exchanges tail_a and tail_b, so the right-hand devices came out on the other tail, and tail_a sat on
the left half only. LVS passed, since all four devices are alike, but the new centroid row read
13.43 um (signoff sim signoff/ota_core.toml centroids --corner tt, 2026-12-26). The four tails are now
placed one by one, XT5 and XT6 outside and XT7 and XT8 inside, and the row reads 0.

Metal3 spacing between neighbouring tracks
------------------------------------------

At a track pitch of 0.62 um, two via pads of 0.34 um on neighbouring tracks at the same x left 0.28 um of
metal3, and KLayout and Magic both reported met3.2. The pitch is now 0.63 um, the tracks are as wide as
the 0.33 um pads, and via2 and via3 keep the rule's enclosure.

Tap contacts where rings of different heights met
-------------------------------------------------

Neighbouring devices first shared the vertical sides of their guard rings. Where the two rings were of
different heights, the contact rows of the shared side started at different points and came closer
than 0.17 um (licon.2, 14 places). Rings of equal height still share a side; rings of different heights
are now 0.3 um apart.

Wiring asymmetry of the redrawn core
------------------------------------

The first drawing that passed DRC and LVS missed three of the new wiring rows (signoff sim
signoff/ota_core.toml pairs --corner tt, 2026-12-26): the inputs by 15 %, the fold nodes by 3.2 % and the
follower sinks by 2.6 %.

- vip's columns ran down past vin's track, so they were longer, and vip's track was wider than vin's.
  vin's columns now continue to vip's track, and both tracks span the pair. The outer fingers of the
  pair are vip's and couple to the dummies, so vin's track runs 0.35 um further at each end; the row
  now reads 0.22 %.
- The fold nodes took the PMOS drains on two tracks at different heights. The PMOS drains now land on
  one mirrored track, and the pair's drains meet on two short local tracks drawn to one span. The row
  reads 0.9 %.
- Every ring was tied on its left side, including the right-hand device of each mirrored pair. The
  right-hand device is now tied on its right side, and the follower sinks read 0 %.

The tails' tracks, once XT5 to XT8 were placed alike, were of different lengths (4.2 %). They are now
drawn as mirror images and read 1.1 %.

Common-mode bandwidth, second attempt
-------------------------------------

The fast path's PMOS sources XM7 and XM8 were widened from 12 to 18 um (nine 2 um fingers), so that the
same move of vpf steers half as much again into the fold nodes. Runs: signoff sim signoff/adc.toml loop
--schematic at tt, ss_hot and ff_cold, on a copy of the tree with and without the change, 2026-12-26.

The fast path rose from 66.6 to 99.8 uS per side at tt, and the common-mode crossover from 11.0 to
15.3 MHz in transfer. The wider sources also carry more current at the same vpf, so the exact path raised
the tail, and the differential crossover rose with it. The ratio therefore stayed where it was: 0.337,
0.348 and 0.314 against 0.335, 0.359 and 0.309. The common-mode margin fell from 53.45 to 38.8 deg, a
miss of the specification's cm_phase_margin row. The change was not kept. A higher ratio needs more gain
in the fast path at the same operating point, that is more current in the fast pairs and their mirror,
which is a redesign of the CMFB's currents.

Common-mode margin, fast path and tail spread on the extracted core
-------------------------------------------------------------------

Once the loop and tail benches took the common-mode loop from the drawn core, three review and
specification rows that held on the schematic halves missed on the first complete drawing (signoff sim
signoff/adc.toml loop at the four corners and signoff sim signoff/review.toml tail --samples 8,
2026-12-26):

- cm_phase_margin read 48.1 to 49.2 deg at tt, ss_hot and ff_cold, against 53.5 to 54.4 on the halves.
  With every wiring capacitor of vpf and of the fast node taken out of a copy of the extracted netlist,
  the margin at tt read 60.8 deg, so the wiring of the fast path was the cause: 84 fF on vpf and 58 fF
  on the fast node. The fast-path mirror (XK1 to XK5 and XK8) sat at the ends of the CMFB's NMOS row, and
  vpf and the fast node ran through three channels on trunks 40 um long.
- fast_gm read 59.1 uS at ss_hot against 60.
- tail_spread read 4.52 uA at ss_cold and 4.71 uA at ff_cold against 4.4.

The fast pairs XD4, XD7, XD9 and XD10 had been drawn as two 3 um fingers, where the schematic has one
6 um finger. A copy drawn with single fingers gave 60.7 uS at ss_hot and a tail spread within 1.8 uA at
ss_cold and ff_cold, with the common-mode margin unchanged. The fix, the first attempt:

- The fast pairs are drawn in single 6 um fingers.
- The fast-path mirror moved into the OTA's NMOS row, beside the sinks and under XM7 and XM8, whose
  gates now face it. vpf, the fast node and the dump node meet on the channel between the two rows and
  rise to the fast pairs and XK6 and XK7 through one more channel.
- The bias devices XB1 to XB3, XT1 and XT2 moved into the CMFB's NMOS row in their place.

vpf now carries 57 fF and the fast node 39 fF. Over the four corners cm_phase_margin reads 51.5 to
55.4 deg, fast_gm 60.7 to 78.6 uS and tail_spread 2.7 to 3.6 uA (the same runs on the redrawn core,
2026-12-26). The core takes 22,632 um2.

Calibration step error on the redrawn core
------------------------------------------

The review row cal_dac_step (the two r1 of a calibration pair against VREFP − VREFN, at most 0.5 mV) read
0.530 mV at ff_cold in the CI run of commit 0a48e99, where the earlier drawing of the core had given
0.450 mV. The other corners read 0.33 to 0.45 mV. The error is the size of the closed-loop gain error on
a 0.8 V step, so the OTA's output resistance was suspected, and the fingering of its output devices was
varied on copies of the tree (signoff sim signoff/review.toml modes --corner ff_cold, 2026-12-26):

- The sinks XM13 and XM14 in six 2 um fingers, as in the schematic, instead of four 3 um fingers:
  0.505 mV.
- The PMOS cascodes XM9 and XM10 in eight 6 um fingers instead of twelve 4 um fingers: 0.541 mV, and
  0.542 mV together with the sinks in 2 um fingers.
- The sinks in 2 um fingers and the cascodes in sixteen 3 um fingers: 0.623 mV.

The figure does not follow the fingering in one direction, and none of the three meets the row, so the
drawing was kept and the row was listed in signoff/pending with these figures. It was met only after the
move of the exact-path mirror for the followers' thick oxide (below), which no physical effect of that
size explains. The earlier notes on the
ladder taps found the same figure not monotonic in the tap capacitance either.

Model decks on two mismatch draws of one cell
---------------------------------------------

The first amplify deck on the MDAC cell placed the bias before the cell. Its Cs then read 340.17 fF
where the capacitor deck's read 339.95 fF in the same ss_hot sample, and the OTA's summing-node offset
read −7.8 mV where the noise deck's core had another draw. ngspice draws mismatch in the order of the
instances, so a deck's order decides which sample each block gets. The cell, ota_core and the bias now
come first and in the same order in the amplify and noise decks, the capacitor deck prints the MIM values
of its one instance, and the model stops when the amplify deck's differ (model/blocks.py).

Common mode after the ends of the staircase
-------------------------------------------

With the staircase on the cell, the common mode at the end of a clock jumped to +51, +73 and +67 mV over
the clocks after the walk reached −1 V at ff_cold (ff_cold sample 1, 2026-12-26), and by up to 9 mV at
ss_hot. At ±1 V one output sits at 0.4 V and the other at 1.4 V, and the CMFB needs several clocks to
recover. Such points are left out of the model's curves by their move from one clock end to the next
(more than 5 mV), and the swing is still read from every point. The converter's residues stay within
about ±0.85 V.

Summing node of the noise deck pulled off its output
----------------------------------------------------

The first noise deck on the cell kept the back-to-back PMOS pseudo-resistor of the old deck as the summing
node's DC path, and the OTA inputs sat 0.49 V below their outputs at ss_hot. The cell's switches leak
about 15 pA from each summing node through their junctions, which the pseudo-resistor carries only with
0.5 V across it. A 2 GΩ resistor outside the cell now drops about 31 mV, its pole with Cf lies near
270 Hz, and the model stops when the deck prints more than 100 mV. With 1 or 5 GΩ the OTA's share of the
noise moved by less than 1.2 %.

Switch gates off in the transfer noise run
------------------------------------------

The first transfer run of the noise deck showed a peak near 100 kHz. The supply level for the gates had
been taken into a vector of the operating-point plot, which no longer existed once the noise plot was
current, so it expanded to 0, every switch was off and the top plates floated. The level is now kept in
a shell variable right after the operating point.

Output noise counted where the capacitors keep less
---------------------------------------------------

The first model with the transfer configuration's noise took both noise figures at the OTA output. The
OTA's share read 1.70·10⁻⁷ V² in amplify and 1.16·10⁻⁷ V² in transfer, and the model's SNDR fell to
58.84 and 58.54 dB at ss_hot samples 1 and 2 (signoff sim signoff/adc.toml model --corner ss_hot
--samples 2, 2026-12-26), below the stretch row's 59 dB. Each sampling switch and its capacitor filter the
output's noise, and 26 % of the amplify spectrum lay above 100 MHz. The deck now reads the voltage across
CH and across Cs and Cf. There the switches' share across CH is 1.6·10⁻⁸ V², the kT/CH that the model
counts on its own, and the OTA's share is 1.05·10⁻⁷ V² in amplify and 5.0·10⁻⁸ V² in transfer. With the
decks reordered as in the note above, the same command then gave 59.48 and 59.22 dB for samples 1 and 2.

Summing node pulled down in the loop bench
------------------------------------------

With the MDAC cell in the loop bench, the NMOS junctions of the cell's switches on the summing node leak
to vss more than the back-to-back PMOS pseudo-resistor could pass. The summing node sat at 0.44 V and the
outputs at 1.02 V at tt, which gave amplify a differential crossing of 2.0 MHz instead of 12.5 MHz,
46.5 deg of common-mode margin and 57.6 µS of fast_gm (signoff sim loop, 2026-12-26). A 1 MH inductor from
each summing node to its output now holds the node at the output level in the operating point, as a reset
does, and is open across the sweep (6 GΩ at 1 kHz).

Comparator cells as the loop bench's load
-----------------------------------------

The first loop bench on the cell loaded the outputs with the two comparator cells, clock low. Each
comparator's latches then see set and reset both high and sit at their metastable point, the operating
point needs gmin stepping, and every ac run redoes it, so the bench took 315 s instead of 70 s at tt and
2.1 GB. A .nodeset on the latch nodes did not hold through the gmin stepping. An idle comparator input
measures 10.0 to 10.8 fF at every corner for levels of 0.5 to 1.3 V, so the settle and loop benches load
each output with 21 fF instead. With the cells in, tt read 51.55 deg of common-mode margin, 78.71 deg of
differential margin and 0.0268 mV of settling error, against 51.58 deg, 78.71 deg and 0.0133 mV with the
capacitor. The model's amplify and noise decks keep the cells, which hold their latches there and cost
the amplify deck about 30 s a run.

Radix code misread above bit 31
-------------------------------

The first whole-converter run with the radix code E in the d_cosim wrapper's output vector read E = 30502
at tt. ngspice's Verilator shim tests output bits with a shift of an int, so in a 33-bit vector bit 32 read
bit 0 and bit 31 read the OR of the bits from 31 up. A constant pattern confirmed it: 0x1_2AAA_C8D8 came
back as 0x0_AAAA_C8D8. The output vector is kept to 32 bits, and E leaves the wrapper without its lowest
bit, which the comparison drops on the model's side as well.

Planted Cs slip stopped the model instead of failing it
-------------------------------------------------------

Once the amplify deck stepped the cell's own Cs, the planted fault that types Cs as 1.21 µm shrank every
output of the staircase to 0.118 of its target, so no step was larger than the model's 0.15 V bound
between small and large steps. The model bench stopped with "0 large steps cannot give the error by step"
at every sample, signoff counted the fault as not caught, and .ci/run failed (fresh clone of commit
bc8974c, 2026-12-26). The bounds were then scaled with Cs/Cf. In the next CI run (commit 30c1d88) one
sample still stopped: the model also clipped every output at the largest the staircase reached, 0.12 V,
so the first decision was always 0, every code read 512, and a record with no signal has no SNDR. The
swing is now read over Cs/Cf as well, since the staircase's targets reach ±1 V at Cs/Cf = 1, and the
fault's saved parameters give 12.8 to 13.2 dB over the eight samples. The clean samples' figures do not
move.

Ramp too short for one sample's offset
--------------------------------------

With the model's decks on the cell, ss_hot sample 5 read a summing-node offset of 12.9 mV, about 2.3
sigma of the eight samples (−6.0 to +12.9 mV). Added in every residue cycle through β⁻¹ = 2.52, it moves
the converter by about 45 mV, and the ramp, which ran 40 mV past each end, never reached codes 1 and 2.
The model then read DNL 1.0 LSB and INL 2.56 LSB, and model_dnl and model_inl failed in the CI run of
commit bc8974c (2026-12-26). The specification takes DNL and INL with the offset excluded, so the ramp now
runs 80 mV past each end, and the same sample reads DNL 0.25 LSB and INL 0.45 LSB on its saved
parameters. The other seven samples move by at most 0.04 LSB.

Thin-oxide tap too near the followers' thick oxide
--------------------------------------------------

The exact-path mirror XL1 and XL2 stood with its tap rings 0.3 µm from the native followers' rings, which
is the spacing of two taps. The followers' hvi reaches 0.185 µm past their own ring, so it came within
0.115 µm of the mirror's thin-oxide tap, where hvdifftap.23 of the kit's periphery rules asks for 0.18
µm, at (±20.37, 82.98) µm on both halves. signoff's drc passed it, since its deck, sky130A_mr.drc, does
not check hvi against thin-oxide diffusion, and Magic checks that rule between diffusions but not taps.
The mirror and the bias devices beside it now stand 0.07 µm further out, and measure/thick_oxide.py
checks those rules in `make test`.

The move changed no wiring capacitance by more than 26 aF (vtc to vss, 77.04 to 77.07 fF), but Magic now
extracts the core's devices in another order, so every mismatch sample draws other values for them. In the
CI run of commit 89a8d79 (2026-12-27) three figures moved far enough to change a row or stop a bench:

- tail_spread read 4.42 to 5.06 µA at tt, ss_cold and ff_cold against 4.4, where the runs before read
  3.06 to 3.57 µA. The nominal tail is 14.641 µA at ff_cold before and after (signoff sim
  signoff/review.toml tail --corner ff_cold --samples 0, 2026-12-27), so the eight samples with their
  fixed seeds fall on other mismatch values. The row is listed in signoff/pending.
- cal_dac_step, a nominal figure, read 0.347 mV at tt where it had read 0.417 mV, and 0.410 mV at
  ff_cold where it had read 0.530 mV. The modes bench at tt on the layouts before and after gives the same
  two figures (signoff sim signoff/review.toml modes --corner tt, 2026-12-27), while its transfer error
  moves only from 0.19391 to 0.19382 mV. The cause of so large a change is not found.
- The model bench stopped at ss_hot sample 4, one of its mismatch samples, where the settled error rises with the output (slope
  +1.09e-4 within 0.5 V of mid swing), since it read the open-loop gain only for an error that falls.
  In the same sample the output against the summing-node difference has the slope +7081, where the other
  seven samples read −3177 to −8978. The bench now gives the gain's magnitude and its sign, and that
  sample reads SNDR 59.0 dB, DNL 0.25 LSB and INL 0.61 LSB from the run's saved parameters.
