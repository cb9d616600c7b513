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
each comparator output fixes it at no cost in run time; a charge tolerance of 0.1 fC fixed it as well but
tripled the run time.
