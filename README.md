# Llacyra

Llacyra is a 10-bit, 250 kS/s cyclic ADC for the I/Q baseband of a low-power narrowband receiver, on
SKY130 at 1.8 V. One fully differential 1.5-bit switched-capacitor stage is used eleven times per
conversion: one clock samples the ±0.8 V differential input, nine clocks amplify the residue, and a last
clock strobes the comparators once more for a quarter-LSB decision. The residue amplifier is a
folded-cascode OTA whose output common mode is held by a differential-difference CMFB with two paths of
opposite sign, a fast one to the PMOS sources and an exact one to the tail, fed by native source
followers with split resistors. Every analog block is designed at transistor level on the sky130A kit and
simulated in ngspice, and the control logic is SystemVerilog co-simulated through d_cosim and Verilator.

```
 INP,INN ──1 kΩ──► [mdac: Cs, Cf, CH and switches] ◄──► [ota_core: OTA + DDA CMFB + followers]
                          ▲ DAC levels            │ residue VOP, VON
 VREFP,VCM,VREFN ──► [ladder: 0.1 V taps] ────────┼──► [comparator ×2, threshold pairs] ──► up, dn, b
                          │                       │
 CLK ──► [phases: φ1 φ1e φ2 φ2e] ──► [drivers: retiming latches, switch gates, DAC decode]
                                              ▲ mode levels            │ up, dn, b
 RST_N, EN ──► [logic: reset, sequencer, code assembly] ◄──────────────┘
 IBIAS ──► [bias: mirror, enable] ──► ota_core                    ──► DOUT[9:0], CAL_DONE
```

## Results

<!-- results table: written by tools/results_table.py -->
<!-- end of results table -->

## Commands

| Command | What it does |
|---|---|
| `make sim` | builds the logic model and runs the whole converter at tt, printing the codes of the eight DC inputs, their fit error and the supply power |
| `make test` | what CI runs: builds the logic model, runs the Icarus logic tests and the Python tests, then `signoff run signoff/adc.toml` and `signoff run signoff/review.toml`, and prints the open items |

`.ci/run` installs what these need (Python packages from requirements.txt, make and a C++ compiler if
missing) and calls `make test`.

The project needs these tools on the machine: ngspice 45, Verilator, Icarus Verilog, Python 3 and
`signoff`, the sign-off command. signoff judges every figure of the specification against the locked
rows in signoff/adc.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off.
signoff/review.toml holds the project's own rows for the cases of the design review (doc/design_review.rst),
judged by the same command.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason.

## Run time

The whole-converter deck (benches/adc_dc.sp) starts from its operating point and runs 129.75 clocks: reset,
a 4-clock wait, one calibration pair of two 16-clock frames and eight conversions. In the signoff sim runs
of 2026-12-25, with three corners side by side, it took 802 s at ss_cold (about 68 s per 11-clock
conversion), 807 s at ss_hot and 1031 s at ff_cold, and 879 s at tt with other simulations running. The
time goes into about 410 accepted time points per clock, set by the switching edges, not by the error
tolerance (a larger trtol changes nothing). CI prints the time of each converter run and its own wall time.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V | one supply for analog and logic |
| INP, INN | input | 0.9 V ± 0.4 V | differential input, ±0.8 V full scale, 1 kΩ source per leg |
| VCM | input | 0.9 V | common-mode reference |
| VREFP, VREFN | input | 1.3 V, 0.5 V | references, V = 0.8 V |
| IBIAS | input | 5 µA into the pin | bias reference |
| CLK | input | 2.75 MHz, 50 % | eleven clocks per conversion |
| RST_N | input | logic, low active | reset; calibration frames follow every release |
| EN | input | logic | low powers the analog down and resets the logic |
| DOUT[9:0] | output | logic | offset-binary code, updated once per frame |
| CAL_DONE | output | logic | high once the digital weights are written |

## Calibration status

The analog side of calibration is built: the stage samples the ladder taps at VCM ± V/8 in a calibration
frame, and the drivers force the first decision to 0 or +1. The logic runs the start-up wait and the
calibration frames after every release of reset, but it does not compute the radix yet. It writes the
nominal radix-2 weights and raises CAL_DONE when the calibration frames are done. The calibration
arithmetic is still open (signoff/pending).

## Documents

- doc/design_review.rst: the review findings, their fixes and the runs that cover them
- doc/failures.rst: design failures met on the way, with cause and fix
