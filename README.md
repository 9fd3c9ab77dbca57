# silk-turn

silk-turn is a 10-bit, 200 kS/s cyclic ADC for SKY130 at 1.62 to 1.98 V and -20 to 85 C. It is the shared converter behind the multiplexed ECG and PPG channels of a wearable patch chip. One fully differential 1.5-bit flip-around MDAC is used ten times per conversion, with two capacitor sets that take turns sampling and amplifying. Its residue amplifier uses indirect feedback compensation: the compensation capacitors return the output current into the folding node of the cascoded first stage, so the loop settles to 10 bits on less current than Miller compensation needs.

```
 vinp/vinn --[input tgates]--+                                     +--> comparators at +-Vref/4 --+
                              |                                     |                              |
           set A  Cs, Cf (0.5 pF each side)                         |                              v
                              |  +--[top nfets]--+                  |                   adc_ctrl (SystemVerilog,
                              +--|               |--[chopper]-- residue_amp              d_cosim in the transient)
           set B  Cs, Cf         +--[top nfets]--+   straight or       |                           |
                                                     crossed          cmfb                         v
 refp/refn --[reference tgates]--> Cs bottom plates                               bias_gen     phase_gen and switch drivers
 vcm ------[bootstrapped switches]--> d = 0, clear                   (bias, vcmi, vcm, thresholds)
```

The chopper joins the amplifier's inputs and outputs to the MDAC straight for the first amplification of a conversion and crossed for all later ones, so the amplifier's offset cancels in the code.

## Results

The schematic columns come from `make schematic-rows`, which runs the benches with every block on its hand-written schematic (junction areas, and estimated wire loads except in residue_amp and cap_array, whose estimates the extraction replaced). The extracted columns come from `signoff run signoff/silk_turn.toml` as CI runs it (spec/values.csv of that run), with residue_amp and cap_array simulated from their Magic extraction and every other block on its schematic. The row offset samples mismatch, 20 fixed seeds at each corner, and was run only in the extracted form; the other rows are nominal.

| Row | Limit | Schematic tt | slow_cold | fast_hot | Extracted tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|---|---|---|
| dc_gain (dB) | >= 70 | 88.0 | 89.8 | 81.7 | 88.0 | 89.8 | 81.8 | amp_loop |
| phase_margin (deg) | >= 60 | 83.1 | 82.7 | 82.8 | 83.0 | 82.5 | 82.7 | amp_loop |
| cm_phase_margin (deg) | >= 45 | 60.5 | 64.0 | 65.2 | 58.0 | 60.2 | 63.8 | cm_loop |
| output_cm (mV) | -10 to +10 | 1.9 | -4.0 | 7.1 | 1.9 | -3.4 | 5.8 | amp_loop |
| hold_phase_margin (deg) | >= 45 | | | | 82.5 | 82.2 | 81.8 | hold_loop |
| inner_gain_margin (dB) | >= 10 | | | | 16.9 | 16.8 | 17.2 | inner_loop |
| settling (ns) | <= 150 | 94.0 | 116.6 | 76.0 | 97.1 | 118.1 | 79.2 | mdac_step |
| static_error (mV) | <= 1.25 | 0.59 | 0.44 | 0.88 | 0.55 | 0.28 | 0.82 | mdac_step |
| bias_startup (us) | <= 10 | 1.61 | 2.43 | 1.15 | 1.61 | 2.43 | 1.15 | bias_startup |
| bias_loop (deg) | >= 45 | 70.2 | 68.4 | 72.0 | 70.2 | 68.4 | 72.0 | bias_loop |
| boot_stress (V) | <= 1.98 | 1.832 | 1.940 | **1.989** | 1.832 | 1.940 | **1.989** | boot_stress |
| offset (mV, largest magnitude of 20 samples) | -0.78 to +0.78 | | | | 0.44 | 0.48 | 0.779 | mdac_offset |
| dc_codes_typical (LSB) | <= 2 | | | | 0 | | | adc_dc |
| dc_codes (LSB) | <= 2 | | | | 0 | 1 | 0 | adc_dc |
| power (uW) | <= 800 | | | | 718 | | | adc_dc |

The model and logic rows come from the same run. The model's figures are worst of 20 mismatch samples where the row has samples, and nominal otherwise.

| Row | Limit | tt | slow_cold | fast_hot | Source | Run |
|---|---|---|---|---|---|---|
| noise (uV) | <= 250 | 200 | 180 | 229 | model | model |
| sndr (dB, worst of 20 samples) | >= 55 | 60.48 | 60.69 | 60.26 | model | model |
| sndr_nominal (dB) | >= 55 | 60.72 | 60.81 | 60.49 | model | model |
| sndr_stretch (dB, worst of 20) | >= 58.5, stretch | 60.48 | 60.69 | 60.26 | model | model |
| dnl_stretch (LSB, worst of 20) | <= 0.5, stretch | 0.22 | 0.25 | 0.30 | model | model |
| model_match (LSB) | <= 1 | 0 | 1 | 0 | model and extracted | model_match |
| logic_bench, logic_reset | 0 | 0, 0 | | | RTL and gate netlist | logic_bench |
| logic_setup_slack, logic_hold_slack (ns) | >= 0 | 186.2, 0.148 | | | placed and routed | logic_flow |
| logic_route | 0 | 0 | | | placed and routed | logic_flow |

Every row of the specification is met except boot_stress at the 1.98 V corners, where the bootstrapped switches see 1.989 V against the 1.98 V that the 1.8 V devices allow. The rest is a few mV of edge coupling on nodes that the switch holds at a rail, which ideal enables leave as well. The recorded attempts are in the design notes (bootstrapped switch), and the row stays open in signoff/pending. The datasheet (doc/datasheet.md) gives every figure with its minimum, typical and maximum, the power by block, the area and the error budget against the model's parameters.

CI (`.ci/run` on a clean clone, 8 cores) took 3,197 s of wall time and 348 CPU-minutes (bash's `times`, which .ci/run prints) for the run behind these figures, against the aims of 30 minutes and 180 CPU-minutes. An earlier run of the same circuits gave the same values in 3,114 s and 330 CPU-minutes, and a later one on a clean clone of d34c57e gave them in 5,972 s and 620 CPU-minutes, the same simulations at 1.8 times the CPU time. Both aims are missed and stand in signoff/pending (cpu_time). On a 2-core machine that CPU time alone would exceed CI's 120 minutes. The three configurations run side by side, and silk_turn's model bench (63 runs), mdac_offset (60 runs) and the converter runs of adc_dc and model_match take most of it.

bias_loop and boot_stress hold no drawn block, so both columns are the same circuit. adc_dc was run only with the drawn core extracted.

The drawn core alone, in `signoff run signoff/silk_turn_core.toml` (kind analog, bench core_loop: the extracted amplifier in feedback through the extracted array), passes DRC, LVS and PEX and gives 88.1, 90.1 and 83.9 dB of DC gain at tt, slow_cold and fast_hot, with 86.8, 86.9 and 86.6 degrees at 18.9, 19.2 and 18.1 MHz on that lighter load. The layouts measure 10,656 um2 (residue_amp, 1,115 fF of extracted wiring) and 9,625 um2 (cap_array, 142 fF), from that run's figures.

| residue_amp | cap_array |
|---|---|
| ![residue_amp layout](doc/residue_amp_layout.png) | ![cap_array layout](doc/cap_array_layout.png) |

In the extracted run the loop crosses over at 17.7, 15.7 and 20.1 MHz at tt, slow_cold and fast_hot (amp_loop), the residue slews at 9.8, 7.7 and 12.4 V/us per side (mdac_step), and the bias current is 10.12, 8.80 and 12.04 uA (bias_startup). At the kept strobes of adc_dc the residue's common mode lies within 14.1, 26.7 and 19.0 mV of the thresholds' (strobe_cm_mv), and the comparators' trip points move by twice that.

At the crossings of the specification's ranges (`signoff run signoff/silk_turn_crossings.toml`, extracted core) the amplifier keeps 91.8 dB, 79.8 degrees and 53.6 degrees of common-mode margin at ss with low R and C, the residue settles in 128.2 ns at ff with high R and C, and the bias current stays within 8.84 to 11.97 uA. At ff with low R and C, 1.62 V and -20 C the converter converts all eight inputs exactly, with the output common mode 0.5 mV under vcm and the residue's within 10.1 mV of the thresholds' at the kept strobes. `make dc-crossings` runs adc_dc once at each crossing of 1.62 and 1.98 V with -20 and 85 C at ss, tt and ff, where the worst code error is 1 LSB, and the crossings sweep, the comparator's offset over 20 samples and the mismatch samples of the converter are recorded in the design notes. Every open item is listed in signoff/pending, which CI prints.

## Getting started

Two commands set up and check everything on a machine with the kit under PDK_ROOT:

```
make demo    # converts the eight DC inputs at typical and prints the codes
make test    # runs the pytest suite and `signoff run` on every configuration in signoff/
```

The project needs `signoff`, the sign-off tool installed on this machine. Only SIGNOFF PASS on its last line means signed off. SIGNOFF OPEN means that everything that failed is on the pending list. CI (`.ci/run`) installs what it uses, runs `make test`, prints signoff/pending and its own wall time. The other tools are ngspice with XSPICE d_cosim, Icarus Verilog, Yosys (with read_slang), OpenROAD-flow-scripts under FLOW_HOME with OpenROAD and OpenSTA, Magic, netgen and KLayout with its Python module (for the layout scripts), Python 3 with numpy and pytest (and matplotlib for `make datasheet`), and the sky130A PDK.

## Blocks

| Block | File | Function |
|---|---|---|
| residue_amp | cells/residue_amp.spice, layout/residue_amp_layout.py | PMOS-input folded-cascode first stage with poly-degenerated sinks and loads, class-A second stage, Cc into the folding nodes, common-mode control on the sinks' common gate; drawn |
| cmfb | cells/cmfb.spice | switched-capacitor CMFB with two refresh sets |
| bias_gen | cells/bias_gen.spice | Vgs/R reference with start-up plus a PTAT core seeded from it, 10 uA to the amplifier, ladder taps vcmi 0.6 V, thr_lo 0.8 V, vcm 0.9 V, thr_hi 1.0 V |
| comparator | cells/comparator.spice | StrongARM with two input pairs and an SR latch |
| tgate | cells/tgate.spice | transmission gate, pfet well on vdd |
| boot_switch | cells/boot_switch.spice | bootstrapped nfet switch for nodes near mid-rail |
| cap_array | cells/cap_array.spice, layout/cap_array_layout.py | Cs = Cf = 0.5 pF MIM units, sets A and B, both sides, common-centroid in a ring of dummies; drawn |
| phase_gen | cells/phase_gen.spice | non-overlapping phases, level and decision latches, switch drivers, comparator strobe |
| chopper | cells/chopper.spice | nfets on the summing nodes and bootstrapped switches on the outputs, straight or crossed between amplifier and MDAC |
| mdac_switches | cells/mdac_switches.spice | every MDAC switch and the comparator input mux (a level above tgate and boot_switch) |
| adc_core | cells/adc_core.spice | the analog top, included by the decks |
| adc_ctrl | rtl/adc_ctrl.sv | 24-phase sequencer and redundant-digit correction |

## Ports of adc_core

| Port | Direction | Meaning |
|---|---|---|
| vinp, vinn | in | input, 0.9 V +- 0.4 V per side |
| refp, refn | in | reference, 1.3 V and 0.5 V (0.8 V differential) |
| clk | in | 2.4 MHz, twelve cycles per conversion |
| conv_o, conv_e, clr, mux | in | controller levels, each set on the clock edge opposite the phase it gates |
| cmp_hi, cmp_lo | out | comparator decisions to the controller |
| vdd, vss | supply | 1.62 to 1.98 V |

adc_ctrl outputs code[9:0] with a valid pulse in P23 of each conversion. The code is floor((D + 1024) / 2) with D = sum of d(i) 2^(10-i), so every code is 1 LSB wide with a fixed -1/4 LSB offset.

## Layout of the repository

- cells/: one block a file, hand-written SPICE
- layout/: one klayout.db script per drawn block (GDS into build/layout), and render_png.py, which made the layout pictures in doc/
- signoff/: silk_turn (the whole converter, kind models), silk_turn_core (the drawn core, kind analog) and silk_turn_crossings (the mended crossing cases), with the locked limits and signoff/pending
- sweeps/: the crossings sweep behind `make crossings` and the amplifier's noise record behind `make noise-record`, both outside CI
- benches/: ngspice decks run by signoff, with the amplify connection that amp_loop, cm_loop and the model share in .inc files; benches/model/ holds the model bench's block decks, benches/logic/ the controller's self-checking testbench, and benches/adc_ctrl_cosim.sv wraps adc_ctrl into one input and one output vector for d_cosim
- rtl/: controller; logic/synth.ys synthesizes it for the logic bench, and flow/adc_ctrl/ holds its OpenROAD flow configuration and constraints
- silk_turn/: the error model (model.py) and its block simulations (blocks.py), measurement code (SNDR, DNL, INL, time constant, noise, settling time, code error), the command benches (model, model_match, bias_loop, inner_loop, logic_bench, logic_flow), the noise record, the area estimate and the datasheet's plots
- doc/datasheet.md: the datasheet
- tests/: pytest suite, test inputs in tests/cases/, the planted faults in tests/faults/
- doc/design_review.rst and doc/design_notes.md: review table and design failures
