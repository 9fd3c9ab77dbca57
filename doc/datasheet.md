# silk-turn datasheet

silk-turn is a 10-bit, 200 kS/s cyclic analog-to-digital converter for SKY130, built for the multiplexed ECG and PPG channels of a wearable patch chip. One fully differential 1.5-bit flip-around MDAC is used ten times per conversion. Two capacitor sets take turns, so that one amplifies while the other samples its residue. The residue amplifier is a folded-cascode two-stage amplifier with indirect feedback compensation: its compensation capacitors return the output current into the folding nodes of the first stage, which settles the residue to 10 bits on less current than Miller compensation needs. A chopper turns the amplifier over between the first and the later amplifications of a conversion, so that its offset cancels in the code. The IP has no trim.

The IP is two parts. adc_core is the analog top (hand-written SPICE, with the residue amplifier and the capacitor array drawn). adc_ctrl is the sequencer and redundant-digit correction (SystemVerilog, synthesized into sky130_fd_sc_hd).

```
 vinp/vinn --[input tgates]--+                                     +--> comparators at +-Vref/4 --+
                              |                                     |                              |
           set A  Cs, Cf (0.5 pF each side)                         |                              v
                              |  +--[top nfets]--+                  |                          adc_ctrl
                              +--|               |--[chopper]-- residue_amp                        |
           set B  Cs, Cf         +--[top nfets]--+   straight or       |                  conv_o conv_e clr mux
                                                     crossed          cmfb                         |
 refp/refn --[reference tgates]--> Cs bottom plates                               bias_gen     phase_gen and switch drivers
 vcm ------[bootstrapped switches]--> d = 0, clear                   (bias, vcmi, vcm, thresholds)
```

## Pins

| Pin | Part | Direction | Description |
|---|---|---|---|
| vinp, vinn | adc_core | in | differential input, 0.9 V common mode, +-0.4 V per side |
| refp, refn | adc_core | in | reference, 1.3 V and 0.5 V (0.8 V differential) |
| clk | adc_core, adc_ctrl | in | 2.4 MHz clock, twelve cycles per conversion |
| vdd, vss | adc_core | supply | 1.62 to 1.98 V |
| conv_o, conv_e, clr, mux | adc_ctrl to adc_core | levels | which set amplifies, set B's clear, comparator input mux |
| cmp_hi, cmp_lo | adc_core to adc_ctrl | decisions | comparators at +Vref/4 and -Vref/4 |
| rst_n | adc_ctrl | in | asynchronous reset, low active, to be released by a register on the rising edge of clk |
| code[9:0] | adc_ctrl | out | conversion result, offset binary |
| valid | adc_ctrl | out | one clock period high when a new code is loaded |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V |
| Temperature | -20 | 27 | 85 | C |
| Process corners | ss, high R and C | tt | ff, low R and C | |
| Clock | | 2.4 | | MHz |
| Sample rate | | 200 | | kS/s |
| Input, differential | -0.8 | | 0.8 | V |
| Input source resistance, each side | | 1 | | kohm |
| Reference source | | 50 ohm with 100 pF | | |

The figures below hold at the three corners of the table: tt (1.8 V, 27 C), slow_cold (ss, high R and C, 1.62 V, -20 C) and fast_hot (ff, low R and C, 1.98 V, 85 C). The crossings of the ranges are recorded in the design notes.

## Conversion timing

A conversion takes twelve clock cycles, 24 phases of 208 ns (P1 to P24). Set A tracks the input from P22 to P12, 3.1 us, and samples it on the falling clock edge that ends P12. The residues are made in P13 to P21, and the code and its valid pulse are loaded on the rising edge that starts P23, 2.08 us after the sampling instant.

| Phases | Set A | Set B |
|---|---|---|
| P22 to P12 | tracks vin | cleared in P22, then holds zero in the amplify connection |
| P13, P15 .. P21 | amplifies with d1, d3 .. d9 | samples the residue |
| P14, P16 .. P20 | samples the residue | amplifies with d2, d4 .. d8 |

The code is floor((D + 1024) / 2), with D = sum of d(i) 2^(10-i), so every code is one LSB (1.5625 mV) wide with a fixed -1/4 LSB offset. The comparators' offset and threshold error, up to 200 mV in all, is absorbed by the redundancy. Each comparator's trip point moves by twice the distance between the residue's common mode and that of its thresholds, which sit at vcm, so the amplifier holds its output common mode within 10 mV of vcm.

## Performance

Each figure gives its minimum, typical (tt) and maximum over the three corners, the run that made it and whether it comes from the schematic, the extracted layout or the model. "Extracted" means that the residue amplifier and the capacitor array were simulated from their Magic extraction and every other block from its schematic, as `signoff run signoff/silk_turn.toml` runs them. Model figures come from the model bench, whose parameters are block simulations at the same corner and mismatch sample (see "How the model's parameters are found").

| Figure | Limit | Min | Typ | Max | Unit | Source | Run |
|---|---|---|---|---|---|---|---|
| Open-loop DC gain in the amplify connection | >= 70 | 81.8 | 88.0 | 89.8 | dB | extracted | amp_loop |
| Loop phase margin at the MDAC feedback factor | >= 60 | 82.5 | 83.0 | 83.0 | deg | extracted | amp_loop |
| Loop crossover frequency | | 15.7 | 17.7 | 20.1 | MHz | extracted | amp_loop |
| Loop phase margin while set B is held cleared (P23 to P12) | >= 45 | 81.8 | 82.5 | 82.5 | deg | extracted | hold_loop |
| Gain margin of the inner loop through Cc and the cascode | >= 10 | 16.8 | 16.9 | 17.2 | dB | extracted | inner_loop |
| Common-mode loop phase margin | >= 45 | 58.0 | 58.0 | 63.8 | deg | extracted | cm_loop |
| Output common mode against vcm, amplify connection | -10 to +10 | -3.4 | 1.9 | 5.8 | mV | extracted | amp_loop |
| Residue settling to 0.5 mV, worst of nine amplifications | <= 150 | 79.2 | 97.1 | 118.1 | ns | extracted | mdac_step |
| Static residue error, worst of nine amplifications | <= 1.25 | 0.28 | 0.55 | 0.82 | mV | extracted | mdac_step |
| Residue slew, each side | | 7.7 | 9.8 | 12.4 | V/us | extracted | mdac_step |
| Input offset of a zero input, largest magnitude of 20 mismatch samples | -0.78 to +0.78 | 0.44 | 0.44 | 0.779 | mV | extracted | mdac_offset |
| Residue common mode against the thresholds' at the kept strobes | | 14.1 | 14.1 | 26.7 | mV | extracted | adc_dc |
| Code error of eight DC inputs | <= 2 | 0 | 0 | 1 | LSB | extracted | adc_dc |
| Power, every supply and reference pin | <= 800 at tt | 534 | 718 | 985 | uW | extracted | adc_dc |
| Bias start-up after a 1 us supply ramp | <= 10 | 1.15 | 1.61 | 2.43 | us | schematic | bias_startup |
| Bias current into the amplifier | | 8.80 | 10.12 | 12.04 | uA | schematic | bias_startup |
| Bias loop phase margin | >= 45 | 68.4 | 70.2 | 72.0 | deg | schematic | bias_loop |
| Largest voltage on a bootstrapped switch's devices | <= 1.98 | 1.832 | 1.832 | **1.989** | V | schematic | boot_stress |
| Input-referred noise, .noise plus kT/C | <= 250 | 180 | 200 | 229 | uV | model | model |
| SNDR, -0.5 dBFS, worst of 20 mismatch samples | >= 55 | 60.26 | 60.48 | 60.69 | dB | model | model |
| SNDR without mismatch | >= 55 | 60.5 | 60.7 | 60.8 | dB | model | model |
| SFDR, worst of 20 samples | | 77.5 | 79.6 | 79.6 | dB | model | model |
| ENOB, worst of 20 samples | | 9.72 | 9.75 | 9.79 | bit | model | model |
| DNL, worst of 20 samples | <= 0.5 (stretch) | 0.22 | 0.22 | 0.30 | LSB | model | model |
| INL, worst of 20 samples | | 0.28 | 0.28 | 0.30 | LSB | model | model |
| Model against transistors, eight DC inputs | <= 1 | 0 | 0 | 1 | LSB | model and extracted | model_match |
| Self-checking bench failures, RTL and gate netlist | 0 | | 0 | | | logic simulation | logic_bench |
| Outputs unknown after reset, RTL and gate netlist | 0 | | 0 | | | logic simulation | logic_bench |
| Setup slack, slow and fast Liberty with 5% derate | >= 0 | | 186.2 | | ns | placed and routed | logic_flow |
| Hold slack, slow and fast Liberty with 5% derate | >= 0 | | 0.148 | | ns | placed and routed | logic_flow |
| Violations after detailed routing | 0 | | 0 | | | placed and routed | logic_flow |

The stretch rows print 60.26 dB against 58.5 dB for SNDR and 0.30 LSB against 0.5 LSB for DNL, both met. The bootstrapped switches see up to 1.989 V at fast_hot against the 1.98 V that the 1.8 V devices allow, a few mV of edge coupling on nodes that the switch holds at a rail (design notes, bootstrapped switch), and the row is open in signoff/pending. The power row holds at tt only, as the specification states it. At fast_hot the converter draws 985 uW, most of it the amplifier's bias currents, which rise with the bias generator's 12.0 uA there.

## Power by block

Power at tt, 1.8 V and 27 C, averaged over cycles 1 to 9 of mdac_step's sequence with each block on its own supply branch (`make power-split`, bench power_split, extracted core). The reference pins carry the DAC's charge. The controller's figure is OpenSTA's at the typical Liberty and 2.4 MHz, with cmp_hi and cmp_lo at 0.5 transitions a clock period (`make logic-flow`, bench logic_flow).

| Block | Power (uW) |
|---|---|
| residue_amp | 655.2 |
| bias_gen, with the reference ladder's share of the supply | 28.9 |
| phase_gen and switch drivers | 23.4 |
| mdac_switches (bootstrap charge) | 3.7 |
| reference pins refp and refn | 3.0 |
| chopper | 1.5 |
| comparators, both | 1.3 |
| cmfb | 0.0 |
| analog total | 717.0 |
| adc_ctrl (typical Liberty) | 11.9 |

adc_dc's own measure over seven whole conversions at tt is 718.4 uW (every supply and reference pin, CI run). The switch drivers' share rose from 9.6 to 23.4 uW with the MIM loads on the bootstrapped switches' lines.

## Area

| Block | Area (um2) | Source |
|---|---|---|
| residue_amp, with its Cc | 10,656 | drawn, layout/residue_amp_layout.py (silk_turn_core) |
| cap_array, sets A and B with dummies | 9,625 | drawn, layout/cap_array_layout.py (silk_turn_core) |
| bias_gen | 13,025 | estimate |
| mdac_switches | 3,953 | estimate |
| phase_gen | 3,833 | estimate |
| chopper | 876 | estimate |
| cmfb | 511 | estimate |
| comparators, both | 300 | estimate |
| adc_ctrl | 6,602 (die), 2,081 of cells | placed and routed, logic_flow |
| total | 49,381 | |

The estimates come from `make area` (silk_turn/area.py). It sums each block's device area from its schematic: gate plus source and drain for every transistor, plate area for MIM capacitors and strip area for poly resistors. Transistor area is then scaled by the drawn residue amplifier's ratio of layout to transistor area (5.95, its Cc plates taken out), and passive area by 1.5 for spacing. bias_gen is dominated by its 4 pF loop capacitor and its poly resistors. Routing between the blocks is not counted.

| residue_amp | cap_array |
|---|---|
| ![residue_amp layout](residue_amp_layout.png) | ![cap_array layout](cap_array_layout.png) |

## Error budget against the measured parameters

The plan split the error budget into the terms below. The measured column is the model bench's parameter at tt unless it says otherwise (nominal run of `signoff run signoff/silk_turn.toml`, bench model, extracted core; mismatch ranges over its 20 samples at each corner).

| Term | Design target | Measured | Basis |
|---|---|---|---|
| Input sampling kT/C | 103 uV rms at fast_hot | 88.5 uV at tt, 103 uV at fast_hot | 2kT/(Cs + Cf) with set A's measured Cs + Cf, 1.058 pF per side at tt and 0.932 pF at fast_hot |
| Next set's kT/C in the residues | 59 uV rms | 51 uV at tt, 59 uV at fast_hot | ktc_noise_uv with the input's kT/C taken out |
| Amplifier noise, thermal, switches and flicker | 204 uV rms in four lines (130, 100, 90 and 80 uV) | 171 uV at tt, 195 uV at fast_hot | amplifier_input_noise_uv, the .noise spectrum weighted by the residues' instants, chopper signs and gains; the amplify connection puts out 299 uV rms at tt and 340 uV at fast_hot |
| Noise total | <= 237 uV rms at fast_hot (specification 250) | 200 uV at tt, 229 uV at fast_hot | input_noise_uv |
| Finite gain | <= 0.4 LSB peak | 0.09 LSB at tt, 0.23 LSB worst (fast_hot, 20 samples) | 1024/T, with T the loop gain at 1 kHz: 81.3 dB at tt, 73.1 dB worst |
| Settling | 0.5 mV in 150 ns at slow_cold | time constants 6.1 to 10.6 ns over all samples, and no step left at the sampling instant that the model can resolve | tau_first_ns, tau_swap_ns, tau_later_ns; mdac_step gives 118.1 ns to 0.5 mV at slow_cold |
| Capacitor ratio | <= 0.4 LSB peak at 2 sigma | 0.28 LSB at 2 sigma | 512 times twice the sigma of (Cs + Cf)/Cf over 20 samples, 0.027% for the mean of both sides |
| Sub-ADC decision error | <= 100 mV of the 200 mV redundancy | trip points 184 to 228 mV from zero with the input at vcm, at most 28 mV from +-200 mV, and up to 53 mV more from the residue's common mode, which lies within 26.7 mV of the thresholds' at the kept strobes (slow_cold): at most 81 mV without mismatch. Four mismatch samples take the distance to 54.9 mV at slow_cold (make dc-mismatch), a shift of up to 110 mV, past this line but inside the redundancy | trip_hi_mv and trip_lo_mv, ladder included; strobe_cm_mv of adc_dc, whose shift is twice its size (comparator bench) |
| Amplifier offset | <= 0.78 mV at the input, 20 samples | 0.44 to 0.779 mV worst at each corner | mdac_offset, extracted (row offset) |
| Static residue error | <= 1.25 mV | -0.11, -0.04 and 0.67 mV at tt, up to 1.03 mV at fast_hot, without mismatch | static_first_mv, static_swap_mv, static_a_crossed_mv; with mismatch these carry the amplifier's offset (up to 29 mV), which the chopper turns against itself in the code |

## How the model's parameters are found

The model bench (`python3 -m silk_turn.model_bench`, bench model) runs four decks from benches/model/ through the corner's models and netlists, then converts with silk_turn/model.py. Every random draw of the model is seeded from the mismatch sample's seed.

- Capacitor ratios. One AC point at 1 MHz on cap_array alone, with each Cs bottom plate driven in phase and each Cf in quadrature while the top plates sit at 0.6 V through zero-volt sources. Each set's (Cs + Cf)/Cf and Cs/Cf are the means of both sides, and its Cs + Cf sets its kT/C.
- Finite gain. The amplify connection of amp_loop (set A amplifying with d = 0, set B on the output, the chopper and both comparators), settled with the clock running and held by the operating-point fixture. The loop gain at 1 kHz from the series voltage injection gives the closed-loop factor T/(1 + T).
- Amplifier noise. .noise of v(outp, outn) in the same deck, with the sparse solver, from 1 kHz to 10 GHz. The spectrum S(f) gives the covariance of the amplifier's noise between residues sampled k phases apart, R(k), the integral of S(f) cos(2 pi f k T) with T = 208.333 ns, so the low-frequency part is correlated over a conversion. Each residue takes its chopper sign (+1 for the first, -1 for the later ones) and is divided by the gain in front of it, which turns a white spectrum into a third of the power per residue and a constant into 1/512 of itself. ngspice has no periodic noise analysis, so this is an estimate from one static amplify connection. The kT/C of every sampling set is added once on top, from its measured capacitance and the corner's temperature.
- Static error and settling. adc_core itself runs one conversion of +0.7 V with typed controller levels, so phase_gen makes every switch edge. A fit of v_final + a exp(-t/tau), from where each residue last enters a band of a tenth of its step to the sampling instant, gives the time constant, the settled value and the fraction of the step left when the next set samples. The settled value is compared with (2 r - d Vref) times the closed-loop factor, with d read from the DAC lines. The first amplification, the chopper's swap and set A's later ones each get their own static error, and set B's later ones take the swap's. At the swap the model starts the residue from the previous one turned over, because the chopper turns the amplifier's output.
- Comparator offsets. Both comparators see one input ramped 96 mV around each threshold, 1 mV a strobe, through the 1 kohm of the input mux, with the thresholds from bias_gen's ladder. The trip point is the middle of the band in which kickback lets decisions go either way.

SNDR, SFDR and ENOB come from 4096 codes of a -0.5 dBFS coherent sine (409 cycles), with no window. DNL and INL come from the histogram of a ramp from -0.825 to +0.825 V with 64 hits per code on average, the two end codes left out, INL with its end-point line removed.

model_match runs adc_dc's deck on transistors and the model at the same corner on the same eight inputs, with the model's noise left out, and prints the largest code difference.

## Plots

Each plot is drawn by `make datasheet` (silk_turn/datasheet_plots.py for the four below, layout/render_png.py for the layouts) from the tables of the last `signoff run signoff/silk_turn.toml`, and each says so in its corner. Those here come from CI's run of this configuration, as do the model and transistor figures above.

![Residue settling](settling.png)

![Loop gain](loop_gain.png)

![Model spectrum](model_spectrum.png)

![Model DNL and INL](model_linearity.png)
