# Design notes

Each entry is a design failure met while building the converter, with what caused it and what was changed. Figures are from schematic runs through `signoff sim` unless an entry says otherwise.

## Transmission gates at slow_cold

The R_on sweep (`make tgate-sweep`, bench tgate_ron) shows a dead zone at slow_cold (ss, 1.62 V, -20 C). The nfet's threshold with body effect and the pfet's threshold add up to about the supply, so near 0.85 V neither device conducts. A balanced gate of wn = 8 um and wp = 16 um gives 752 ohm worst case over 0.5 to 1.3 V at tt and 307 ohm at fast_hot, but 10.8 kohm at slow_cold, against the plan's 800 ohm budget for bottom plates.

- The top-plate switches only pass vcmi. We moved vcmi from 0.7 V to 0.6 V (one ladder segment lower) and made them single nfets, which give 319 ohm at slow_cold, inside the 400 ohm budget.
- The bottom-plate budget cannot be met by sizing. Switches on the amplifier outputs and to vcm are now bootstrapped (boot_switch, 414 ohm worst case at slow_cold in boot_ron). Tgates stay on the references, where they see only 0.5 or 1.3 V (534 ohm at slow_cold), and on the input, which has the 3.1 us track to settle through (up to 102 kohm at slow_cold, a time constant of about 51 ns).
- The first tgate switched its pfet's well to the signal while on and to vdd while off. The pfet that pulls the well to vdd sits in that same well, so its p+ at vdd forward-biased whenever the well followed a low signal. It pushed about 17 uA into vinp (a 2% gain error on the sampled input) and microamps into vcmi and the summing nodes. The wells are now tied to vdd.

## Bias generator

- The classic Vgs/R stack with a follower in the loop had no headroom at 1.62 V: the pfet needs 1.13 V at 2.5 uA at slow_cold, which puts the mirror gate below the resistor node. A common-source gain device now drives the pfet mirror diode, and the mirror feeds the resistor.
- The first loop crossed over near 300 MHz against poles of a few MHz, and the start-up kick re-fired, so the current relaxed between 3 and 30 uA. The reference and gain devices were moved into strong inversion (lower gm), the control node got 4 pF of MIM, and the start-up now lifts the control node instead of pulling the mirror gate. Without the 4 pF the loop still oscillates (2.6 to 94 uA).
- Pairing transistors and resistors from opposite corners moved the current beyond +-25% (+36% at ss, -20 C with low resistance, -26% at ff, 85 C with high resistance). The reference core's Vgs/R rises at ss and cold, and the high_po sheet corner (-14.8% and +13.8%) with its width corner moves R by about 17% more. Deeper strong inversion makes it worse, because Vgs then tracks the current. A PTAT core, a weak-inversion 1:8 delta-Vgs pair over the same poly, now supplies 63% of the output, and every corner and crossing stays within +-25% (the crossings table below).
- The PTAT core has no kick of its own. Taken from the shared kick node, it would have held the output near 6 uA with a dead reference core, and the planted start-up fault would no longer fail. It is seeded only by a 90 nA trickle from the reference mirror, so a reference core that never starts still leaves the output near zero.
- In these models high_po resistance rises by about 5.5% from -20 C to 85 C. The reference core's comment had it falling and was corrected.
- The loop's phase margin is printed by the command bench bias_loop, which cuts the control wire in a copy of the netlist and injects voltage and current as amp_loop does. The project row bias_loop holds it to 45 degrees.

## Comparator

- A NAND SR latch loaded the two StrongARM latch nodes unequally depending on the stored state, which gave a memory effect of about 15 mV. An inverter buffer on each latch node and a NOR SR latch now give both nodes the same load in either state.
- With a separate tail for each input pair, each tail node floated during precharge to a level set by earlier inputs and unbalanced the pairs. One shared tail removed the history dependence.
- A fast tail (w = 1.5 um, l = 0.15 um) let the common-mode kickback through 1 kohm lower the signal pair's gm against the decoupled threshold pair, an offset of 9 to 19 mV with errors at fast_hot. A weaker tail (w = 0.42 um, l = 0.6 um) brought the systematic offset under 2 mV at every corner, for about 1 ns more decision time.
- With 2/0.4 um input devices the offset sigma over 20 samples was 14.1 mV, at the plan's 15 mV limit. 2.8/0.5 um devices give 10.2 mV.
- The weak tail leaves the four input devices in weak inversion while the comparator decides, where their currents add as exponentials. The trip point then moves by twice the distance between the input's common mode and the thresholds' (the residue's common mode, below). With the thresholds at 1.0 and 0.8 V, a scratch sweep of the input common mode gave +-560, +-439, +-318, +-199 and +-98 mV at 0.72, 0.78, 0.84, 0.90 and 0.96 V, within 15 mV of each other at tt, ss with 1.62 V and -20 C, ff with 1.62 V and -20 C and ff with 1.98 V and 85 C. The bench comparator searches the trip points again with the input at 0.805 V: +-388 mV at tt and +-393 mV at ff, low R and C, 1.62 V, -20 C.

## Common mode of the summing nodes

The first whole-converter runs railed the output common mode during track, with the summing nodes drifting from 0.2 V to below ground in hold. Two causes were found in `scratch`-level converter transients at tt.

- The amplifier's common-mode control steered tail current between the input pair and a device on cmc. The input common mode therefore had the same weight as cmc, and through Cf it follows the output common mode (by about 0.45 in amplify and 0.83 in hold, where the shorted Cs plates float). That loop is positive and latched the common mode to a rail. The amplifier now compares cmc with vbcm in a pair of its own, whose vbcm side feeds both folding nodes, so the input common mode no longer reaches the output common mode.
- For d = 0 and for the clear, the plan shorted the two Cs bottom plates together. The pair then floats in common mode, and each bootstrapped switch draws 12 to 30 fC from its driven terminal at every edge, which pumped the summing nodes down by about 25 mV a phase in hold. The plates now go to vcm instead, which gives the same zero differential charge and a defined common mode.

## Comparator kickback in the input sample

With the strobe on the raw NOR of the early phases, the comparators fired within about 0.3 ns of the sampling top plate's opening. Their kickback through the 1 kohm input source moved vinn by 10 mV while the top-plate switch was still turning off, so set A sampled an input about 2% short (a 33 mV error in r1 on both signs). The residues, sampled from the amplifier's low-impedance output, were not affected. The strobe then passed two slow stages, about 1 ns at tt, so that it followed the sampling edge and still preceded the late phase that opened the comparator input mux. It now follows the late phases (see the hand-over below), and the mux opens five slow stages after them. The bench phase_order checks these margins at every corner.

## Bootstrapped switch

- A plain cascode in the gate discharge, gated at vdd, saw 2.05 V at slow_cold because its source only reached vdd minus a body-effected threshold. A pfet on enb now holds that node at vdd while the switch is on.
- At turn-off the discharge node fell faster than the gate and peaked at 2.07 V. The cascode was widened to 2.5 um and the pull-down narrowed to 0.42 um.
- At turn-off the bottom plate was pulled to vss while the follower was still on, drawing 52 fC from terminal a. Narrower precharge and release devices bring it to 12 to 30 fC.
- Edge overshoots reached 2.004 V at fast_hot and 2.17 V at ss, 1.98 V, -20 C for about 0.1 ns at turn-on, while the bottom plate dipped to about -0.25 V. Three sizing changes moved the peak without removing it.
- The bench boot_stress now prints the worst gate-source, gate-drain and drain-source voltage over every device of the switch, with terminal a at both ends of the range and the plate driven to the other end between closures. When the plate sat at the other end of the range, the gate was boosted in 0.1 ns, before the 0.5 pF plate could follow, which gave 2.13 V from gate to b at tt and 2.32 V at ss, 1.98 V. A weaker xconnect (w = 1, l = 0.5 um, about 0.5 ns of rise) removes it. A 2 ns gate also worked but cost mdac_step 2 mV of static error in the chopper's swap.
- The rising enable couples control about 70 mV above vdd before xkick conducts. 8 fF from control to the bottom plate lowers control-to-bottom from 2.04 to 2.004 V at ss, 1.98 V.
- A low-threshold cascode in the gate discharge removed its turn-off stress, but the specification allows nfet_01v8 and pfet_01v8 only, and it went back. At 2.5 um, xdischarge pulled middle to 0.64 V while the gate was still at 2.69 V, which put 2.02 V across the cascode at slow_cold, because the cascode must discharge the gate together with the boot capacitor while xconnect is still on. A 5 um cascode fixes it. A weaker xdischarge (l = 0.5 um) made the 1.98 V corners worse.
- The rising en, coupled through xrelease's channel, lifted control above vdd while the gate was still at 0 (2.02 V at ss, 1.98 V). xrelease is now 0.42 um wide.
- The rising enb, coupled through xbias, lifted middle to 2.02 to 2.03 V at 1.98 V. 8 fF of MIM from middle to vss holds it, and a 1 um xbias recharges middle in time for the next boost. Without the wider xbias the cascode conducted during the boost and pulled the bottom plate 0.1 V below vss.
- boot_stress now drives its enables through phase_gen_driver with two switches on each line, as the converter does. The final cell gives 1.864, 1.956 and 2.002 V at tt, slow_cold and fast_hot and 2.011 V at ss, 1.98 V, -20 C, from 1.944, 2.023, 2.014 and 2.050 V with the cell as found. Nine variants were run; the table below keeps the ones that moved the figure. The rest at fast_hot and at 1.98 V is set by the enable lines, not by the switch. phase_gen_driver overshoots its own rails through the feedthrough of each inverter, so enb reaches 1.999 V at fast_hot and 2.010 V at ss, 1.98 V, and en dips to -12 and -30 mV, and every switch needs a pull-down on enb with its source at vss and a pull-up on en at vdd. The only peak left inside the switch (middle to vss on xdischarge at turn-off) is 0.2 to 3 mV above that floor. The row boot_stress stays open at fast_hot and at that crossing, with these figures, until the driver is changed.

| Change against the cell as found | tt | slow_cold | fast_hot | ss, 1.98 V, -20 C |
|---|---|---|---|---|
| none, enables from the converter's driver | 1.944 | 2.023 | 2.014 | 2.050 |
| xdischarge l = 0.5 um | 1.953 | 2.016 | 2.055 | 2.085 |
| xcascode w = 5 um | 1.853 | 1.967 | 2.007 | 2.023 |
| and xrelease w = 0.42 um | 1.864 | 1.966 | 2.007 | 2.019 |
| and 8 fF from middle to vss | 1.858 | 1.927 | 1.999 | 2.081 |
| and xbias w = 1 um | 1.864 | 1.956 | 2.002 | 2.011 |
| and MIM loads on the enable lines, plate through the tgate driver (the cell and driver now) | 1.832 | 1.940 | 1.989 | 1.989 |

phase_gen now drives the bootstrapped switches' lines through phase_gen_driver with 150 fF of MIM on enb and 100 fF on en, which slows their edges to 0.3 to 1.1 ns at 1.98 V. The top-plate, reference, input and mux lines keep the undamped phase_gen_tgate_driver, because the sampling instants and the strobe's order hang on them, and boot_stress now drives its plate that way too. boot_stress gives 1.989 V at fast_hot and at ss, 1.98 V, -20 C, and 1.987 V at ff with high R and C, 1.98 V, 85 C. What remains above 1.98 V is no longer the lines. In copies of the bench driven by ideal enables that stay exactly on the rails, at fast_hot, the rising enb still lifts middle above vdd through xbias by 16, 9, 2.3 and 1.1 mV for edges of 0.3, 0.6, 2.4 and 4.8 ns, and each reference tgate edge pulls the open switch's gate 4 to 6 mV below vss through the pass device. At a 1.98 V supply every device across the rails then sees a few mV more than 1.98 V. A weaker first inverter in the driver reached 1.986, 1.984 and 1.985 V at the three 1.98 V corners, but a_cf then no longer fell after P13 in phase_order at tt and slow_cold, so it was dropped. Feeding a small capacitor from an earlier stage cancelled enb's feedthrough (5.5 mV to under 1 mV) without moving the floor. The row stays open at the three 1.98 V corners after these recorded attempts. Meeting it needs a switch whose devices across the rails never carry the full supply, such as stacked devices. phase_order (0.586, 0.830 and 0.478 ns of margin at tt, slow_cold and fast_hot), boot_ron and tgate_ron at slow_cold and mdac_step at slow_cold (119.1 ns, 0.354 mV, extracted core) pass with the damped lines (`signoff sim`, run one bench at a time).

## Residue amplifier

This section and the one on the common-mode pair's authority record the first drawn stage. The low-noise first stage that replaced it is described further down.

- A pfet at 0.5 um or longer needs 1.0 to 1.1 V of Vsg at slow_cold, which leaves no room for a tail at 1.62 V. The input pair is 0.15 um long in weak inversion (Vsg about 0.69 V).
- Mirrors between devices of 5 and 10 um width differed by about 12%, most likely from different model bins. Current-setting devices are 7 um or wider, and the common-mode pair uses one 5 um device for each of its halves.
- With a common-mode pair of 7 uA the loop could not pull the outputs down once a high summing-node common mode had cut the input pair off, and amp_loop's settling transient latched at the rail at slow_cold. The pair now carries 20 uA, more than the input pair gives each folding node, and vbcm comes from a wide diode near 0.6 V so that the pair keeps its headroom at 1.62 V.
- Ten mismatch samples of the amplify connection at tt gave an input-referred converter offset of -48.8 to +31.8 mV (sigma 28.5 mV), far above the plan's 2.2 Vos estimate. The bench mdac_offset, which runs the MDAC on a zero input and weighs each amplification's error by its place in the conversion, gives -23.6 to +36.5 mV at tt with the amplifier always straight (20 samples, sigma 15.2 mV). An estimate from gm and device area puts the largest part in the common-mode pair: each half of its vbcm side is a 5 by 0.15 um device carrying about 5 uA at balance straight into a folding node, so its threshold mismatch appears as a differential current. A chopper now joins the amplifier to the MDAC. It is straight for the first amplification and crosses inputs and outputs for all later ones, so that the later residues take the first one's offset back: 1/2 - 1/4 - 1/8 ... - 1/512 of it reaches the code. The same bench gives a sigma of 0.25 mV at tt, 0.29 mV at slow_cold and 0.28 mV at fast_hot (20 samples each), held by the project row offset. Four mismatch samples of the whole converter at tt (`make dc-mismatch`, 3,290 s of CPU time) give a worst code error of 1 LSB in each. Crossing in set B's phases only would leave a third of the offset, about 5 mV sigma here by the same weights.
- The chopper costs 3 degrees of phase margin at tt and 6 at slow_cold (83.0 to 79.8 and 82.1 to 76.2 degrees in amp_loop), from its output switches in series with the load.
- The output common mode lands 10 to 40 mV above vcm over the corners (0.896 to 0.938 V in amp_loop), against the plan's 10 mV. It is the balance of the folding currents that the common-mode pair must absorb, and vbcm does not replicate it.

## Drawn core

residue_amp and cap_array are drawn by layout/residue_amp_layout.py and layout/cap_array_layout.py, extracted by Magic and matched by netgen through signoff. The schematics lost their estimated wire loads.

- A full metal4 sheet over each capm made Magic extract 22.6 fF from top to bottom plate per unit (270.8 fF of wiring in the array), because it counts metal4 over metal3 where the capm screens it. The sheet also coupled neighbouring top plates of sets A and B by 1.2 fF. The top plate is now reached through a cross of 1.2 um metal4 arms with two rows of via3, which gives 7.4 fF per unit, equal for Cs and Cf, 0.09 fF between top plates and 141.8 fF in all.
- The same extraction adds 14.7 fF between the plates of each 13 by 13 um Cc, on top of the model's own edge term. With the rest of the coupling from folding node to output, Cc grows by about 5% and the extracted crossover falls from 17.3 to 16.3 MHz at tt (settling from 94 to 101 ns in mdac_step). The margin to 150 ns was kept rather than trimming Cc to the extraction.
- Splitting the 10 um nfet cascodes into 5 um fingers, so that they could be interdigitated, lowered the extracted DC gain from 83.96 to 83.4 dB, from the narrow-width behaviour of the kit's models. The interdigitation was kept.
- Via2 landing pads of 0.32 um square under the tap-strip stacks gave 0.06 um of metal2 past the via, and both KLayout (via2.5) and Magic (via2.4a) want 0.085 um in one direction. The pads are 0.37 by 0.32 um.
- Each fold of a poly resistor adds about 0.6 kohm of contact resistance, under 2% of either cascode-bias resistor, which puts vbpc about 11 mV lower than in the schematic.

## Charge handed over at the summing nodes

mdac_step now runs adc_core itself, driven by the controller's levels, through three short conversions (+0.79 V, -0.79 V and +0.19 V in), so that every amplification of both sets, the chopper's swap in P14 and d = -1, 0 and +1 are measured with the sampling set on the output as phase_gen connects it. It prints the static error of each amplification against 2 r - d Vref, r being the input or the previous final residue.

- The first run of this bench at tt gave 0.1 to 0.2 mV in P13 and up to 3.3 mV in P15, in proportion to the decision of the set that amplified in P14 (-3.1, +3.3 and -3.3 mV for d2 = +1, -1 and +1). The amplifying set's top plates, its DAC and Cf switches, the sampling set's bottom-plate switches and the chopper all opened on the same late-phase edge, and the comparators fired about 2 ns before it. The kicks reached the summing nodes and the amplifier's inputs while they were being isolated, and up to 19 mV of differential voltage stayed trapped there. The next set inherited that charge when it connected.
- Delaying only the amplifying set's DAC and Cf release cured P15 but moved the error to P14 (1.7 to 1.9 mV, in proportion to r1), because the comparators' kickback and the sampling set's bottom-plate release still hit the closed loop at the instant it opened.
- phase_gen now releases in three steps. The sampling set's top plate opens on the early phase, the amplifying set's top plates and the chopper on the late phase, and the amplifying set's DAC and Cf, the sampling set's bottom plates and the comparator input mux five slow stages later (phNx). The strobe moved from the early phases to the late ones, so the comparators fire after both top plates have opened and before the mux moves. The worst static error is 0.52 mV at tt, 0.35 mV at slow_cold and 1.03 mV at fast_hot (schematic, mdac_step), and the project row static_error holds it to 1.25 mV at every corner. phase_order checks the new order at every corner.
- The old mdac_step strobed its comparators 6 ns before each phase ended and left set A's residue sampling off, which is where the earlier d = +1 and -1 errors of 1.4 to 3.9 mV and the light load in the swap came from.

## Residue common mode at the comparators

adc_dc at ff with low R and C, 1.62 V and -20 C, a crossing that no bench ran before, converted +0.1289 V to 591 against 594 and five more inputs 1 LSB off, 3 LSB in all (extracted core, `signoff sim signoff/silk_turn_crossings.toml adc_dc`). The amplifier's output common mode sat 62 mV under vcm there, and the residue up to 92 mV under the thresholds' common mode at the kept strobes (0.805 V at the lowest, read 1 ns before the strobe in a scratch copy of adc_dc that saved the comparators' inputs and thresholds). The comparators' trip points follow that distance at twice its size (comparator, above), so a residue near +-0.4 V got d = 0 and the next one left the range.

- The common-mode pair drained its vbcm unit to ground and its three cmc units into the sinks' replica, about 0.9 V apart in drain voltage. DIBL of the 0.15 um devices set their split at cmc = vbcm (19.3 uA in the vbcm unit against 5.1 uA in each cmc unit at tt, schematic), and the split moved with process and temperature. The settled output common mode in amp_loop (extracted core, amp_loop of a scratch configuration at the twelve crossings) ran from -63 mV at ff, -20 C to +49 mV at ss, 85 C, where the CMFB's budget is 10 mV. The split that balances the folding nodes moves by only about 1% between ff at -20 C, tt and ss at 85 C.
- The pair now has four 5 um units a side, and its vbcm half drains into a copy of the sinks' replica (8 by 0.5 um on 11.25 um of poly), so both halves see the same drain voltage and split the tail evenly at cmc = vbcm at every corner. The tail is 64 um, 31 uA at tt, twice the replica current that balances the folding nodes. vbcm comes from three diode fingers instead of one (0.49 to 0.59 V), which gives the tail 140 mV at ss, 1.62 V, -20 C, where it had 85 mV. A first try with the one-finger diode left -11 mV there (schematic).
- The output common mode is now -3.4 to +5.8 mV over the twelve crossings (extracted core, `make dc-crossings`), and the common-mode loop's margin rose to 58.0, 60.2 and 63.8 degrees at tt, slow_cold and fast_hot. amp_loop prints output_cm_mv, which the project row output_cm holds to +-10 mV at every corner and at two crossings. adc_dc prints strobe_cm_mv, the largest distance between the comparators' input and threshold common modes at the kept strobes. At the failing crossing it is 10.1 mV (silk_turn_crossings in CI), against 92.4 mV before, read the same way from the scratch copy's saved waveforms, and adc_dc converts all eight inputs exactly, a row of silk_turn_crossings from now on.
- What is left is the common mode's drift within a conversion. At slow_cold adc_dc finds the residue up to 26.7 mV under the thresholds at the kept strobes (CI), against -3.4 mV for the settled amplify connection. A scratch copy of adc_dc that saved the comparators' inputs and thresholds shows the residue's common mode at 0.894 V for r1 and falling, by r7 to r9, to 0.864 to 0.882 V, while the threshold taps fall 2 to 24 mV under vcm from the comparators' kickback into the ladder. The trip points move by up to 53 mV from it, which with the ladder's and the comparators' own 28 mV stays inside the 200 mV redundancy.
- The strobe figure was first read on the first point after the strobe rose, where the comparators' own kickback had already pulled their inputs down by up to 100 mV. It is read 1 ns before the strobe.

`make dc-crossings` ran adc_dc once at each crossing of 1.62 and 1.98 V with -20 and 85 C at ss (high R and C), tt and ff (low R and C), with the core extracted. The eight inputs are adc_dc's, whose ideal codes are 12, 1007, 192, 845, 344, 594, 499 and 727.

| Crossing | Codes | Worst (LSB) | Power (uW) |
|---|---|---|---|
| ss, high R and C, 1.62 V, -20 C | 12, 1007, 192, **844**, **345**, 594, **500**, 727 | 1 | 534 |
| ss, high R and C, 1.62 V, 85 C | 12, 1007, 192, 845, 344, 594, 499, 727 | 0 | 600 |
| ss, high R and C, 1.98 V, -20 C | 12, 1007, 192, 845, 344, 594, 499, 727 | 0 | 716 |
| ss, high R and C, 1.98 V, 85 C | 12, 1007, 192, 845, 344, 594, 499, 727 | 0 | 789 |
| tt, 1.62 V, -20 C | 12, 1007, 192, 845, 344, 594, **500**, 727 | 1 | 584 |
| tt, 1.62 V, 85 C | 12, 1007, 192, 845, 344, 594, 499, 727 | 0 | 658 |
| tt, 1.98 V, -20 C | 12, 1007, 192, 845, 344, 594, 499, 727 | 0 | 781 |
| tt, 1.98 V, 85 C | 12, 1007, 192, 845, 344, 594, 499, 727 | 0 | 865 |
| ff, low R and C, 1.62 V, -20 C | 12, 1007, 192, 845, 344, 594, 499, 727 | 0 | 658 |
| ff, low R and C, 1.62 V, 85 C | 12, 1007, 192, 845, 344, 594, 499, 727 | 0 | 746 |
| ff, low R and C, 1.98 V, -20 C | 12, 1007, 192, 845, 344, 594, 499, 727 | 0 | 878 |
| ff, low R and C, 1.98 V, 85 C | 12, 1007, 192, 845, 344, 594, 499, 727 | 0 | 985 |

Codes off their ideal value are in bold. Every crossing is within the specification's 2 LSB. ss at 1.62 V and -20 C is slow_cold.

## Common-mode pair authority

With the input pair cut off, each folding node needs 20.5 - 10 = 10.5 uA from the common-mode pair, and the pair had 20 uA in all, so at ss with low R and C, 1.62 V and -20 C both outputs latched at the supply (amp_loop and cm_loop, summing nodes at 1.02 V). The tail is now 30 uA and the cmc side has four 5 um units against the vbcm side's two. At balance each folding node still gets 5 uA, but the vbcm side can give 15 uA per side. amp_loop at that crossing gives 87.3 dB and 74.6 deg.

amp_loop's summing nodes sat at 0.72 to 0.85 V in its settled transient, not at vcmi. The Cs plates of the sampling set started undefined and jumped when their switches closed at 20 ns. The deck now starts them at vcm, and the summing nodes settle at 0.62 to 0.63 V over the corners with under 1 mV of drift. An .ic on the summing nodes themselves failed, because the operating point then drove current through the 1 GH holds, and the inductors released it into the floating nodes (62 V).

## First conversion after reset

Four mismatch samples at fast_hot lost up to 3 LSB at -0.7812 V, the first input of adc_dc, and the nominal runs lost 1 LSB there at slow_cold and fast_hot. Probe runs of adc_dc with the residues printed at the end of every amplification put the whole error in P13 of the first conversion after reset. Set B was first cleared at P22 of that conversion, so through reset and P1 to P12 it held the charge of the operating point (about 1.5 V across each capacitor, top plates near 0 V). The hold loop drove the summing nodes down to where the switch junctions clamp them (-0.07 V at the end of P12 against 0.62 V in a settled conversion, with 657 mV of output differential against 17 mV), and the first residue inherited that charge. Its error then no longer matched the later ones, so the chopper could not take it back, and half of the 7.5 mV shortfall reached the input (-3.8 mV in sample 4). The same input converted again later in the run, or after three clears, was within 0.4 mV.

- adc_ctrl now also raises clr in P2, P4 and P6 after reset. A single clear was not enough, because it dumped set B's charge onto vcmi and vcm (0.40 and 1.14 V, recovering in about 100 ns) and left 0.45 V across set B.
- A longer reset alone helped only partly (r1's error from -11.9 to -9.5 mV against -7.4 mV settled, in 24 more cycles), since junction leakage never brings the summing nodes back to 0.6 V.

## Crossings

Each block's shortest bench ran once at the crossings of the specification's ranges (`make crossings`, configuration sweeps/crossings.toml), with the amplifier and the capacitor array extracted and the rest on its schematic. ff at 1.62 V and -20 C joined the sweep after the converter missed its codes there (residue common mode, above). High and low R and C pair the kit's resistor and capacitor corners with the transistor corner, and the ss and ff columns without them take the corners' own pairing, high for ss and low for ff.

| Figure | ss, 1.98 V, -20 C | ff, 1.62 V, 85 C | ff, 1.62 V, -20 C | ss, low R and C, 1.62 V, -20 C | ff, high R and C, 1.98 V, 85 C |
|---|---|---|---|---|---|
| dc_gain (dB), amp_loop | 90.53 | 81.91 | 86.57 | 91.75 | 81.15 |
| phase_margin (deg), amp_loop | 83.61 | 81.64 | 82.03 | 79.81 | 84.49 |
| crossover (MHz), amp_loop | 17.06 | 18.92 | 23.49 | 25.42 | 12.32 |
| output common mode against vcm (mV), amp_loop | 0.247 | 5.711 | -0.5273 | -8.519 | 6.868 |
| cm phase margin (deg), cm_loop | 55.32 | 63.03 | 60.68 | 53.61 | 68.21 |
| settling (ns), mdac_step | 106.9 | 84.54 | 79.29 | 74.21 | 128.2 |
| static error (mV), mdac_step | 0.7948 | 0.4837 | 0.5166 | 0.3828 | 0.6757 |
| slew (V/us), mdac_step | 8.299 | 11.78 | 11.99 | 12.6 | 7.53 |
| offset, nominal (mV), mdac_offset | 0.05314 | -0.02675 | 0.04543 | 0.08003 | 0.05261 |
| bias current (uA), bias_startup | 8.948 | 11.86 | 10.91 | 11.97 | 8.838 |
| start-up (us), bias_startup | 1.678 | 1.479 | 1.651 | 2.067 | 1.396 |
| bias loop margin (deg), bias_loop | 68.12 | 72.21 | 65.98 | 67.88 | 72.76 |
| comparator decision (ns), comparator | 1.824 | 1.633 | 1.44 | 2.211 | 1.441 |
| comparator errors, comparator | 0 | 0 | 0 | 0 | 0 |
| comparator trip point with the input at 0.805 V (mV), comparator | 388.8 | 387.2 | 392.8 | 388.8 | 386.2 |
| bootstrapped R_on (ohm), boot_ron | 286.8 | 424.5 | 313.4 | 439 | 304.6 |
| injection (mV), boot_ron | -6.025 | -6.693 | -6.622 | -6.055 | -6.483 |
| switch stress (V), boot_stress | 1.989 | 1.698 | 1.791 | 1.908 | 1.987 |
| edge order margin (ns), phase_order | 0.507 | 0.68 | 0.614 | 0.83 | 0.478 |
| non-overlap (ns), phase_order | 3.439 | 4.702 | 4.491 | 5.703 | 3.274 |

Before the mends of this round, amp_loop and cm_loop latched with both outputs at the supply at ss with low R and C (the common-mode pair), the bias current was 13.66 and 7.44 uA at the two passives-against-transistors crossings, and mdac_step settled in 147.6 ns at ff with high R and C. Those three cases are rows of signoff/silk_turn_crossings.toml now, with the bias current held to +-25% of typical at both. The bootstrapped switch stays above 1.98 V at the two 1.98 V crossings (1.989 and 1.987 V), on the driver floor described under the bootstrapped switch, and stands open.

## Mismatch records

These runs are outside CI, on the schematic with the drawn amplifier and capacitor array extracted where noted.

Comparator offset over 20 fixed-seed mismatch samples (`make comparator-bench`, bench comparator). The offset is found to 0.25 mV for each comparator against its own threshold pair, and no sample made a decision error.

| Corner | hi mean (mV) | hi sigma (mV) | lo mean (mV) | lo sigma (mV) | worst (mV) | decision (ns, mean) |
|---|---|---|---|---|---|---|
| tt | -3.00 | 9.12 | -1.48 | 11.27 | -30.25 | 1.73 |
| slow_cold | -3.62 | 9.38 | -0.75 | 11.49 | -31.75 | 2.23 |
| fast_hot | -2.17 | 8.72 | -2.42 | 10.95 | -27.75 | 1.46 |

The sigma stays under the plan's 15 mV at every corner, and three sigma (35 mV) is inside the 45 mV share of the redundancy.

The whole converter, with the drawn amplifier and capacitor array extracted, converts the eight DC inputs with four fixed-seed mismatch samples at each corner (`make dc-mismatch`, bench adc_dc, with the balanced common-mode pair). The table gives the worst code error, every input that missed its ideal code, the largest distance between the residue's and the thresholds' common modes at the kept strobes (strobe_cm_mv) and the power. The target's power row holds at tt only, so the make target ends with an error at fast_hot, where that row is printed as missed.

| Corner | Run | Worst (LSB) | Inputs off their ideal code (V: LSB) | Strobe common mode (mV) | Power (uW) |
|---|---|---|---|---|---|
| tt | nominal | 0 | | 14.1 | 718 |
| tt | sample 1 | 1 | +0.52: -1 | 13.9 | 740 |
| tt | sample 2 | 0 | | 17.0 | 700 |
| tt | sample 3 | 1 | +0.52: -1 | 19.0 | 714 |
| tt | sample 4 | 1 | +0.52: -1 | 33.4 | 746 |
| slow_cold | nominal | 1 | +0.52: -1, -0.2617: +1, -0.0195: +1 | 26.7 | 534 |
| slow_cold | sample 1 | 1 | +0.52: -1, -0.0195: +1, +0.3359: -1 | 28.5 | 552 |
| slow_cold | sample 2 | 1 | +0.52: -1, -0.2617: +1, -0.0195: +1 | 41.8 | 520 |
| slow_cold | sample 3 | 1 | +0.52: -1, +0.3359: -1 | 48.5 | 530 |
| slow_cold | sample 4 | 1 | +0.7734: -1, +0.52: -1, +0.3359: -1 | 54.9 | 556 |
| fast_hot | nominal | 0 | | 19.0 | 985 |
| fast_hot | sample 1 | 0 | | 15.2 | 1011 |
| fast_hot | sample 2 | 0 | | 16.5 | 962 |
| fast_hot | sample 3 | 1 | +0.52: -1 | 15.7 | 977 |
| fast_hot | sample 4 | 1 | +0.52: -1 | 41.2 | 1018 |

Every run is within the specification's 2 LSB. The misses are analog errors of a fraction of an LSB, not decisions: +0.52 V lies 0.05 LSB above its code's lower edge by the ideal conversion, and the other inputs 0.23 to 0.28 LSB from their nearest edge. Mismatch adds up to 28 mV to the strobe common mode (slow_cold sample 4), where the trip points move by up to 110 mV. With the comparators' own offset that still leaves the decisions inside the 200 mV redundancy, but not inside the error budget's 100 mV for the sub-ADC.

The records of earlier circuits are in the history of this file. With the first drawn stage, four samples at slow_cold and fast_hot lost up to 1 LSB once the clears after reset were in (first conversion, above), and with the low-noise first stage and the earlier common-mode pair the tt run and its four samples converted every input exactly.

## Benches

- Holding the floating nodes at fixed values put the .op of amp_loop 0.43 V away from the settled transient, because the whole amplifier gain sits behind a microvolt of hold error. The holds are relative: cmc to the output common mode and each summing node to 0.1 of its output plus 0.9 of its Cs plate. A weight of 0.5 gave a second, railed solution.
- The bootstrapped switches' gates float in .op, which opened the loop in AC (2 deg of margin at slow_cold). amp_loop and cm_loop hold those gates through the fixture too.
- In mdac_step, 1 GH holds on the summing nodes collapsed the time step within the first 25 ps once the amplifier had its common-mode pair. The deck now sets those nodes with .ic for the operating point only, which releases them for the transient.
- With the chopper in amp_loop, the fixture still held cmc against the MDAC side of the outputs, which floats in .op while the chopper waits for its bootstrap capacitors. At slow_cold the amplifier started at the rail, and the settling transient latched there with the summing nodes near 1 V. The fixture now senses the amplifier's own outputs, as the CMFB does.
- The first mdac_offset amplified the zero input two phases after t = 0. Its first residue differed from later straight ones by up to 6 mV in mismatch samples at slow_cold, which looked like an offset that the chopper could not reach; with the amplifier crossed after the first amplification, the leftover was 1.5 mV sigma. The switched-capacitor CMFB had not settled from the deck's initial conditions. The deck now holds set B for eleven phases first, as a conversion does from P22 to P12, and the first residue matches the later ones within 0.3 mV.
- A `meas ... when` that finds nothing voids a signoff run, and `<` or `>` inside `let` are read as redirections. The decks use vector band tests with `lt` and `gt`.
- From P23 to P12 the amplifier holds set B cleared, with Cs and Cf both as feedback (a factor near 0.91) and only the comparators and the CMFB as load. hold_loop measures that loop as amp_loop does, and the project row hold_phase_margin holds it to 45 degrees. With the first drawn stage it gave 79.9, 80.1 and 78.7 degrees at tt, slow_cold and fast_hot (schematic, `signoff sim --schematic` on a copy of the tree before the new stage).
- Cc through the cascode closes an inner loop at the folding node, which a larger Cc and gm1 damp less, and amp_loop's phase margin does not see it. silk_turn/inner_loop.py cuts each Cc from its folding node in a copy of amp_loop's netlist (extracted wiring between the same nodes moves with it), breaks the loop there and reads the gain margin where its phase crosses. The project row inner_gain_margin holds it to 10 dB. With the first drawn stage it gave 18.3, 18.1 and 18.3 dB (schematic, the same runs).

- power_split instantiates adc_core's blocks in the deck, each on its own supply branch through a zero-volt source. With KLU, as in mdac_step, its operating point failed through gmin and source stepping; the sparse solver finds it, so the deck runs without KLU.

## CPU time of the converter run

The first adc_dc run took 7.2 CPU minutes per 8 conversions at tt, after KLU, a 5 ns step limit and a phase generator cut from 444 to about 350 transistors (13.6 ms a time point with the sparse solver, 8.9 ms with KLU). The bootstrapped switches and the wider amplifier raised it to 903 s of user CPU time (`make cputime`, 4,749 time points in the first 3 us), over the plan's 10 minutes. The three corners run in parallel in CI, where signoff run took 1,005 s of wall time. The budget is listed as open in signoff/pending.

## Error model

The model (silk_turn/model.py) converts with the parameters that the model bench takes from four block simulations at the same corner and mismatch sample (silk_turn/blocks.py, decks in benches/model/).

| Parameter | Deck | How it is read |
|---|---|---|
| (Cs + Cf)/Cf, Cs/Cf and Cs + Cf of each set | caps | one AC point at 1 MHz, Cs bottom plates driven in phase and Cf in quadrature, top plates at 0.6 V through zero-volt sources |
| loop gain at 1 kHz, amplifier DC gain | amplify | amp_loop's fixture and its voltage injection |
| amplifier output noise | amplify | .noise of v(outp, outn) with the sparse solver, integrated from 1 kHz to 10 GHz |
| static error of the first amplification, the swap and set A's later ones (set B's later ones take the swap's) | mdac | adc_core with phase_gen, one conversion of +0.7 V from set B's clear to P15 (d = +1, +1, +1), each settled value against (2 r - d Vref) times the closed-loop factor, d read from the DAC lines |
| time constant and the step left at the sampling instant | mdac | a fit of v_final + a exp(-t/tau) from where the residue last enters a band of a tenth of its step to the sampling instant, first, swap and later; the static error is taken against v_final |
| comparator trip points, with the ladder | comparators | one input ramped 96 mV around each threshold, 1 mV a strobe, through the mux's 1 kohm |

- The first comparator deck ramped the two comparators' inputs apart, so both were near their trip points at once. Each one's kickback into the shared ladder taps then flipped the other's decisions over a band of 25 mV. With one input, as in the converter, one comparator decides firmly while the other is near its threshold, and the trip point is the middle of the band that remains (`band_hi`, `band_lo` in the log).
- The first mdac deck ran mdac_offset's sequence, whose switch lines are typed in and all open 3 ns before the phase ends. Its first static error came out at +0.94 mV at tt, and the model gave 1 LSB more than the transistors on three of adc_dc's eight inputs (model_match at tt). The hand-over kicks that set the static error depend on phase_gen's release order (third review, F1), so the deck now runs adc_core itself with typed controller levels. The first static error is then -0.12 mV, and the model's codes equal the transistors' on all eight inputs at tt.
- With phase_gen in the mdac deck, the bench took 66 to 154 CPU seconds a sample in `signoff run` (`cpu_s` in the log), against the plan's 60: roughly 57 s for the mdac deck, 22 to 37 s for the amplify deck and 8 s for the comparators on a loaded machine. The mdac deck's step limit is 5 ns, as in adc_dc, where its static errors moved by 0.03 mV and its time constants by 2% against 2 ns. The budget is listed in signoff/pending with cpu_time.
- With a 5 ns step limit in the amplify deck's settling transient, mismatch sample 7 at slow_cold missed the operating-point check by 39 mV, and the model bench failed there. At 2 ns and 1 ns it settles within 19 uV and 9 uV for about the same CPU time, so the amplify deck now shares amp_loop's settling block (benches/amplify_settle.inc) with its 1 ns limit.
- The mdac deck draws its own capacitor mismatch, so its capacitors' ratio error at 0.6 and 0.4 V stays in the static errors of that sample, about 0.2 mV one sigma. The static error is taken at the d of that run. The reference error at other d is held by mdac_step's row static_error.
- ngspice numbers its plots by analysis, so the spectrum of a .noise run is not always in noise1. The amplify deck reads the integrated plot and then the one before it.
- The first fit of the swap started where the residue first came within a tenth of its step. At the swap the MDAC side first swings through that band the wrong way, from r1 towards -r1, so the fit took in the swing and put the settled value 19.7 mV off, with a 28.7 ns time constant. Starting where the residue last enters the band gives 7.6 ns and -0.11 mV at tt, like the other amplifications.

## Amplifier noise

The first run of the model bench gave 552 uV of input-referred noise at tt with the core extracted, against the specification's 250 uV. The amplify connection puts out 940 uV rms at tt, 136 nV/sqrt(Hz) flat to 20 MHz. Its contributions at 10 MHz (ngspice's per-device noise, written with `write` in ASCII) are the folding sinks (59 nV/sqrt(Hz) each at the output), the first-stage pfet loads (24 nV), the common-mode pair's vbcm devices (21 nV) and the nfet cascodes. The input pair carries 6.5 uA a side in weak inversion against 20.5 uA in each sink, so every current source in the first stage counts against a small gm. The error budget had assumed 90 uV in the first cycle.

| Variant (schematic, tt, model bench) | Amplifier output noise (uV rms) | Input-referred (uV rms) | SNDR (dB) |
|---|---|---|---|
| as drawn | 944 | 555 | 57.6 |
| sinks and loads at L = 4 um, same W/L | amplifier off its operating point (loop gain -20.6 dB), because the sinks no longer mirror the 1 um reference | failed | failed |
| input pair current and Cc three times (tail 39 uA, sinks 33.5 um, Cc 22.5 um square) | 543 | 330 | 59.6 |
| input pair current and Cc six times (tail 78 uA, sinks 53 um, Cc 32 um square) | 475 | 293 | 59.9 |

Runs: `signoff sim` of the model bench on schematic copies in a scratch folder, at tt with no mismatch. Scaling the pair and Cc together keeps the crossover and the slew, and the noise falls as one over the square root of the scale at first, but at six times the sinks (22 nV) and the cascodes, which see Cc on the folding nodes, still hold it at 293 uV. None of the variants was drawn. Meeting 250 uV at fast_hot needs a new first stage: sinks fed from a reference at their own long length, so that they carry the current with less gm, and a larger input pair current and Cc. The row noise stays open in signoff/pending with these figures. SNDR meets its 55 dB with the drawn amplifier, because quantization and noise together still leave 2.4 dB.

## Low-noise first stage

The second drawn first stage was sized against the error budget's noise lines at fast_hot. Indirect compensation into the folding node stays. The input pair carries 28 uA a side at tt in weak inversion (W = 168 um, L = 0.15 um, 431 uS), four and a half times the first stage's current, and Cc grew from 13 to 27.4 um square, so the crossover stayed near 18 MHz. Every current source was then made to count little against that gm.

- The folding sinks are five 8 by 0.5 um fingers a side on 2.25 um of high_po_0p35 each side (about 0.18 V), fed by a one-finger replica at the same density. The poly carries the noise that a low-gm/Id device would, within the 0.56 V that the output nfet's gate leaves at fast_hot.
- The pfet loads are degenerated the same way. The nfet cascodes are 49 by 0.35 um at about 32 uA (0.69 mS at tt, 0.73 mS at fast_hot), because Cc into the folding node passes their own noise to the output up to the inner loop's natural frequency.
- Common-mode control acts on the sinks' common gate. The cmc half of the common-mode pair feeds the sinks' replica, so its noise is common to both sides and no common-mode device feeds a folding node. The pair has four 5 um units a side on a 31 uA tail, and its vbcm half drains into a copy of the replica (residue common mode at the comparators, above). With the input pair cut off it can take the sinks from zero to twice their nominal current, which keeps the loop's authority (third review, F6).
- Each cascode bias is a replica of its cascode at the same density, shifted by a drop on poly.

### Noise record

`make noise-record` runs benches/amp_noise.sp on the schematic at tt, slow_cold and fast_hot (silk_turn/noise_record.py, configuration sweeps/noise_record.toml). The deck is the model's amplify connection with `noise ... 1` and the operating point of every transistor. Each device's integrated contribution (1 kHz to 10 GHz at outp - outn) is assigned to one group by its instance name, and the groups must add in power to ngspice's total within 1%. They add to within 0.001% at every corner. The first drawn stage's figures come from the same bench and script run on that stage's schematic in a scratch copy of the repository.

| Group, uV rms at the output | First stage, tt | First stage, fast_hot | New stage, tt | New stage, fast_hot |
|---|---|---|---|---|
| input pair | 184.7 | 233.2 | 102.9 | 130.1 |
| sinks, with degeneration | 773.6 | 907.4 | 113.4 | 135.6 |
| loads, with degeneration | 324.9 | 392.8 | 77.6 | 92.7 |
| nfet cascodes | 260.5 | 305.2 | 156.4 | 178.7 |
| pfet cascodes | 59.8 | 68.1 | 20.3 | 22.0 |
| common-mode control | 191.0 | 215.9 | 0.0 | 0.0 |
| output stage | 112.7 | 133.8 | 78.2 | 90.6 |
| chopper (input nfets and output switches) | 97.6 | 100.5 | 102.7 | 106.8 |
| MDAC switches, every group | 143.3 | 151.5 | 141.4 | 148.9 |
| other (mostly the CMFB's switches) | 9.8 | 17.5 | 7.4 | 14.0 |
| total | 942.8 | 1108.0 | 301.7 | 344.0 |

| Spectrum at the output | First stage, tt | First stage, fast_hot | New stage, tt | New stage, fast_hot |
|---|---|---|---|---|
| 1 kHz, nV/sqrt(Hz) | 2488 | 2609 | 375 | 423 |
| 100 kHz, nV/sqrt(Hz) | 378 | 401 | 57 | 65 |
| 1 MHz, nV/sqrt(Hz) | 193 | 210 | 33 | 38 |
| 10 MHz, nV/sqrt(Hz) | 136 | 155 | 26 | 31 |
| 1 kHz to 20 MHz, uV rms | 674 | 755 | 125 | 146 |
| 20 MHz to 10 GHz, uV rms | 661 | 813 | 275 | 312 |

Against the budget's lines at fast_hot the pair, sinks and loads give 208 uV together (225 uV line), the cascodes 180 uV (173 uV line, with gm_c 1.6 times gm1 where the budget asks for twice) and the switches with the chopper 184 uV (156 uV line). These figures hold flicker, which the budget counts apart and the model weights by the chopper's signs. The chopper's output switches (about 100 uV) are now the largest switch group.

| First stage, half on foldp, tt / slow_cold / fast_hot | Id (uA) | gm/Id (1/V) | Vds - Vdsat (mV) |
|---|---|---|---|
| input pair | 28.3 / 23.2 / 35.1 | 15.3 / 18.0 / 12.7 | 755 / 968 / 486 |
| sinks, five fingers | 60.2 / 49.3 / 74.2 | 17.8 / 20.4 / 15.2 | 125 / 126 / 125 |
| nfet cascode | 31.9 / 26.2 / 39.1 | 21.7 / 24.5 / 18.8 | 206 / 288 / 115 |
| load | 31.9 / 26.2 / 39.1 | 11.2 / 12.8 / 9.6 | 159 / 43 / 203 |
| pfet cascode | 31.9 / 26.2 / 39.1 | 14.5 / 17.0 / 12.4 | 474 / 442 / 567 |

The first stage's operating point with the first drawn stage is in the same record. There the sinks carried 20.2 uA at gm/Id 17.2 against the pair's 6.4 uA at 14.6.

### Against the design targets

The CI run named in the README gives, with the core extracted:

| Target | Figure | Met |
|---|---|---|
| noise at most 237 uV at every corner | 200, 180 and 229 uV at tt, slow_cold and fast_hot (model) | yes |
| settling at most 135 ns at every corner and at ff with high R and C | 97.1, 118.1 and 79.2 ns, and 128.2 ns at that crossing | yes |
| phase margin 65 to 80 degrees | 83.0, 82.5 and 82.7 degrees | no, up to 3 degrees above |
| DC gain at least 76 dB | 88.0, 89.8 and 81.8 dB | yes |
| power at most 756 uW at tt | 718 uW | yes, so the amplifier is not powered down in track |

The phase margin is above its range because the output stage's pole lies far above the 16 to 20 MHz crossover. Settling meets its target with it, so the margin was left as it is. The common-mode loop now passes through the sinks' replica and their common gate. Its phase margin is 58.0 to 63.8 degrees over the corners and 53.6 degrees at ss with low R and C with the balanced common-mode pair, against about 80 degrees with the first drawn stage, and it still meets its 45 degrees. At fast_hot the converter draws 985 uW, which the specification's power row, stated at tt, does not hold.

### Design failures on the way

- The first version kept a common-mode pair on the folding nodes and split each load's degeneration resistor to take its current. The split resistors put the pair's output resistance in parallel with the loads, which cost about 5 dB of DC gain, and the pair's noise stayed differential. Common-mode control moved to the sinks' common gate through their replica.
- The cascode shifts were first computed for high_po_0p35 at 0.93 kohm per um of length. The kit gives about 1.25 kohm per um at 0.35 um width, and a 2 um wide replica sat well off its cascode in Vgs, so the nfet cascodes fell into triode and the DC gain dropped to 72 dB. The replicas are now 5 to 8 um wide at their cascode's density, and the shifts were recomputed from the kit's value.
- The pfet cascodes' wells sit on vdd, so their sources ride about 0.25 V above the replica's shift. With the first shift the loads sat in triode at slow_cold. After a longer shift the noise record still showed them 29 to 34 mV below Vdsat at every corner, and xrpshift went from 83 to 134 um, which leaves 43 mV at slow_cold and raised core_loop's extracted DC gain from 89.3 to 90.1 dB at slow_cold and from 82.6 to 83.9 dB at fast_hot.
- At their low Vds the sink fingers carry about 20% less than their replica, so the output common mode fell to 0.57 to 0.8 V, the common-mode pair saturated and mdac_step failed at fast_hot. The sinks went to five fingers a side and the common-mode tail to 72 um (36 uA), and the pair's 3:1 split makes up the difference.
- Other variants, in the amplify deck on the schematic at fast_hot: a capacitor on the folding node raised the cascodes' share from 209 to 267 uV, more cascode current lowered it from 209 to 166 uV, and a larger pair and Cc took the amplifier's output from 381 to 361 uV. Sinks of three 4 by 1 um fingers left the amplifier off its operating point.
- Magic's LU.3 wants every p-diffusion within 15 um of an n-tap. The 117 um tail and the 30 um pfet cascodes broke it as drawn, so the tail is ten fingers of 11.7 um and each pfet cascode four fingers of 7.5 um.
- The planted fault tests/faults/chopper_switch_length.patch (the chopper's straight nfets at l = 15 um) no longer took the model's SNDR below 55 dB with this stage. Under the fault the model gave 58.5, 57.1 and 58.1 dB at tt, slow_cold and fast_hot, with 445, 589 and 497 uV of input-referred noise (CI's fault run). The fault now names the row noise, which it fails at every corner.

## Controller

The controller's self-checking testbench (benches/logic/adc_ctrl_check.sv, bench logic_bench) runs 211 conversions, 11 fixed inputs at the ends of full scale, at both thresholds and at zero, and 200 from a fixed-seed LFSR, around a behavioural MDAC whose residues are whole numbers of Vref/2^16. It checks every code, every level's edge and phases, and valid, on the RTL and on a Yosys netlist in sky130_fd_sc_hd (147 cells) with the kit's cell models, and a reset test counts unknown outputs at 12 instants. Both runs give no failure and no unknown output. The planted fault tests/faults/logic_decision_bit.patch stores the even decisions one bit low and gives 201 failures on each.

- The older bench in tests/rtl reads code at the rising edge of valid, before the netlist's flip-flops (1 ns with UNIT_DELAY) have moved it, so on the netlist it reports every code as the previous one. It stays in pytest on the RTL only. The new bench reads codes in mid-phase and fails a code that moves more than 20 ns after the edge while valid is high.
- Yosys expands no environment variables in a script, so logic/synth.ys runs in its output folder with the RTL and the Liberty file linked in by name.

The flow (silk_turn/logic_flow.py, bench logic_flow) runs the kit's stock OpenROAD-flow-scripts for sky130hd with CORNERS = slow fast (ss_100C_1v60 and ff_n40C_1v95, the nearest Liberty corners to the IP's 1.62 and 1.98 V), a 5% derate and a hold margin of 0.1 ns, then times 6_final.odb with its SPEF in OpenSTA, one Liberty a session. It gives 186.2 ns of setup slack, 0.148 ns of hold slack (rst_n's removal check at slow), no routing violation, 2,081 um2 of cells in a 6,602 um2 die, and 11.9 uW at the typical Liberty. One run takes about 100 s of wall time.

- As installed, ORFS looks for openroad, sta and yosys in an empty folder under FLOW_HOME, so the script passes the ones on PATH as OPENROAD_EXE, OPENSTA_EXE and YOSYS_EXE.
- The SDC takes rst_n as released by a register on the rising edge of clk. A chip whose reset is truly asynchronous needs a synchronizer in front of rst_n.
- OpenSTA reads the flow's one SPEF at both corners.

`make gate-dc` runs adc_dc at tt with the routed netlist (6_final.v) and the kit's cell models inside d_cosim in place of the RTL. Its eight codes (12, 1007, 192, 845, 344, 594, 499, 727) equal the RTL run's and the ideal codes, at 497.84 uW in both, with 879 and 829 s of user CPU time.
