# Llacyra

Llacyra is a 10-bit, 250 kS/s cyclic ADC for the I/Q baseband of a low-power narrowband receiver, on
SKY130 at 1.8 V. One fully differential 1.5-bit switched-capacitor stage is used eleven times per
conversion: one clock samples the ±0.8 V differential input, nine clocks amplify the residue, and a last
clock strobes the comparators once more for a quarter-LSB decision. The residue amplifier is a
folded-cascode OTA whose output common mode is held by a differential-difference CMFB with two paths of
opposite sign, a fast one to the PMOS sources and an exact one to the tail, fed by native source
followers with split resistors. Every analog block is designed at transistor level on the sky130A kit and
simulated in ngspice, and the control logic is SystemVerilog co-simulated through d_cosim and Verilator.
The residue amplifier core is drawn in Magic, and the converter benches simulate its extracted netlist.

```
 INP,INN ──1 kΩ──► [mdac: Cs, Cf, CH and switches] ◄──► [ota_core: OTA + DDA CMFB + followers]
                          ▲ DAC levels            │ residue VOP, VON
 VREFP,VCM,VREFN ──► [ladder: 0.1 V taps] ────────┼──► [comparator ×2, threshold pairs] ──► up, dn, b
                          │                       │
 CLK ──► [phases: φ1 φ1e φ2 φ2e] ──► [drivers: retiming latches, switch gates, DAC decode]
                                              ▲ mode levels            │ up, dn, b
 RST_N, EN ──► [logic: sequencer, calibration, codes] ◄────────────────┘
 IBIAS ──► [bias: mirror, enable] ──► ota_core                    ──► DOUT[9:0], CAL_DONE
```

The [datasheet](doc/datasheet.rst) gives the pins, the timing of a frame and of calibration, the electrical
table over the corners and the main curves.

## Results

<!-- results table: written by tools/results_table.py -->

From the final .ci/run on a fresh clone of commit ccd430a on 2026-12-27 (empty HOME, rc 0, wall time 2145 s, runs in all 10,745 s of single-thread time), and every figure of the table is the same as in the CI runs of commits f7c4874 and 8b98a1c. In the drawn core the exact-path mirror stands 0.07 µm further from the followers than in the runs before those. That changed the order of its extracted devices, so every mismatch sample draws other values than before. Source says where each figure comes from. ota_core is drawn, and every bench that instantiates it simulates its extracted netlist, with every other block as its schematic. The drawn core's centroid rows and its area come from the drawn GDS. Model figures come from the Python model on block simulations at the row's corner.

| Configuration | Row | Limit | At tt | Worst | Where | Status | Source |
|---|---|---|---|---|---|---|---|
| adc | power | at most 300 uW | 167.1 | 167.09 | tt | met | transistors, extracted core (analog blocks only, logic not included) |
| adc | dc_fit_tt | at most 3 LSB | 0.3929 | 0.39286 | tt | met | transistors, extracted core |
| adc | dc_fit | at most 3 LSB | 0.3929 | 0.40476 | ff_cold | met | transistors, extracted core |
| adc | settling | at most 0.78 mV | 0.0133 | 0.0974 | ss_cold | met | transistors, extracted core |
| adc | dm_phase_margin | at least 60 deg | 78.71 | 75.16 | ff_cold | met | transistors, extracted core |
| adc | cm_phase_margin | at least 50 deg | 51.58 | 51.15 | ff_cold | met | transistors, extracted core |
| adc | cm_bandwidth | at least 1 | 0.3104 | 0.3084 | ff_cold | missed (stretch) | transistors, extracted core |
| adc | cm_error | at most 15 mV | 5.21 | 6.5701 | ff_cold sample 3 | met | transistors, extracted core (DC, differential output at −0.8, 0 and +0.8 V) |
| adc | startup | at most 10 us | 2.637 | 3.0858 | ss_hot | met | transistors, extracted core |
| adc | model_sndr | at least 56 dB | not run | 59.029 | ss_hot sample 4 | met | model |
| adc | model_sndr_stretch | at least 59 dB | not run | 59.029 | ss_hot sample 4 | met (stretch) | model |
| adc | model_dnl | at most 0.5 LSB | not run | 0.31292 | ss_hot sample 6 | met | model |
| adc | model_inl | at most 1 LSB | not run | 0.61277 | ss_hot sample 4 | met | model |
| adc | model_agreement | at most 1 LSB | 0 | 1 | ss_cold | met | model against transistors |
| adc | logic_bench | at most 0 | 0 | 0 | tt | met | RTL in Icarus |
| adc | logic_reset | at most 0 | 0 | 0 | tt | met | RTL in Icarus |
| adc | logic_setup_slack | at least 0 ns | 20.61 | 20.612 | tt | met | routed logic |
| adc | logic_hold_slack | at least 0 ns | 0.1286 | 0.1286 | tt | met | routed logic |
| adc | logic_route | at most 0 | 0 | 0 | tt | met | routed logic |
| adc | radix_agreement | at most 900 codes | 2870 | 4218 | ff_cold | missed | model against transistors |
| review | follower_slope | at most 3 % | 0.9553 | 1.1166 | ff_cold | met | transistors, extracted core |
| review | dda_headroom | at least 0.25 V | 0.6103 | 0.40413 | ss_cold | met | transistors, extracted core |
| review | cm_inject | at most 1.5 mV | 0.1751 | 0.219 | ss_hot | met | transistors, extracted core |
| review | cm_skew | at most 1 mV | 0.165 | 0.20716 | ss_hot | met | transistors, extracted core |
| review | fast_gm | at least 60 uS | 66.91 | 60.73 | ss_hot | met | transistors, extracted core |
| review | cm_phase_margin_swing | at least 50 deg | 32.11 | 0.3431 | ff_cold | missed | transistors, extracted core |
| review | tail_spread | at most 4.4 uA | 4.416 | 5.0578 | ff_cold, sigma of 8 samples | missed | transistors, extracted core |
| review | clock0_transfer | at most 1 mV | 0.1938 | 0.23811 | ss_hot | met | transistors, extracted core |
| review | cal_dac_step | at most 0.5 mV | 0.3468 | 0.41022 | ff_cold | met | transistors, extracted core |
| review | mode_order | at least 0 ns | 4.025 | 2.8645 | ff_cold | met | transistors, extracted core |
| review | ron_transmission_gate | at most 5 kOhm | 1.894 | 3.8598 | ss_cold | met | transistors, schematic |
| review | ron_summing_node | at most 5 kOhm | 1.574 | 4.5952 | ss_cold | met | transistors, schematic |
| review | ron_vcm | at most 5 kOhm | 1.574 | 4.5952 | ss_cold | met | transistors, schematic |
| review | ron_vrefp | at most 5 kOhm | 1.741 | 2.1346 | ss_hot | met | transistors, schematic |
| review | ron_vrefn | at most 5 kOhm | 0.818 | 1.3319 | ss_hot | met | transistors, schematic |
| review | late_input_sample | at most 0.1 LSB | 0.009632 | 0.012224 | ss_cold | met | transistors, extracted core |
| review | reset_settled | at most 0.2 mV | not run | 0.020952 | ss_hot sample 6 | met | transistors, extracted core |
| review | reset_settled_corners | at most 0.2 mV | 6.807e-05 | 9.4411e-05 | ss_hot | met | transistors, extracted core |
| review | comparator_latches | at most 0 | 0 | 0 | tt | met | transistors, schematic |
| review | driver_gates | at most 0 | 0 | 0 | tt | met | transistors, schematic |
| review | gap_12 | at least 1 ns | 3.958 | 2.7935 | ff_cold | met | transistors, schematic |
| review | gap_21 | at least 1 ns | 3.958 | 2.7934 | ff_cold | met | transistors, schematic |
| review | offset_up_norm | at least -60, at most 60 mV | -35.45 | -35.449 | tt, 3sigma of 8 samples | met | transistors, schematic |
| review | offset_dn_norm | at least -60, at most 60 mV | 36.26 | 36.264 | tt, 3sigma of 8 samples | met | transistors, schematic |
| review | offset_up_zero | at least -60, at most 60 mV | 18.67 | 18.856 | ss_hot, 3sigma of 8 samples | met | transistors, schematic |
| review | offset_up_plus | at least -60, at most 60 mV | -53.9 | -53.902 | tt, 3sigma of 8 samples | met | transistors, schematic |
| review | offset_up_minus | at least -60, at most 60 mV | 50.76 | 50.765 | tt, 3sigma of 8 samples | met | transistors, schematic |
| review | offset_worst | at most 60 mV | 33.79 | 33.789 | tt sample 3 | met | transistors, schematic |
| ota_core | settling | at most 0.78 mV | 0.0133 | 0.0974 | ss_cold | met | extracted core |
| ota_core | wiring_input | at most 2 % | 0.6311 | 0.63108 | tt | met | extracted core |
| ota_core | wiring_fold | at most 2 % | 1.242 | 1.2423 | tt | met | extracted core |
| ota_core | wiring_output | at most 2 % | 0.1597 | 0.15973 | tt | met | extracted core |
| ota_core | wiring_follower | at most 2 % | 0.1017 | 0.10168 | tt | met | extracted core |
| ota_core | wiring_divider | at most 2 % | 0.03602 | 0.03602 | tt | met | extracted core |
| ota_core | wiring_dda_tail | at most 2 % | 1.087 | 1.0872 | tt | met | extracted core |
| ota_core | wiring_follower_sink | at most 2 % | 0 | 0 | tt | met | extracted core |
| ota_core | centroid_input | at most 0.1 um | 0 | 0 | tt | met | drawn layout |
| ota_core | centroid_dda_a | at most 0.1 um | 0 | 0 | tt | met | drawn layout |
| ota_core | centroid_dda_b | at most 0.1 um | 0 | 0 | tt | met | drawn layout |
| ota_core | centroid_tails | at most 0.1 um | 0 | 0 | tt | met | drawn layout |
| ota_core | centroid_followers | at most 0.1 um | 0 | 0 | tt | met | drawn layout |
| ota_core | area | at most 23000 um2 | not run | 22632 | the bounding box of ota_core | met | drawn layout |

<!-- end of results table -->

### How the figures moved with the benches on the MDAC cell

The settle, loop, amplify and noise decks instantiate the MDAC cell instead of drawing their own copy of
its network, and the noise deck reads what the capacitors keep in both phases. Before: the CI run of
commit bf04d5c. After: the CI runs of commits 30c1d88, 64b347c and 9c9d12b, which gave the same
figures. Both are on the extracted core and the schematic blocks, and the model figures come from the
model on block simulations.

| Figure | Before | After |
|---|---|---|
| settling error, 0.8 V step at 160 ns | 0.0111 mV at tt, 0.254 mV worst (ss_cold) | 0.0133 mV at tt, 0.097 mV worst (ss_cold) |
| differential-loop phase margin | 74.6 deg worst (ff_cold) | 75.2 deg worst (ff_cold, reset) |
| common-mode phase margin, outputs balanced | 51.5 deg worst (tt, transfer) | 51.2 deg worst (ff_cold, reset) |
| common-mode phase margin, outputs 0.8 V apart | not measured | 0.34 deg at ff_cold, 32.1 deg at tt |
| cm_bandwidth (stretch) | 0.310 worst (ff_cold) | 0.308 worst (ff_cold) |
| fast_gm | 60.7 µS worst (ss_hot) | 60.7 µS worst (ss_hot) |
| model SNDR, 8 samples at ss_hot | 59.06 to 59.58 dB | 59.19 to 59.57 dB |
| model DNL and INL | 0.25 to 0.28 LSB, 0.24 to 0.57 LSB | 0.22 to 0.28 LSB, 0.21 to 0.59 LSB |
| input-referred noise (estimate) | 7.8 to 9.5e-8 V² | 7.4 to 8.8e-8 V² |
| amplifier noise (estimate) | 1.6 to 2.1e-7 V² at the output, amplify only | 1.0 to 1.3e-7 V² across CH, 4.8 to 6.2e-8 V² across Cs and Cf |
| model against transistors, codes | 0 to 1 LSB | 0 to 1 LSB |
| model against transistors, radix code E | not measured | 1322 to 4186 codes |

The cell's summing node carries 15 fF of wire and its switches, where the old benches lumped 100 fF, and
the feedback factor rose with it (β⁻¹ from 2.65 to 2.52 to 2.59 in the model's staircase), which speeds
the settling. The balanced common-mode margin moved to reset, whose outputs no
longer see that 100 fF through the reset switch. The stretch SNDR holds with the transfer configuration's
noise, because the noise that the capacitors keep is about 60 % of the output's. Two new figures miss:
the common-mode loop at full swing and the radix code E (signoff/pending, doc/design_review.rst M7 and M8).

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

## Calibration

After every release of reset the logic waits 32 clocks and runs 16 calibration pairs. The transistor
testbench uses a 4-clock wait and one pair. In each pair the stage samples the ladder taps at VCM ± V/8
twice, with the first decision forced to 0 and then to +1, and the logic adds the differences of the two
frames' decisions into the sums S0 and S1 as they are read. After the last pair a restoring divider finds
the radix error ε = (N − ΣS0) / ΣS1, two bits a clock, while the first conversion frame is converted. The
weights W2 to W10 are written with eight fractional bits at the CLK fall in clock 10 of that frame, and
CAL_DONE rises with them. That is the 557th CLK fall after the later release of RST_N and EN, or the
49th in the transistor testbench (Icarus sequence test of make logic-test, 2026-12-26). The frame's code
is formed at the next fall from its stored decisions, so it already uses the new weights, and DOUT reads
512 until then. The logic bench (benches/logic.sh) checks the weights, the CAL_DONE time and every code
against case files written by the Python model (tests/cases/logic_pairs16.txt and logic_pairs1.txt).
It found no difference in 82 cases (signoff sim signoff/adc.toml logic, 2026-12-26, RTL in Icarus).

## Model

The model (model/, numpy) converts with the stage's own operations on parameters that its bench takes from
simulations of the project's cells at the same corner and mismatch sample. Every block deck instantiates the
MDAC cell: its capacitors with every switch open, a staircase of residues with the drawn residue amplifier
in the amplify configuration, and the noise that CH keeps in amplify and that Cs and Cf keep in transfer
(.noise estimates, with the switches' kT/C taken out). The comparators' trip points come from their own
bench. It calibrates with 16 noisy pairs through the logic's arithmetic and prints SNDR, DNL and INL at
ss_hot over 8 samples. It also writes the logic bench's case files (python3 -m model.logic_cases). The
whole-converter bench runs the same block decks at its corner and compares both the codes
(model_agreement) and the one-pair radix code E (radix_agreement) with the transistors'. doc/model.rst
gives the equations, the decks and the figures.

## Layout

The residue amplifier core (ota_core: OTA, two-path DDA CMFB and followers) is drawn in Magic by
layout/ota_core.tcl, which places the kit's generated devices and every track at explicit coordinates.
layout/draw.tcl holds the small helpers it uses: a rectangle, the three vias, a generated device placed
at a point with its stripes and gate pads tied to named tracks, a channel of tracks, a trunk and an n-well
ring. The floorplan is mirror-symmetric about the vertical axis. From the bottom the rows are:

| Row | Devices | Matching |
|---|---|---|
| OTA NMOS | input pair, tail sources, cascodes, sinks, fast-path mirror | pair as dummy, XM1 XM1, XM2 ×4, XM1 XM1, dummy in one diffusion |
| OTA PMOS | cascodes, fast-path sources, PMOS sources | mirrored |
| CMFB PMOS | fast pairs on their tails, XK6, XK7, bias | mirrored, fast pairs in the schematic's single fingers |
| exact tails | XT3 XT5 XT7 XT8 XT6 XT4 | common centroid |
| DDA pairs | dummy, XD3, XD5, XD5, XD3, dummy in a well tied to tail_a, and its mirror on tail_b | common centroid in each well |
| CMFB NMOS | sinks, followers XF1 XF3 XF2 above them, exact-path mirror, bias | followers on centred sinks |
| divider array | XR1 to XR6 as U pairs, XR1 and XR2 (XR3 and XR4) interleaved ABBA on each half, XR5 and XR6 in the middle, a dummy U at each end | each divider's midpoint stays between its own segments |

The MIM capacitors sit over the divider array with their bottom plates on the low-impedance side (the
followers' outputs, and vss for XC4). Between the rows run channels of metal3 tracks at a 0.63 µm pitch,
each signal track between vss shields, with metal2 columns down to the devices and metal4 trunks between
channels. A differential pair shares one track, its p net on the left half and its n net on the right,
where the devices allow it; where a common-centroid group puts both nets on both halves, they run on
tracks of equal span. The follower gates come out as the ports svop and svon, which the channel ties to
vop and von.

The core measures 146.3 µm by 154.7 µm, 22,632 µm² (ota_core.area_um2 in the CI run of the results
table), against 46,295 µm² before the redraw. `make layout` writes build/layout/ota_core.gds in about 4 s,
and the picture is drawn from it by tools/plot_layout.py. signoff/ota_core.toml judges the drawn core on
its own: DRC in Magic and KLayout, LVS, the settling row on the extracted netlist, the wiring capacitance
of every differential pair (vop and von with their sense ports) within 2 %, the centroids of the input
pair, the DDA pairs, the exact tails and the followers within 0.1 µm, and the area within 23,000 µm².
Its two layout faults draw the input pair half of XM2 (LVS refuses it) and as XM1 XM1 XM2 XM2 (the
centroid row catches it).

The followers are the kit's native devices, nfet_03v3_nvt, and the one thick-oxide device in the core.
The KLayout deck that signoff runs, the kit's sky130A_mr.drc, checks the thick-oxide marker (hvi) and
the native implant (hvntm) only against themselves. The rules that hold them apart from thin-oxide
diffusion and taps, hvdifftap.21 to 23 and hvntm.4 to 6a with the values of the kit's sky130A.lydrc, are
checked by measure/thick_oxide.py in `make test` (tests/test_thick_oxide.py), and the drawn core breaks
none of them. The exact-path mirror's tap rings stand 0.37 µm from the followers' rings for it, which
leaves 0.185 µm between the hvi and a thin-oxide tap where the rule asks for 0.18 µm.

![ota_core layout](doc/ota_core_layout.png)

## Logic flow

The control logic (rtl/reset_sync.sv, rtl/sequencer.sv, rtl/calibration.sv, rtl/code_assembly.sv and
rtl/llacyra_logic.sv, with WAIT_CLOCKS = 32 and CAL_PAIRS = 16) goes from SystemVerilog to a routed GDS on
sky130hd through the stock OpenROAD flow. `make flow` runs flow/run.sh, which calls the flow's own Makefile
with flow/config.mk and flow/llacyra_logic.sdc and writes everything under build/flow/. The flow repairs
timing at a slow corner (ss, 1.60 V, 100 C) and a fast one (ff, 1.95 V, −40 C), the kit's Liberty views
just outside the converter's supply and temperature range. After routing, flow/timing.tcl times the layout
at each corner in its own session, with the parasitics that the flow extracted and a 5 % derate, early and
late. The SDC puts the 363.64 ns clock on CLK with every register on its falling edge. It takes the
comparator decisions 10 ns after the CLK rise and gives RST_N and EN a 20 ns bound with no hold check,
because their release is retimed by the two-flop synchroniser. The converter's configuration runs the
same script as its bench "flow".

From `signoff sim signoff/adc.toml flow --corner tt` on 2026-12-26 (routed layout with the flow's
extracted parasitics, 346 s wall time); the flow's bench in the CI run of the results table gave the same
figures:

| Figure | Slow corner | Fast corner |
|---|---|---|
| worst setup slack | 21.00 ns | 20.61 ns |
| setup slack of the clocked paths | 154.53 ns | 167.05 ns |
| worst hold slack | 0.203 ns | 0.129 ns |

The worst setup slack is the bound on RST_N and EN. The worst clocked path runs from up into the
calibration sums. Detailed routing ends with no violation. The logic takes 32,779 µm² in 4,425 standard
cells, of which 969 are tap cells (fill cells not counted), on a die 276 µm square at 44 % utilisation.

## Commands

| Command | What it does |
|---|---|
| `make sim` | builds the logic model and the drawn core and runs the whole converter at tt, printing the codes of the eight DC inputs, their fit error and the supply power |
| `make test` | what CI runs: builds the logic model and the drawn core, runs the Icarus logic tests and the Python tests, then `signoff run` on signoff/adc.toml, signoff/review.toml and signoff/ota_core.toml, and prints the open items |
| `make flow` | takes the logic through the stock OpenROAD flow on sky130hd to a routed GDS, times it at the slow and fast corners and prints its slack, route violations, area and cell count (about 6 minutes on two threads) |
| `make calibration-noise` | runs the model's block simulations at two ss_hot samples and 200 noise seeds of 16-pair calibration on each, and prints the spread of the radix estimate against 6.6e-4 at three sigma (about 1 minute; results in doc/model.rst) |

`.ci/run` installs what these need (Python packages from requirements.txt, make and a C++ compiler if
missing) and calls `make test`; the flow runs there as the bench "flow" of signoff/adc.toml. Other targets
and scripts are not part of CI: `make flow` and `make calibration-noise` above, `make layout` draws the
core alone (about 4 s), `make crossings` runs each block's shortest bench at the seven crossings of the
corners (84 minutes of CPU, 17 minutes with CROSSINGS_JOBS=5 on 2026-12-26, results in
doc/crossings.rst), `tools/deck_cpu.sh` runs the
converter bench of an earlier commit beside the current one and prints both CPU times (the current one
includes the model's block simulations), and `tools/datasheet_table.py` and `tools/plot_datasheet.py`
write the datasheet's table and curves from a CI run's build folder.

The project needs these tools on the machine: ngspice 45, Verilator, Icarus Verilog, Magic, netgen,
KLayout, Yosys and OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, Python 3 (numpy; matplotlib for the
datasheet's curves) and `signoff`, the sign-off command. signoff judges every figure of the specification
against the locked rows in signoff/adc.limits.toml. Its last line is the verdict, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its
reason. The same command judges signoff/review.toml, which holds the project's own rows for the cases of
the design review (doc/design_review.rst), and signoff/ota_core.toml, the drawn core on its own (DRC,
LVS, the settling row on the extracted netlist against signoff/ota_core.limits.toml, and the project's
wiring, centroid and area rows).

## Run time

The whole-converter deck (benches/adc_dc.sp) starts from its operating point and runs 129.75 clocks: reset,
a 4-clock wait, one calibration pair of two 16-clock frames and eight conversions. Each corner runs it
once, through measure/converter.py, which starts the deck and, beside it, the model's block simulations
at the same corner (on one more core), then prints the deck's figures and the model's codes for
the same eight inputs. The mode figures of the design review's R3 come from a 12-clock channel bench
(benches/modes.sp) that drives the mode levels with the logic's timing, so the review no longer runs the
converter again. The model bench runs the block simulations for each of its eight ss_hot samples,
and the logic flow's bench takes 6 to 12 minutes on two threads.

The CI run of commit 30c1d88 took about 3000 s on 8 cores, 906 s of it in the converter configuration's
three faults, that of commit 64b347c 3487 s with a crossings run on three more cores beside it (20,582 s of
single-thread time there), that of commit 9c9d12b 2736 s, with 15,055 s of single-thread time, that of
commit fe12bc0 3258 s, with 16,897 s, that of commit f7c4874 2846 s, with 15,941 s, that of commit 8b98a1c
2133 s, with 10,830 s, and the final one of the results table (commit ccd430a, 2026-12-27) 2145 s, with
10,745 s of single-thread time, against 3466 s for commit bf04d5c and 1528 s for commit 8dc22ac in an
earlier session. In the run of ccd430a the converter runs took 646 s at tt, 642 s at ss_cold, 644 s at
ss_hot and 799 s at ff_cold, against 962 to 1316 s in that of f7c4874 earlier the same day, at the same
51,545 to 53,654 accepted time points, so the same runs on this machine took up to 1.6 times as long from
one hour to the next. They took 950 to 1444 s in the run of fe12bc0, 952 to 1358 s in that of 9c9d12b, 1707
to 2269 s in that of bf04d5c and 2706 s at most in that of ff6c134, with 51,515 to 53,688 accepted time
points before the exact-path mirror moved. `tools/deck_cpu.sh 7e2cd29` ran the deck of commit 7e2cd29, with
the earlier drawing of the core, and the current deck side by side at tt on 2026-12-26: 1709 s and 1733 s of
CPU, at 51,614 and 51,534 time points. So the redrawn core costs the deck no time. The machine is an AMD
EPYC of family 23, model 1, with 8 cores under KVM, and runs lose speed when they share it: eight copies of
the settle bench at tt at once took 34.8 s each, four took 23.2 s and one alone 20.6 s (`signoff sim
signoff/adc.toml settle --corner tt`, 2026-12-26).

The converter's configuration runs its four converter runs first, as the locked rows come in that order,
then the other benches, with the flow's bench last, and then its three faults. The runs of the 30c1d88
CI add up to 16,451 s of single-thread time (each run's folder from its oldest to its newest entry, the
sum that .ci/run prints), or 2056 s on 8 cores with no core idle, so no order of the jobs brings CI within
30 minutes on this machine (21,986 s in the run of bf04d5c). The model's amplify deck now takes about
80 s a run with the comparators as its load, where the deck with its own network took 24 s.

The deck's CPU time is not halved against commit 8d23c3f either. The time goes into the first 10 ns after
each clock edge, where the phase generator, the drivers and the comparators switch, and three quarters of
it into device evaluation. While the logic's code models are present ngspice holds trtol at 1. Every
setting tried that would have halved the time (xtrtol 7 with or without a charge tolerance of 1 fC,
xtrtol 3, longer maximum steps, Gear integration, capacitance on the latches' storage nodes) moved codes
or the supply power, so the deck keeps trtol at 1 (doc/failures.rst).

Time-outs are three times the slowest run measured, which came in the CI run of ff6c134: 140 minutes for
the converter bench (2706 s at ff_cold), 40 minutes for the flow (718 s) and for the sampling bench
(741 s), and signoff's 30 minutes for the rest, whose slowest run took 293 s.

## Documents

- doc/datasheet.rst: the datasheet, with the electrical table over the corners and the main curves
- doc/design_review.rst: the review findings, their fixes and the runs that cover them
- doc/failures.rst: design failures met on the way, with cause and fix
- doc/crossings.rst: each block's shortest bench at the crossings of the corners
- doc/model.rst: the converter model, where its parameters come from, and its results
