Corner crossings
================

The specification's corners pair slow transistors with the low supply and high passives, and fast
transistors with the high supply and low passives. Its ranges also allow the crossings of those
pairings, so the shortest bench of each block is run once at seven crossings before the corners count
as closed. These runs are not part of CI. ``make crossings`` starts them with
``signoff run signoff/crossings.toml -j 2``, and each row keeps the limit of the specification's or the
design review's row for the same figure.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - ss_cold_low_vdd
     - ss
     - 1.71 V
     - −40 C
     - high
   * - ss_cold_high_vdd
     - ss
     - 1.89 V
     - −40 C
     - high
   * - ff_hot_low_vdd
     - ff
     - 1.71 V
     - 85 C
     - low
   * - ss_low_rc_cold
     - ss
     - 1.71 V
     - −40 C
     - low
   * - ss_low_rc_hot
     - ss
     - 1.71 V
     - 85 C
     - low
   * - ff_high_rc_cold
     - ff
     - 1.89 V
     - −40 C
     - high
   * - ff_high_rc_hot
     - ff
     - 1.89 V
     - 85 C
     - high

The first three move the supply and the temperature and keep the passives of the specification's
corner for that process, so ss_cold_low_vdd is the same as the specification's ss_cold. The last four
put the passives against the transistors. Slow transistors with low passives take 1.71 V, where
headroom, switch resistance and decision time are worst. Fast transistors with high passives take
1.89 V, where the amplifier loops are fastest against the slowest resistor and capacitor poles, and the
gate-delay parts of the phase gaps are shortest.

Benches and rows
----------------

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Rows
   * - ota_core
     - settle, loop
     - settling, dm_phase_margin, cm_phase_margin (the specification's)
   * - bias
     - startup
     - startup (the specification's)
   * - mdac
     - ron, sampling
     - ron_*, late_input_sample, reset_settled (the review's)
   * - comparator
     - comparator
     - comparator_latches (the review's)
   * - phases
     - phases
     - gap_12, gap_21 (the review's)
   * - drivers
     - drivers
     - driver_gates (the review's)
   * - ladder
     - ladder
     - ladder_current, 1 to 3 µA

The ladder has no row in the specification or the review, and its bench prints the taps under names
that signoff does not read. Its row holds the current through the string within half of the planned
2 µA either way. The taps are ratios of equal segments, and the ladder bench's log shows each of them
within 0.1 mV of its value at every crossing.

Results
-------

The run of 2026-12-26 on commit 64b347c (``make crossings CROSSINGS_JOBS=3``, 33 minutes beside a CI
run) took the settle and loop benches on the MDAC cell, and the loop bench also probes the common-mode
loop with the outputs 0.8 V apart (doc/design_review.rst, M1 and M7). Every one of the 16 rows below is met
again. cm_phase_margin reads 50.3 deg (ss_cold_high_vdd) to 54.1 deg, dm_phase_margin 78.1 to 85.2 deg,
settling at most 0.097 mV and late_input_sample at most 0.012 LSB. The new row cm_phase_margin_swing
fails at six of the seven crossings:

.. list-table::
   :header-rows: 1

   * - Crossing
     - cm_phase_margin_swing (deg)
   * - ss_cold_low_vdd
     - 14.5
   * - ss_cold_high_vdd
     - 11.8
   * - ff_hot_low_vdd
     - 48.0
   * - ss_low_rc_cold
     - 8.8
   * - ss_low_rc_hot
     - 46.2
   * - ff_high_rc_cold
     - 6.7
   * - ff_high_rc_hot
     - 52.1

The table below keeps the figures of the earlier run, with the benches' own copies of the network.

The figures below come from ``make crossings CROSSINGS_JOBS=5`` (``signoff run signoff/crossings.toml -j
5``) on 2026-12-26, on the redrawn core of commit 995f512, which took 17 minutes (``make
calibration-noise`` ran on two more cores for the first two of them). The ota_core instances of the
settle, startup and sampling benches, and the whole common-mode and differential loops of the loop bench,
are its extracted layout (build/layout/ota_core.gds of that commit); every other block is the schematic.
The run before it, on the earlier drawing of the core at commit cd1e413 with the ota and cmfb schematic
halves in the loop bench's common-mode loops, also met every row; against it the redrawn core gives
cm_phase_margin 50.8 to 55.4 deg instead of 52.1 to 57.3 deg, and late_input_sample at most 0.012 LSB
instead of 0.072 LSB at ff_hot_low_vdd. The run on the circuits of commit 26fa984 with 1 pF taps (``-j
4``, 2026-12-25) missed comparator_latches at ff_hot_low_vdd (2 wrong decisions) and ff_high_rc_hot (1),
and an earlier one on commit 2603eaf missed late_input_sample at ff_hot_low_vdd with 0.102 LSB; the
sections below give the causes and the fixes.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Row (limit)
     - ss cold 1.71
     - ss cold 1.89
     - ff hot 1.71
     - ss low RC cold
     - ss low RC hot
     - ff high RC cold
     - ff high RC hot
   * - settling, mV (≤ 0.78)
     - 0.254
     - 0.053
     - 0.014
     - 0.045
     - 0.076
     - 0.026
     - 0.025
   * - dm_phase_margin, deg (≥ 60)
     - 84.6
     - 79.0
     - 74.9
     - 80.9
     - 77.7
     - 77.5
     - 76.5
   * - cm_phase_margin, deg (≥ 50)
     - 55.4
     - 50.8
     - 51.9
     - 53.1
     - 51.0
     - 52.7
     - 52.0
   * - startup, µs (≤ 10)
     - 3.05
     - 3.00
     - 2.35
     - 2.39
     - 2.38
     - 2.96
     - 3.09
   * - ron_transmission_gate, kΩ (≤ 5)
     - 3.86
     - 2.29
     - 1.74
     - 3.86
     - 2.71
     - 1.30
     - 1.43
   * - ron_summing_node, kΩ (≤ 5)
     - 4.60
     - 1.00
     - 2.38
     - 4.60
     - 3.54
     - 0.76
     - 1.14
   * - ron_vcm, kΩ (≤ 5)
     - 4.60
     - 1.00
     - 2.38
     - 4.60
     - 3.54
     - 0.76
     - 1.14
   * - ron_vrefp, kΩ (≤ 5)
     - 1.86
     - 1.92
     - 1.66
     - 1.86
     - 2.13
     - 1.35
     - 1.68
   * - ron_vrefn, kΩ (≤ 5)
     - 0.93
     - 0.68
     - 0.92
     - 0.93
     - 1.33
     - 0.50
     - 0.73
   * - late_input_sample, LSB (≤ 0.1)
     - 0.012
     - 0.006
     - 0.010
     - 0.006
     - 0.008
     - 0.009
     - 0.008
   * - reset_settled, mV (≤ 0.2)
     - 0.00009
     - 0.00008
     - 0.00005
     - 0.00006
     - 0.00007
     - 0.00006
     - 0.00007
   * - comparator_latches (0)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - gap_12, ns (≥ 1)
     - 5.21
     - 4.66
     - 3.29
     - 3.42
     - 3.51
     - 4.45
     - 4.99
   * - gap_21, ns (≥ 1)
     - 5.21
     - 4.66
     - 3.29
     - 3.42
     - 3.51
     - 4.45
     - 4.99
   * - driver_gates (0)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ladder_current, µA (1 to 3)
     - 1.74
     - 1.74
     - 2.04
     - 2.32
     - 2.18
     - 1.63
     - 1.53

Every block works at every crossing, and every row is met.

Comparator trip points at ±V/2
------------------------------

At ff_hot_low_vdd the second strobe decides wrongly for a residue of +0.42 V against the +V/2
threshold and of −0.42 V against −V/2, and at ff_high_rc_hot for −0.42 V. The latches hold and switch
correctly, and with the bench's inputs moved to ±0.425 V no decision is wrong at ff_hot_low_vdd. The
trip points themselves lie more than 20 mV outside ±V/2. The offset bench, which strobes once from
rest, puts them 16.6 mV outside at that crossing, and the repeated strobes of the comparator bench
add a few millivolts more, because the taps have not fully recovered from the previous kick.

The shift comes from kickback. When the StrongARM fires, the drains of the input devices pull their
gates down through the gate-drain capacitance. At a ±V/2 threshold the strong device on one side is a
signal device, whose gate node carries about 0.5 pF in the bench, and on the other side a threshold
device on a 1 pF ladder tap. The signal gate dips further, so the comparator needs more input. With
1 pF on the inputs as well, the offset bench gives −4.9 mV instead of +16.6 mV at ff_hot_low_vdd. The
comparator of commit 2603eaf, with half the pair width, misses the same two decisions at
ff_hot_low_vdd, so the shift is not new.

A shift of 20 mV in the second strobe moves the input-referred decision level by about 0.04 mV, well
below a quarter LSB, so the converter was not affected. The ladder taps now carry 0.5 pF, like the
residue nodes, so a kick dips both gates alike, and no decision is wrong at any crossing. Taps of 0.7 pF
balanced the trip points best (within 1.8 mV at ff_hot_low_vdd), but they cost the calibration pair's
row at ff_cold (doc/failures.rst).

Late input sample at the fast, hot, low-supply crossing
-------------------------------------------------------

At ff_hot_low_vdd the clock-0 output is 0.16 mV short of the 50 mV step, or 0.102 LSB against the
review's 0.1 LSB. The step reached Cs within 0.1 LSB after 9.8 ns of its 30 ns lead, so the switches
sample in time. The error is a static shift of the amplifier's output. With the schematic of ota_core
at the same crossing the bench gives 0.0096 LSB, and with the ota and cmfb netlists of commit b9c06bd
it gives 0.0112 LSB (``signoff sim signoff/crossings.toml sampling --corner ff_hot_low_vdd`` in copies
of the tree, 2026-12-25). The shift comes with the extracted core. At tt the bench gave 0.065 LSB with
the extracted core (``signoff sim signoff/review.toml sampling --corner tt``, 2026-12-25), where the
CI run of commit 8a1fc4b gave 0.010 LSB with the schematic.

The cause was the drawn input pair: its vip track ran the whole length of the XM1 XM2 XM2 XM1 row and
vin only across the middle, 1.35 fF apart (doc/failures.rst). With both tracks drawn to one span the
bench gives 0.072 LSB at ff_hot_low_vdd (``signoff sim signoff/crossings.toml sampling --corner
ff_hot_low_vdd``, commit 2ac195a, 2026-12-25), and the full run of the table 0.072 LSB there and at
most 0.063 LSB at the other crossings. The redrawn core, whose input tracks are mirror images, gives
0.010 LSB there and at most 0.012 LSB at any crossing.

Run time
--------

With five benches at a time (the run of 2026-12-26 on commit 995f512, on a machine that ran the ota_core
configuration's spec rows alone in 98 s that day), the slowest run of each bench was (from the times of
each run's first and last files):

.. list-table::
   :header-rows: 1

   * - Bench
     - Slowest run
     - Crossing
   * - sampling
     - 429 s
     - ff_high_rc_cold
   * - loop
     - 178 s
     - ss_cold_high_vdd
   * - drivers
     - 150 s
     - ff_high_rc_cold
   * - comparator
     - 58 s
     - ss_low_rc_hot
   * - startup
     - 35 s
     - ff_high_rc_cold
   * - settle
     - 29 s
     - ss_cold_high_vdd
   * - phases
     - 17 s
     - ff_high_rc_cold
