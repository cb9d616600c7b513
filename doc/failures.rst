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
