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
