Converter model
===============

The model in model/ converts with the same stage operations as the circuit, one clock at a time, and its
parameters come from simulations of the project's own cells at the corner and mismatch sample that signoff
gives the model bench. Decisions, calibration and code assembly use the integer arithmetic of the logic
(model/arithmetic.py), so a model code is the code the logic would put out for the same decisions. The
model runs on numpy alone.

Stage equations
---------------

Residues are differential voltages, V = 0.8 V, and each half of the MDAC has its own
G = 1 + Cs/Cf. A conversion runs as follows.

Sampling. Cs and Cf track the input through the 1 kΩ source and hold

    x_s = x − τ·dx/dt + n_s,  τ = 1 kΩ · (Cs + Cf),  n_s² = kT/(Cs + Cf)_p + kT/(Cs + Cf)_n.

In clock 0 φ2 the OTA holds x_s with Cs and Cf in feedback, its output is u = x_s + v_x(u), and the
comparators decide d1 on u.

Amplify (clocks 1 to 9). The charge transfer is

    q = ½(G_p + G_n)·s − a·d·V + (G_p − G_n)·c(h'),  a = ½(Cs/Cf_p + Cs/Cf_n),

where s is what Cs and Cf sampled, h' the output they sampled it from and c(h') that output's
common-mode error. The last term is how a common-mode error turns differential through the mismatch of the
two halves. At the end of the 165 ns amplify window the output is

    r = ℓ + e_S(ℓ − h') + n_a,  ℓ = q + β⁻¹·v_x0 + e_L(q).

β⁻¹·v_x0 is the offset that the OTA's summing node adds, e_L is the error of finite and compressing gain
at the output's level, e_S is what a large step from the previous output leaves unsettled, and n_a is the
amplifier's noise that CH keeps when its switch opens. The output is clipped at the largest swing that the
staircase reached, over Cs/Cf, since the staircase's targets reach ±1 V at Cs/Cf = 1.

Hold. CH in feedback gives h = r + v_x(h) + n_h with n_h² = kT/CH_p + kT/CH_n. Cs and Cf sample h with
n_s of their own and with n_t, the amplifier's noise in this transfer configuration that they keep when
their switch opens.

Decisions. d = +1 when h > V/4 + o_up, −1 when h < −V/4 + o_dn, else 0. The second strobe reads the last
held residue against o_zero, V/2 + o_plus or −V/2 + o_minus as d10 is 0, +1 or −1.

Calibration frames sample x = V/4 − 5 mV, the taps at VCM ± V/8 less the 2.5 mV a side by which the
0.5 pF taps are still short when sampling ends (x = 0.195 V in the channel bench at tt, 2026-12-26), force
d1 to 0 and to +1 and run 14 residue cycles. The pairs go through the logic's sums, E and weights, and
conversion frames through its code assembly. The same 2.5 mV is used at every corner. Only the level of x
depends on it, and tests/test_model_calibration.py shows that a droop of 0 or 5 mV moves the mean of
eight seeded 16-pair estimates by less than a tenth of their spread, and a noiseless one-pair estimate by
no more than its resolution of about 64 codes of E.

Parameters
----------

The model bench (``python3 -m model.bench``, the command bench "model") runs four decks one after the
other, each with signoff's header and cells and one ngspice thread, through ``model.blocks.measure``. The
whole-converter bench calls the same function at its own corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Deck
     - How it is read
   * - Cs, Cf of each half, CH
     - benches/model_capacitors.sp, the MDAC cell with every switch open
     - current into each plate at 1 MHz with the summing node driven, so overlap of the open switches counts
   * - e_L, e_S, v_x, c, β⁻¹, v_x0, swing
     - benches/model_amplify.sp, the MDAC cell in its amplify configuration with ota_core, bias and both
       comparators in reset as the load
     - a staircase on the Cs bottom plates through the DAC legs (table below)
   * - n_a, n_t (estimates)
     - benches/model_noise.sp, the same circuit in its amplify and its transfer configuration, .noise with
       the default solver and a summary at every point
     - spectrum of the voltage across CH (amplify) and across Cs and Cf (transfer) from 1 kHz to 10 GHz,
       integrated by the model over the sources of the ota_core and bias devices alone
   * - comparator offsets
     - benches/comparator_offset.sp, the project's offset bench
     - trip points at +V/4, −V/4, 0, +V/2 and −V/2
   * - kT/C
     - the capacitors above and the header's .temp
     -

Every deck instantiates the project's MDAC cell, so a change to the cell moves the model. The capacitor
deck's cell is the only instance in that deck, and the amplify and noise decks place the cell, ota_core
and the bias first and in the same order. ngspice draws mismatch in the order of the instances, so the
three decks simulate the same mismatch sample of these blocks, and the model stops when the MIM values of
the amplify deck's cell differ from the capacitor deck's.

The gates of the cell are held at DC, at the levels that circuits/drivers.spice gives each phase.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Switches on
   * - amplify
     - tx, bfo and hv, with the DAC legs of the decision (dpp_b and dnn for d = +1, dnp and dpn_b for
       d = −1, dz for d = 0)
   * - transfer
     - tv, bso, bfo and hx

The staircase runs a clock of 364 ns a level. The unity-gain reset is released at 100 ns, and the output
is then held at zero for eight clocks while the CMFB starts. It walks up to +1 V, down to −1 V and back
to zero in 0.1 V steps, which gives e_L by level from both directions, and then jumps between ±a for a of
0.1 to 0.45 V, which gives e_S for steps of 0.2 to 0.9 V. The two reference pins carry 0.9 V ± half the
target and the DAC legs follow its sign, so each leg passes the level that it passes in the converter.
The end of each clock gives v_x and c by level, and β⁻¹ comes from the error against the summing node's
move. The model stops when the common mode at the last two clock ends of the hold differs by more than
0.5 mV, and leaves out every point whose common mode moved by more than 5 mV from the clock end before
(``staircase_refused``). Such points follow the ±1 V ends of the walk, where the CMFB loses its grip for a
few clocks at ff_cold. The swing is still read from every point.

The sampled noise is read across the capacitors and not at the output, because each sampling switch
filters the output's noise before its capacitor. The switches' share of that spectrum is kT/C, which the
model counts on its own, so n_a and n_t take the sources of the ota_core and bias devices alone. ngspice
writes one spectrum for each noise source of each device, the model checks that they add up to the total
within 0.1 %, and the bench prints the remainder as ``amp_noise_other_estimate_v2`` and
``transfer_noise_other_estimate_v2``. At ss_hot the remainder across CH is 1.6·10⁻⁸ V², near the
1.5·10⁻⁸ V² of kT/CH on both halves (``signoff sim signoff/adc.toml model --corner ss_hot --samples 2``,
2026-12-26). The open summing node has no DC path in an operating point, so the noise deck adds 2 GΩ from
each summing node to its output outside the cell. The switches' junctions leak about 15 pA, which
puts the summing node about 30 mV from the output, and the model stops when a deck prints more than
100 mV.

ngspice's own integrated noise (onoise_total) read 4·10⁻⁴ V² in one run at ss_hot for a spectrum that
integrates to 1.6·10⁻⁷ V², so the model integrates the written spectra itself. The amplifier noise and
everything derived from it are estimates, because ngspice has no periodic noise analysis. The model leaves
out the comparators' noise and kickback, switch charge injection, the transfer configuration's settling,
and the charge that the summing node's parasitic carries from one phase to the next.

Figures
-------

The bench calibrates with 16 pairs and noise, converts a −1 dBFS sine of 819 periods in 4096 conversions
(49.98 kHz) for ``sndr_db``, and a noiseless ramp 80 mV past both ends with 32 conversions a code for
``dnl_lsb`` and ``inl_lsb`` (histogram, end-point line, 1/32 LSB resolution). Noise draws are seeded from
SIGNOFF_SEED. The other figures are the calibrated ``epsilon`` (E/2²⁰), ``epsilon_stage`` (from the
stage's cycle gain), ``noise_estimate_v2`` (input-referred), ``amp_noise_estimate_v2`` and
``transfer_noise_estimate_v2`` (n_a² and n_t²), the capacitor
ratios, ``amp_gain_db`` and ``amp_gain_sign``, ``inverse_beta``, the summing-node offset, ``settle_error_mv``
(the 0.8 V step at 165 ns against the end of its clock), ``common_mode_mv``, ``staircase_refused`` and the
five offsets. The open-loop gain is read from the slope of the settled error against the output within
0.5 V of mid swing. ``amp_gain_db`` is its magnitude, and ``amp_gain_sign`` is −1 where the error rises
with the output, so that the closed loop amplifies by more than the ideal charge transfer.

The model bench in the CI run of commit 30c1d88 (.ci/run on a fresh clone, empty HOME, 2026-12-26) gave
these figures on the schematic MDAC, comparator, ladder and bias and the redrawn, extracted ota_core, 8
mismatch samples at ss_hot. n_a² and n_t² are the amplifier's noise that
CH keeps in amplify and that Cs and Cf keep in transfer, and "refused" counts the staircase's points left
out for a moving common mode.

.. list-table::
   :header-rows: 1

   * - Sample
     - SNDR (dB)
     - DNL (LSB)
     - INL (LSB)
     - epsilon
     - noise (V², estimate)
     - n_a² (V², estimate)
     - n_t² (V², estimate)
     - gain (dB)
     - 0.8 V step (mV)
     - refused
     - block time (s)
   * - 1
     - 59.48
     - 0.219
     - 0.488
     - 7.20e-04
     - 7.61e-08
     - 1.05e-07
     - 5.04e-08
     - 76.4
     - 0.03
     - 2
     - 123.6
   * - 2
     - 59.22
     - 0.281
     - 0.331
     - 1.39e-03
     - 7.73e-08
     - 1.07e-07
     - 5.17e-08
     - 75.8
     - 0.03
     - 2
     - 109.6
   * - 3
     - 59.31
     - 0.250
     - 0.319
     - 4.90e-04
     - 8.43e-08
     - 1.22e-07
     - 5.88e-08
     - 75.2
     - 0.31
     - 3
     - 122.4
   * - 4
     - 59.19
     - 0.250
     - 0.536
     - 6.58e-04
     - 8.76e-08
     - 1.28e-07
     - 6.18e-08
     - 75.4
     - 0.57
     - 2
     - 121.0
   * - 5
     - 59.26
     - 0.250
     - 0.447
     - 1.26e-03
     - 8.60e-08
     - 1.25e-07
     - 6.03e-08
     - 74.9
     - 0.13
     - 4
     - 102.0
   * - 6
     - 59.48
     - 0.250
     - 0.587
     - 5.09e-04
     - 7.63e-08
     - 1.05e-07
     - 5.09e-08
     - 75.8
     - 0.02
     - 2
     - 101.4
   * - 7
     - 59.31
     - 0.281
     - 0.524
     - 1.18e-03
     - 7.76e-08
     - 1.08e-07
     - 5.22e-08
     - 75.1
     - 0.02
     - 3
     - 105.6
   * - 8
     - 59.57
     - 0.282
     - 0.210
     - 3.14e-04
     - 7.36e-08
     - 1.00e-07
     - 4.80e-08
     - 76.8
     - 0.08
     - 2
     - 89.4

The rows model_sndr, model_dnl and model_inl are met, and the stretch SNDR of 59 dB is met with the
transfer configuration's noise counted, by 0.19 dB in the worst sample (59.19 to 59.57 dB). The DNL
of 0.22 to 0.28 LSB is the quarter-LSB spacing of the fine levels once the weights are fractional. The
block simulations took 89 to 124 s a sample with the rest of CI running beside them.

The ramp is converted without noise, so that its histogram gives the static transfer of the calibrated
converter, while calibration and the sine carry the noise. An earlier version of the bench converted the
ramp with noise at 32 conversions a code (the same ``signoff sim`` command, 2026-12-26). The hits of each
code then scattered by about 0.08 LSB rms, and the largest DNL read 0.28 to 0.50 LSB on the same
calibrations.

The input-referred noise estimate of 7.4 to 8.8·10⁻⁸ V² is above the architecture's budget of
6·10⁻⁸ V². Of it, 1.45·10⁻⁸ V² is the sampling kT/C, and most of the rest is the amplifier's noise that
CH keeps in amplify (1.00 to 1.28·10⁻⁷ V²), which enters at a quarter in the first cycle, and that Cs
and Cf keep in transfer (4.8 to 6.2·10⁻⁸ V²). With the decks' own networks and the output's noise
(CI run of commit dcb83da) the estimate read 7.8 to 9.5·10⁻⁸ V² and the SNDR 59.06 to 59.58 dB.

Calibration noise
-----------------

``make calibration-noise`` (mk/model.mk) runs the block simulations of two ss_hot samples and 200 noise
seeds of 16-pair calibration on each, and compares three sigma of the estimate's spread with the target of
6.6·10⁻⁴ from the design review's R7. On 2026-12-26, with the amplify and noise decks on the MDAC cell and
the transfer configuration's noise in the model (commit e244b43), it gave:

.. list-table::
   :header-rows: 1

   * - Sample
     - Noise (V², estimate)
     - Noiseless epsilon
     - Sigma
     - Three sigma
     - Largest of 200
   * - 1
     - 7.61e-8
     - 7.68e-4
     - 2.39e-4
     - 7.17e-4
     - 7.85e-4
   * - 2
     - 7.73e-8
     - 9.50e-4
     - 2.41e-4
     - 7.24e-4
     - 7.92e-4

Earlier runs of the same command gave 7.14e-4 and 7.65e-4 on the redrawn core with the decks' own
networks and the output's noise (commit 995f512), and 6.94e-4 and 6.98e-4 on the earlier drawing of the
core (commit cd1e413). Both samples miss the target, by 9 and 10 %, and the target exits with an error.
The spread follows the noise estimate, which is above its budget of 6·10⁻⁸ V². At the budget the same
spread would scale to about 2.1·10⁻⁴ sigma, inside the target.

Planted fault
-------------

tests/faults/mdac_cs_width_slip.patch types the width of Cs as 1.21 µm for 12.1 µm. The capacitor deck then
reads Cs of 40 fF, Cs/Cf falls to 0.118 and the stage's radix to about 1.1. Since the amplify deck now
steps the cell's own Cs, the staircase's outputs shrink by the same ratio, so the model scales its bounds
between small and large steps, and the swing that the staircase shows, by Cs/Cf. On the parameters that
the fault's run in the CI run of commit 30c1d88 saved for its eight samples, the model then gives an
SNDR of 12.8 to 13.2 dB, DNL of 94 to 103 LSB and INL of 158 to 213 LSB, so model_sndr fails. Before
these changes the patched tree stopped the model bench, which is no catch, and CI failed on it twice
(doc/failures.rst).
