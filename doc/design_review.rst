Design review
=============

The plan was reviewed before design work began, and a second reading of the plan added four more cases.
Each finding below keeps its failing case, its severity, the fix that was built, and the run or test
that covers it. Status is that of the run named in the README's results table.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R1
     - NMOS followers of the CMFB cut off at VON = 0.5 V; standard-threshold PMOS DDA pairs leave
       0.07 to 0.14 V for their tail at ss_cold.
     - blocks the design
     - Native nfet_03v3_nvt followers on their own cascoded sinks, split res_high_po pairs in parallel,
       pfet_01v8_lvt DDA pairs.
     - Review rows follower_slope and dda_headroom at every corner; the specification's cm_error row.
   * - R2
     - A single slow CMFB path leaves 10 to 22 mV of static CM error for a 1 % source imbalance and
       crosses at 2 to 4 MHz.
     - costs a row
     - Fast current-mode path to the PMOS sources and an exact high-gain path to the tail, opposite in sign.
     - Review rows cm_inject, cm_skew, fast_gm (the fast path's transconductance per side) and
       tail_spread (the controlled tail over eight mismatch samples); the specification's
       cm_phase_margin, cm_bandwidth and cm_error rows.
   * - R3
     - Mode levels changed on the CLK edge that also ends phi1, so switches of the next phase moved
       while the last one was still sampling.
     - blocks the design
     - Every mode level passes a latch transparent in phi2 and, for phi2 switches, a second one
       transparent in phi1; the logic issues each clock's levels in the middle of the clock before.
     - Review rows clock0_transfer, cal_dac_step and mode_order from the channel bench at every corner,
       and driver_gates at every corner.
   * - R4
     - Mid-rail transmission gates are nearly off at ss_cold.
     - costs a row
     - LVT devices throughout; VCM and summing-node switches NMOS LVT at L = 0.5 um; VREFP leg PMOS,
       VREFN leg NMOS.
     - Review rows ron_* at every corner, and late_input_sample from the sampling bench.
   * - R5
     - Leaving reset through EN never recalibrated.
     - costs a row
     - Internal reset asserted whenever RST_N or EN is low, released through a two-flop synchroniser;
       every release restarts the wait and the calibration frames.
     - Icarus sequence test of make logic-test: RST_N before EN, EN before RST_N, EN and RST_N pulses in
       calibration, in the divider run and in a conversion, each release recalibrating; row logic_reset.
   * - R6
     - Ten ternary decisions leave codes narrower than 0.5 LSB once weights are fractional.
     - costs a row
     - Second strobe on r9 in the last clock, thresholds 0 or +-V/2 chosen by d10, eighth-LSB sum.
     - Model ramp test (tests/test_model_stage.py) with epsilon = 7e-4 and +-40 mV offsets: DNL 0.31 to
       0.34 LSB with b, 0.59 LSB without it; the specification's model_dnl row at ss_hot.
   * - R7
     - The noise and radix budgets were not reachable together.
     - costs margin
     - Noise budget 6e-8 V2, radix error 6.6e-4 at three sigma.
     - Estimator unit test (a noiseless pair at G = 1.998 gives 1e-3 within 6e-5) and make
       calibration-noise (200 seeds at ss_hot): 7.1e-4 to 7.7e-4 at three sigma on the redrawn core
       (6.9e-4 to 7.0e-4 on the earlier drawing), not met.
   * - R8
     - Light-load switch configurations run the differential loop much faster than the amplify phase.
     - costs margin
     - Unity-gain reset always has CH as its load; dm_pm_deg is the worst of four configurations.
     - The specification's dm_phase_margin row (worst of the four configurations) and the review row
       reset_settled from the sampling bench, with mismatch.
   * - R9
     - The whole-converter deck was too slow for CI.
     - costs margin
     - Deck starts from its operating point, short wait, one calibration pair, few edge events. The
       mode figures come from a 12-clock channel bench, so each corner runs the converter once.
     - Converter run time and ngspice's counts recorded in the README and the CI log.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - S1
     - d10 and the second-strobe bit b shared one latch. The second strobe overwrote d10 before the
       logic read it, or the comparators strobed again at the end of the last clock and lost b.
     - costs a row (model_dnl)
     - Each comparator has a main latch, written only while CLK is high (window 1, after phi2e falls),
       and its own second-strobe latch, written only in window 2 of the last clock (after phi1e falls).
       The logic reads d10 at the CLK fall of the last clock and b at the next CLK fall.
     - Review row comparator_latches (each latch holds while the other is written); sequence test in
       Icarus (b read one clock after d10).
   * - S2
     - The amplifier lost its load in clock 0 phi2 and in the reset, and the common-mode margin row
       named no configuration, so a bench with the amplify load alone passed.
     - costs a row (cm_phase_margin)
     - CH stays on the output as load in phi2 of clock 0 and of the last clock, Cs and Cf are the load in
       phi1 of the last clock, and cm_pm_deg is the worst over the four configurations (calibration
       uses the same four).
     - The specification's cm_phase_margin row, whose bench takes the worst of the four configurations.
   * - S3
     - The threshold shift for the second strobe acted in phi2 of clock 9, while d10 was still being
       decided, and was chosen from a latch that still held d9.
     - costs a row (model_dnl)
     - The shift is selected by the last-clock level out of the phi1-transparent latch, which changes
       only after window 1 of the last clock has closed, and decoded from the main latches, which hold
       d10 through the last clock.
     - Review rows driver_gates (threshold selects phase by phase) and comparator_latches (mux).
   * - S4
     - A phi2 level passed a latch that was still transparent when the logic changed it on the CLK
       fall that ends phi1.
     - blocks the design
     - Two latches in series for phi2 levels (phi2-transparent, then phi1-transparent), fed one clock
       early; the phi2 non-overlap gap separates them.
     - Review rows driver_gates and mode_order.

Findings on the drawn core
--------------------------

A reading of the first drawn core, as a layout designer reads it, and of the plan's later review (N3)
gave these cases.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - L1
     - The differential nets did not match: vop 94.6 fF against von 77.6 fF, mid_p 199 against mid_n
       181 fF, tail_a 130 against tail_b 115 fF. The general channel router ordered the tracks by the x
       of each net's first terminal and left the top track of three channels unshielded.
     - costs margin (settling)
     - The core is redrawn mirror-symmetric. A pair shares one track, p net left and n net right, where
       the devices allow it, and runs on tracks of equal span where a common-centroid group puts both
       nets on both halves. Every signal track lies between vss shields.
     - Wiring rows of signoff/ota_core.toml, at most 2 % for each of the seven pairs, with vop and von
       counted together with svop and svon.
   * - L2
     - The drawing came from a 430-line general row placer and channel router.
     - costs review
     - layout/ota_core.tcl places every device and track at an explicit coordinate; layout/draw.tcl keeps
       only small helpers.
     - The drawing passes DRC and LVS in signoff/ota_core.toml, and the thick-oxide rules that its deck
       leaves out in measure/thick_oxide.py.
   * - L3
     - The core took 46,295 µm², 43 % of it channels, with every device in a ring of its own and
       dummies in separate rings.
     - costs area
     - Rings of equal height share a side, the matched groups share one diffusion or one well ring with
       their dummies, and the MIM capacitors sit over the divider array.
     - Project row area, at most 23,000 µm² (ota_core.area_um2).
   * - L4
     - The common-mode loop was judged on the schematic halves of the core, without the 132 fF of wiring
       on vpf, 215 fF on vtc and 228 fF on mid_c.
     - costs a row (cm_phase_margin)
     - The follower gates come out as svop and svon. The loop bench breaks the common-mode loop there on
       the extracted core with a Tian probe, and the tail bench reads the tail devices of the extracted
       netlist, found by their nets.
     - The specification's cm_phase_margin and cm_bandwidth rows and the review's fast_gm and tail_spread
       rows, at every corner on the extracted core. The first complete drawing missed three of them; the
       fast path was then redrawn (doc/failures.rst).
   * - L5
     - The followers stood XF3 XF1 XF2, so their sense centroid lay 12.3 µm from XF3.
     - costs margin (cm_error)
     - Followers XF1 XF3 XF2, each above its own cascode and sink.
     - Project row centroid_followers, at most 0.1 µm.
   * - L6
     - The MIM bottom plates, about 8 fF to substrate each, sat on mid_p, mid_n and mid_c.
     - costs margin
     - Bottom plates on fol_p, fol_n and fol_c, and on vss for XC4; the schematic names the top plate
       first.
     - LVS of signoff/ota_core.toml.
   * - L7
     - A wire capacitor appeared between the plates of every MIM beside the device.
     - tool
     - A lone 17 × 17 µm MIM extracts with 26.2 fF between its plates, the metal4-over-metal3 value times
       the top plate's area, so signoff's extraction counts the plates twice. The figures keep it.
     - A tool comment in signoff/pending.
   * - N3
     - Once the common-mode loop is judged on the extracted core, a CMFB fault in the schematic reaches no
       row; the old layout fault patched a list that the redraw removed; a centroid bench that only
       prints catches nothing; sense tracks brought out as ports would escape the pair rows.
     - blocks the sign-off
     - The CMFB slip is planted in the schematic and the layout script alike; the input-pair fault is
       rewritten against the new script, and a second fault draws the pair AABB; the centroid rows are
       bounded at 0.1 µm; the sense ports count with their outputs.
     - Faults of signoff/adc.toml (cm_phase_margin) and of signoff/ota_core.toml (LVS and
       centroid_input).

Findings on the model and its benches
-------------------------------------

A reading of the settle, loop and model decks of commit 7e2cd29, as a designer reads them, gave M1 to M6.
M7 and M8 were found while the fixes were run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - M1
     - The settle and loop benches drew their own network: Cs and Cf at 12.25 µm against the cell's
       12.1 µm, CH at 17.32 µm against 17.17 µm, no summing-node switch, no Cf-to-output gate, and a
       lumped 100 fF on the summing node.
     - costs review
     - Both benches instantiate the mdac cell with its gates held at the levels of each configuration,
       the drawn ota_core with its sense ports on the outputs, and the channel's loads (the cell's 30 fF,
       20 fF of channel wire and 21 fF of comparator inputs on each output).
     - The specification's settling, dm_phase_margin, cm_phase_margin and cm_bandwidth rows and the
       review's fast_gm row. The README gives how each figure moved.
   * - M2
     - The model's amplify and noise decks drew their own network too, so a change to the cell moved no
       model figure.
     - costs a row (the model's)
     - Both decks instantiate the cell, ota_core and bias first and in the same order, so that they
       simulate the capacitor deck's mismatch sample, and the model stops when the MIM values differ.
     - The model bench at ss_hot and the whole-converter bench at every corner.
   * - M3
     - The staircase started while the CMFB was starting. At ff_cold the common mode read +51 to
       +106 mV over the first clocks, and the level error was +0.74 mV at −0.8 V against −0.37 mV at
       +0.8 V.
     - costs margin (model_inl)
     - The output is held at zero for eight clocks, then walks up to +1 V, down to −1 V and back. The
       model stops unless the common mode has settled to 0.5 mV by the end of the hold, and leaves out
       every point whose common mode moved by more than 5 mV from the clock end before.
     - ``staircase_refused`` of the model bench, 2 points at ss_hot and 11 at ff_cold (signoff sim,
       2026-12-26). Unit tests in tests/test_model_blocks.py.
   * - M4
     - The transfer configuration's amplifier noise was left out, and 26 % of the amplify-phase .noise
       lay above 100 MHz.
     - costs a row (model_sndr_stretch)
     - The noise deck reads the voltage that CH keeps in amplify and that Cs and Cf keep in transfer.
       ngspice's per-device spectra split it, and the model takes the ota_core and bias share as n_a and
       n_t, since kT/C counts the switches. n_t enters where Cs and Cf resample the held output.
     - The model bench's ``transfer_noise_estimate_v2`` and model_sndr_stretch at ss_hot. Across CH the
       switches' share is 1.6·10⁻⁸ V², near the kT/CH that the model counts.
   * - M5
     - TAP_DROOP, 2.5 mV from a channel-bench run at tt, was used at every corner.
     - costs review
     - Kept at every corner, with a test that the radix estimate does not follow it.
     - tests/test_model_calibration.py: 0 against 5 mV moves the mean of eight seeded 16-pair estimates
       by less than a tenth of their spread.
   * - M6
     - The model gave the ideal codes at all four corners, and model_agreement sat at its limit, so the
       row could not see a model error below 1 LSB.
     - costs review
     - The radix code E comes out of the d_cosim wrapper as a bench signal, and the project row
       radix_agreement holds the transistors' E to the model's one-pair E within 900 codes. The limit
       adds one pair's resolution (64 codes), the summing-node charge that the model leaves out (180
       codes) and the forced step that cal_dac_step allows (655 codes).
     - radix_agreement at every corner: missed, 1322 (ss_cold) to 4186 codes (ff_cold) in the CI run
       of commit bc8974c (2026-12-26), listed in signoff/pending (M8).
   * - M7
     - With the outputs at 1.3 and 0.5 V the common-mode loop crosses at 2.7 MHz with 32 deg at tt and
       0.34 deg at ff_cold, and in the settle bench the output common mode rings at 2.9 MHz without
       decaying at ff_cold. cm_phase_margin is measured with the outputs balanced.
     - blocks the design
     - The loop bench probes the common-mode loop at full swing in amplify and transfer, and the review
       row cm_phase_margin_swing holds it to the specification's 50 deg. The CMFB is not yet changed.
     - cm_phase_margin_swing: missed at tt, ss_cold and ff_cold (CI run of commit 30c1d88) and at six of
       the seven crossings (doc/crossings.rst), listed in signoff/pending.
   * - M8
     - The transistors amplify a residue resampled from CH with a gain of 2.0036 at tt, against 1.9995
       from the sampled input and the model's 1.9989, while CH holds the residue within 0.05 mV. The
       model's decks hold each configuration on its own and do not see it.
     - costs a row (radix_agreement)
     - Cause not yet found.
     - radix_agreement, listed in signoff/pending.

Status
------

In the CI run of the README's results table every row of the review configuration but two is met, and
review ends SIGNOFF OPEN with tail_spread (R2) and cm_phase_margin_swing (M7) listed in signoff/pending.
tail_spread reads 4.42 to 5.06 µA (one sigma over eight samples) at tt, ss_cold and ff_cold against 4.4 µA.
It read 3.06 to 3.57 µA before the exact-path mirror moved 0.07 µm for the followers' thick oxide, which
left the nominal tail as it was but changed the order in which Magic extracts the devices, so the samples
now fall on other mismatch values (doc/failures.rst). cal_dac_step reads 0.410 mV at ff_cold against
0.5 mV since the same move, where it read 0.530 mV after three recorded attempts on the fingering of the
OTA's output devices. No physical effect of the move explains that change, so the row's margin is not
taken as settled.
late_input_sample (R4) reads 0.012 LSB against 0.1 LSB on the extracted core, since vip and vin now
differ by 0.6 % in wiring capacitance. The other R3 figures come from the channel bench at every corner:
the clock-0 transfer is within 0.24 mV of the sampled input, and the first switch closes at least
2.86 ns after phi1 falls. The other R2 rows, now on the extracted core, hold the fast path at 60.7 µS or
more per side at every corner.
The drawn-core findings L1 to L7 and N3 are met by the rows named in their table, and signoff/ota_core.toml
ends SIGNOFF PASS.

R5 and R6 are met by the tests named in the table (make logic-test and make pytest, 2026-12-26). R7 is
not met: make calibration-noise on two ss_hot samples (2026-12-26, model on block simulations) spread the
radix estimate after 16 pairs by 7.14e-4 and 7.65e-4 at three sigma on the redrawn core (6.94e-4 and
6.98e-4 on the earlier drawing), against 6.6e-4. The model's input-referred noise estimate is 7.8 to
9.5e-8 V² (CI run of commit dcb83da) against the 6e-8 V² budget, most of it the residue amplifier's
output noise in the amplify configuration (a .noise estimate). The model's DNL and SNDR rows hold with it
(doc/model.rst), and the target stays in signoff/pending as a target of the work. R9's figures are in the
README's run-time section.
