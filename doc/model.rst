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
amplifier's noise. The output is clipped at the largest swing that the staircase reached.

Hold. CH in feedback gives h = r + v_x(h) + n_h with n_h² = kT/CH_p + kT/CH_n, and Cs and Cf sample
h with n_s of their own.

Decisions. d = +1 when h > V/4 + o_up, −1 when h < −V/4 + o_dn, else 0. The second strobe reads the last
held residue against o_zero, V/2 + o_plus or −V/2 + o_minus as d10 is 0, +1 or −1.

Calibration frames sample x = V/4 − 5 mV, the taps at VCM ± V/8 less the 2.5 mV a side by which the
0.5 pF taps are still short when sampling ends (x = 0.195 V in the channel bench at tt, 2026-12-26), force
d1 to 0 and to +1 and run 14 residue cycles. The pairs go through the logic's sums, E and weights, and conversion frames through its code
assembly.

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
     - benches/model_amplify.sp, ota_core and bias with the settling bench's amplify network
     - a 38-clock staircase on the Cs bottom plates: a walk from −1 V to +1 V in 0.1 V steps gives e_L by
       level, jumps between ±a gives e_S for steps of 0.2 to 0.9 V, and the end of each clock gives v_x
       and c by level and β⁻¹ from the error against the summing node's move
   * - n_a (estimate)
     - benches/model_noise.sp, .noise of the amplify configuration with the default solver
     - output spectrum from 1 kHz to 10 GHz, integrated by the model
   * - comparator offsets
     - benches/comparator_offset.sp, the project's offset bench
     - trip points at +V/4, −V/4, 0, +V/2 and −V/2
   * - kT/C
     - the capacitors above and the header's .temp
     -

In a run of the noise deck at ss_hot on 2026-12-26, ngspice's own integrated noise (onoise_total) read
4·10⁻⁴ V² for a spectrum that integrates to 1.6·10⁻⁷ V², so the noise deck writes the spectrum and the
model integrates it. The amplifier noise and
everything derived from it are estimates, because ngspice has no periodic noise analysis. The model leaves
out the comparators' noise and kickback, switch charge injection, the transfer configuration's own noise
and settling, and the charge that the summing node's parasitic carries from one phase to the next.

Figures
-------

The bench calibrates with 16 pairs and noise, converts a −1 dBFS sine of 819 periods in 4096 conversions
(49.98 kHz) for ``sndr_db``, and a noiseless ramp 40 mV past both ends with 32 conversions a code for
``dnl_lsb`` and ``inl_lsb`` (histogram, end-point line, 1/32 LSB resolution). Noise draws are seeded from
SIGNOFF_SEED. The other figures are the calibrated ``epsilon`` (E/2²⁰), ``epsilon_stage`` (from the
stage's cycle gain), ``noise_estimate_v2`` (input-referred), ``amp_noise_estimate_v2``, the capacitor
ratios, ``amp_gain_db``, ``inverse_beta``, the summing-node offset, ``settle_error_mv`` (the 0.8 V step at
165 ns against the end of its clock), ``common_mode_mv`` and the five offsets.

The model bench in the CI run of commit dcb83da (.ci/run on a fresh clone, empty HOME, 2026-12-26) gave
these figures on the schematic MDAC, comparator, ladder and bias and the redrawn, extracted ota_core, 8
mismatch samples at ss_hot:

.. list-table::
   :header-rows: 1

   * - Sample
     - SNDR (dB)
     - DNL (LSB)
     - INL (LSB)
     - epsilon
     - noise (V², estimate)
     - gain (dB)
     - 0.8 V step (mV)
     - block time (s)
   * - 1
     - 59.33
     - 0.281
     - 0.250
     - 9.27e-04
     - 8.25e-08
     - 75.0
     - 0.07
     - 97.2
   * - 2
     - 59.06
     - 0.281
     - 0.566
     - 2.22e-03
     - 9.49e-08
     - 73.8
     - 1.36
     - 104.5
   * - 3
     - 59.30
     - 0.251
     - 0.358
     - 5.53e-04
     - 8.47e-08
     - 74.0
     - 0.13
     - 108.9
   * - 4
     - 59.22
     - 0.250
     - 0.348
     - 9.00e-04
     - 8.83e-08
     - 72.4
     - 0.54
     - 102.5
   * - 5
     - 59.58
     - 0.281
     - 0.395
     - 8.84e-04
     - 7.78e-08
     - 77.6
     - 0.12
     - 97.7
   * - 6
     - 59.31
     - 0.250
     - 0.509
     - 7.13e-04
     - 8.48e-08
     - 75.2
     - 0.04
     - 99.2
   * - 7
     - 59.10
     - 0.281
     - 0.541
     - 1.26e-03
     - 8.49e-08
     - 75.1
     - 0.15
     - 97.8
   * - 8
     - 59.19
     - 0.250
     - 0.241
     - 9.09e-04
     - 9.06e-08
     - 74.1
     - 0.63
     - 85.7

The rows model_sndr, model_dnl and model_inl are met, and the stretch SNDR of 59 dB is met with
0.06 dB to spare (0.13 dB in the CI run of commit cd1e413, with the earlier drawing of the core). The DNL
of 0.25 to 0.28 LSB is the quarter-LSB spacing of the fine levels once the weights are fractional. The
block simulations took 86 to 109 s a sample with the rest of CI running beside them.

The ramp is converted without noise, so that its histogram gives the static transfer of the calibrated
converter, while calibration and the sine carry the noise. An earlier version of the bench converted the
ramp with noise at 32 conversions a code (the same ``signoff sim`` command, 2026-12-26). The hits of each
code then scattered by about 0.08 LSB rms, and the largest DNL read 0.28 to 0.50 LSB on the same
calibrations.

The input-referred noise estimate of 7.8 to 9.5·10⁻⁸ V² is above the architecture's budget of
6·10⁻⁸ V². Of it, 1.45·10⁻⁸ V² is the sampling kT/C and most of the rest is the amplifier's output noise
of 1.6 to 2.1·10⁻⁷ V² in the amplify configuration, which enters at a quarter in the first cycle.

Calibration noise
-----------------

``make calibration-noise`` (mk/model.mk) runs the block simulations of two ss_hot samples and 200 noise
seeds of 16-pair calibration on each, and compares three sigma of the estimate's spread with the target of
6.6·10⁻⁴ from the design review's R7. On 2026-12-26, on the redrawn core of commit 995f512, it gave:

.. list-table::
   :header-rows: 1

   * - Sample
     - Noise (V², estimate)
     - Noiseless epsilon
     - Sigma
     - Three sigma
     - Largest of 200
   * - 1
     - 8.25e-8
     - 8.91e-4
     - 2.38e-4
     - 7.14e-4
     - 7.02e-4
   * - 2
     - 9.49e-8
     - 1.63e-3
     - 2.55e-4
     - 7.65e-4
     - 7.33e-4

The same run on the earlier drawing of the core (commit cd1e413, with the 0.5 pF ladder taps) gave
7.70e-8 and 7.75e-8 V² of noise and 6.94e-4 and 6.98e-4 at three sigma. The redrawn core's amplifier
output noise in the amplify configuration reads 1.74 and 2.12·10⁻⁷ V² in these two samples.

Both miss the target, by 8 and 16 %, and the target exits with an error. The spread follows the noise
estimate, which is above its budget. At the budget of 6·10⁻⁸ V² the same spread would scale to about
2.0·10⁻⁴ sigma, inside the target.

Planted fault
-------------

tests/faults/mdac_cs_width_slip.patch types the width of Cs as 1.21 µm for 12.1 µm. The capacitor deck then
reads Cs of 40 fF, the stage's radix falls to about 1.1 and calibration saturates at E = 2¹⁵ − 1. On a copy
of the tree with the patch applied, ``signoff sim signoff/adc.toml model --corner ss_hot -j 2`` on
2026-12-26 gave an SNDR of 13.1 to 13.5 dB, DNL of 99 to 111 LSB and INL of 157 to 200 LSB over the 8
samples, so model_sndr fails, where the clean tree gave 59.06 dB or more (59.13 dB or more in the CI run of cd1e413, where
signoff run caught the fault again).
