Llacyra datasheet
=================

Llacyra is a 10-bit, 250 kS/s analog-to-digital converter for one I or Q channel of a narrowband
receiver's baseband, on SKY130 at 1.8 V. It converts a ±0.8 V differential input with a single fully
differential 1.5-bit switched-capacitor stage that is used eleven times per conversion, and it calibrates
its interstage gain in the digital domain every time it leaves reset. Supply power is 167 µW from VDD
for the analog blocks at the typical corner, from the transistor-level simulation of the whole converter
with the extracted amplifier core (CI runs of commits fe12bc0, f7c4874 and ccd430a). The logic draws from the
same VDD and is not included, because its co-simulation model draws no supply current, and its power has
not been simulated.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.71 to 1.89 V
     - one supply for the analog blocks and the logic
   * - INP, INN
     - input
     - 0.9 V ± 0.4 V
     - differential input, ±0.8 V full scale, driven from 1 kΩ per leg
   * - VCM
     - input
     - 0.9 V
     - common-mode reference
   * - VREFP, VREFN
     - input
     - 1.3 V, 0.5 V
     - references, V = VREFP − VREFN = 0.8 V, decoupled by 10 nF at the pins
   * - IBIAS
     - input
     - 5 µA into the pin
     - bias reference
   * - CLK
     - input
     - 2.75 MHz, 50 %
     - conversion clock, eleven clocks per conversion
   * - RST_N
     - input
     - logic, active low
     - reset; every release starts a calibration
   * - EN
     - input
     - logic
     - low powers the analog blocks down and resets the logic
   * - DOUT[9:0]
     - output
     - logic
     - offset-binary code, 512 at 0 V (end codes under Operation)
   * - CAL_DONE
     - output
     - logic
     - high once the calibrated weights are in use

Operation
---------

CLK high is the sampling or amplifying phase φ1, and CLK low is φ2. A conversion frame lasts eleven
clocks. In clock 0 the stage samples INP − INN on its capacitors, and the sampling instant is the end of
φ1, near the CLK fall. In φ2 of clock 0 the first decision d1 is taken. Clocks 1 to 9 each amplify the
residue by about two and take the next decision, and clock 10 strobes the comparators once more to resolve
the last residue to a quarter LSB. Frames follow each other without a gap, so the input is sampled every
4.0 µs.

The code of a frame is formed from its decisions at the CLK fall in clock 0 of the next frame and is held
on DOUT for eleven clocks. The latency from the sampling instant to the new DOUT is therefore eleven clocks,
4.0 µs. DOUT changes just after a falling edge of CLK and then holds for eleven clocks, so a receiver
can capture it at the next CLK fall or later. The logic flow times it for capture at the next fall.

The decisions are ternary, and the logic adds them with weights Wk = 2^(12−k)·(1 + (k−1)·ε) in eighth-LSB
units, where ε is the stage's radix error measured at calibration. The code clamps and never wraps. It
reaches 0 and 1023 only where calibration finds a radix code E = ε·2^20 of −1294 or more, since for a
negative E the largest weighted sum falls short of full scale by about 0.99·|E|/2048 LSB. The
transistor runs calibrate to E of −2358 at tt and −3608 at ff_cold (CI runs of commits f7c4874 and ccd430a, extracted
amplifier core), where the code spans only 1 to 1022 and 2 to 1021, because the stage's recycled gain is
above 2.

Reset and calibration
---------------------

The logic is reset at once whenever RST_N or EN is low, and the release of the later pin passes through a
two-flop synchroniser on CLK. After the release the converter idles for 32 clocks while the amplifier and
the references settle (the amplifier's start-up takes at most 3.1 µs, at ss_hot on the extracted core
in the CI run of commit ff6c134). It then runs 16 calibration
pairs of two 16-clock frames each. Both frames of a pair sample the same ladder taps, one frame with d1
forced to 0 and the other with d1 forced to +1, and the difference of their backend decisions gives one
estimate of the radix. The logic averages the 16 pairs, divides during the first conversion frame and
writes the weights with CAL_DONE at the CLK fall in clock 10 of that frame, the 557th CLK fall after the
later release, or 202.5 µs. That frame's code already uses the new weights. DOUT reads 512 and CAL_DONE
is low from reset until then.

.. list-table::
   :header-rows: 1

   * - Interval after the later release of RST_N and EN
     - Clocks
     - Time at 2.75 MHz
   * - synchroniser
     - 3
     - 1.1 µs
   * - start-up wait
     - 32
     - 11.6 µs
   * - 16 calibration pairs
     - 512
     - 186.2 µs
   * - first conversion frame, to CAL_DONE
     - 10
     - 3.6 µs
   * - total to CAL_DONE
     - 557
     - 202.5 µs

Electrical characteristics
--------------------------

.. electrical table: written by tools/datasheet_table.py

From the final .ci/run on a fresh clone of commit ccd430a on 2026-12-27. Typ is the tt value, or the mean of the samples where a row has one corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Unit
     - Corners
     - Source
   * - Supply power
     - 250 kS/s, 1.8 V, 27 C, analog blocks only, logic not included
     - 167
     - 167
     - 167
     - µW
     - tt
     - transistors: schematic blocks, extracted amplifier core
   * - DC linearity
     - eight inputs over ±0.72 V, largest distance from the best-fit line
     - 0.31
     - 0.393
     - 0.405
     - LSB
     - tt, ss_cold, ss_hot, ff_cold
     - transistors: schematic blocks, extracted amplifier core
   * - Model against transistors
     - largest code difference, same eight inputs
     - 0
     - 0
     - 1
     - LSB
     - tt, ss_cold, ss_hot, ff_cold
     - model and transistors
   * - Model radix code against transistors
     - difference of the one-pair radix code E, same run
     - 1356
     - 2870
     - 4218
     - codes
     - tt, ss_cold, ss_hot, ff_cold
     - model and transistors
   * - SNDR
     - −1 dBFS at 50 kHz, 16-pair calibration, 8 mismatch samples
     - 59
     - 59.4
     - 59.7
     - dB
     - ss_hot
     - model on block simulations
   * - DNL
     - largest absolute, 8 mismatch samples
     - 0.0948
     - 0.254
     - 0.313
     - LSB
     - ss_hot
     - model on block simulations
   * - INL
     - largest absolute, 8 mismatch samples
     - 0.214
     - 0.412
     - 0.613
     - LSB
     - ss_hot
     - model on block simulations
   * - Residue settling error
     - 0.8 V step, 160 ns
     - 0.0133
     - 0.0133
     - 0.0974
     - mV
     - tt, ss_cold, ss_hot, ff_cold
     - extracted amplifier core
   * - Differential-loop phase margin
     - worst of four switch configurations
     - 75.2
     - 78.7
     - 85.2
     - deg
     - tt, ss_cold, ss_hot, ff_cold
     - extracted amplifier core
   * - Common-mode-loop phase margin
     - both CMFB paths closed
     - 51.1
     - 51.6
     - 54
     - deg
     - tt, ss_cold, ss_hot, ff_cold
     - extracted amplifier core
   * - Common-mode-loop phase margin at full swing
     - outputs at 1.3 and 0.5 V, amplify and transfer
     - 0.343
     - 32.1
     - 51.1
     - deg
     - tt, ss_cold, ss_hot, ff_cold
     - extracted amplifier core
   * - Output common-mode error
     - DC, differential output at −0.8, 0 and +0.8 V, largest of the three, 8 mismatch samples
     - 0.945
     - 3.77
     - 6.57
     - mV
     - tt, ss_cold, ss_hot, ff_cold
     - extracted amplifier core
   * - Start-up
     - VDD or EN rising to output common mode within 15 mV
     - 2.3
     - 2.64
     - 3.09
     - µs
     - tt, ss_cold, ss_hot, ff_cold
     - extracted amplifier core
   * - Logic setup slack
     - worst of the flow's slow and fast corners, 5 % derate
     - 20.6
     - 20.6
     - 20.6
     - ns
     - flow
     - routed logic on sky130hd
   * - Logic hold slack
     - worst of the flow's slow and fast corners, 5 % derate
     - 0.129
     - 0.129
     - 0.129
     - ns
     - flow
     - routed logic on sky130hd

.. end of electrical table

Two figures of the table miss their bounds and are open items of the sign-off. With the outputs a full
residue apart (1.3 and 0.5 V) the common-mode loop keeps 32.1 deg at tt, 14.5 deg at ss_cold and 0.34 deg
at ff_cold (CI run of commit 30c1d88), and 6.7 to 48.0 deg at six of the seven crossings (make crossings
on commit 64b347c, doc/crossings.rst), against 50 deg. With the outputs balanced it keeps 50 deg or
more. At ff_cold the output common mode rings at 2.9 MHz after a full-scale step. The converter bench's codes
still fit within 0.42 LSB at every corner, since the common mode largely cancels in the differential
residue, but the CMFB must be changed before the macro is used. The model's radix code E differs from
the transistors' by more than its bound, because the transistors amplify a recycled residue with a gain
about 0.2 % above the model's. Calibration corrects each side's own radix, so the codes of model and
transistors still agree within 1 LSB.

Curves
------

The curves are drawn by tools/plot_datasheet.py from the build folder of the CI run of commit 30c1d88
(.ci/run on a fresh clone, 2026-12-26), which each curve's title names.

.. figure:: datasheet_spectrum.png

   Output spectrum of the model for a −1 dBFS sine at 50 kHz, 4096 conversions, after 16-pair calibration
   with noise, on the block parameters of ss_hot mismatch sample 1.

.. figure:: datasheet_linearity.png

   DNL and INL of the model from a noiseless ramp with 32 conversions a code, after 16-pair calibration
   with noise, on the block parameters of ss_hot mismatch sample 1.

.. figure:: datasheet_loop_gain.png

   Loop gain of the residue amplifier in the amplify configuration at ss_hot, both loops on the extracted
   core.

.. figure:: datasheet_settling.png

   Differential output after a 0.8 V residue step at ss_hot on the extracted core, and its distance from
   the final value.

.. figure:: ota_core_layout.png

   The drawn residue amplifier core, 146.3 µm by 154.7 µm.

Implementation
--------------

The residue amplifier core (folded-cascode OTA, two-path DDA common-mode feedback and source followers) is
drawn in Magic from the kit's device generators, 146.3 µm by 154.7 µm. The other analog blocks are
transistor-level schematics with estimated wire loads. The control logic goes through the stock OpenROAD
flow on sky130hd to a routed layout of 32,779 µm² in 4,425 standard cells, with no route violation and
positive setup and hold slack at the slow and fast corners with a 5 % derate (the flow's bench in the CI
run of commit ff6c134). A second channel, which will share the bias and the references, is not part of
this release.
