Design review
=============

The plan was reviewed before design work, and later sets of cases were worked through it as the design grew. Each finding below holds one line: the failing case, its severity, what was done, and the test or run in this project that covers it. Figures name the run that made them. Those of the first two reviews are schematic figures, and the later ones say where they are extracted or from the model.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - AC benches held cmc and the OTA inputs through 1 Tohm, so gmin moved them in .op and the amplifier was measured railed.
     - blocker
     - amp_loop and cm_loop settle the loop in a transient first, then hold the floating nets through 1 GH inductors and read DC gain at 1 kHz.
     - amp_loop and cm_loop print failed when the .op outputs differ from the settled transient by more than 5 mV.
   * - R2
     - Settling was budgeted at typical and 60 deg; a beta-multiplier bias and high MIM caps at slow_cold gave about 225 ns.
     - major
     - The amplifier was sized at slow_cold, and bias_gen is a Vgs/R reference whose current moves -3% and +5% over the corners.
     - Rows settling and phase_margin at every corner; bias_startup prints ibias_ua (8.80, 10.12 and 12.04 uA at slow_cold, tt and fast_hot since the PTAT share of F7).
   * - R3
     - Set B held 2 r9 through track, so the outputs clipped and r1 started from a rail, which is crosstalk between channels.
     - major
     - adc_ctrl raises clr in P22. Set B's plates go to vcm and its top plates to vcmi, and from P23 it holds zero through Cs and Cf.
     - mdac_step starts with a step from the cleared hold. adc_dc converts -0.7812 V and then +0.7734 V.
   * - R4
     - The DAC followed the comparators while the amplifying phase was still high, so the strobe flipped r1 by about 64 LSB.
     - major
     - phase_gen holds each set's decision in a latch that is open only while that set's early phase is high. The comparators strobe after the early phase falls.
     - adc_dc runs with every bridge delay at 0.1 ns. phase_order checks the edge order at every corner.
   * - R5
     - A level selecting the set for P13 changed on the edge that starts P13 and reached the switches after the non-overlap gap.
     - major
     - adc_ctrl changes every gating level on the opposite clock edge, and phase_gen latches the levels during the opposite phase.
     - The Icarus testbench tests/rtl/adc_ctrl_tb.sv checks the edge of every level change (pytest). phase_order drives the levels exactly on the clock edges.
   * - R6
     - At slow_cold and 1.62 V neither device of a tgate conducts near 0.85 V.
     - major
     - The R_on sweep confirmed the dead zone (42 kohm at slow_cold for the 8/16 um gate). Switches near mid-rail are bootstrapped, top-plate switches are nfets at vcmi = 0.6 V, and tgates remain only on the references and the input.
     - tgate_ron and boot_ron at every corner (319 ohm top plate, 534 ohm reference and 414 ohm bootstrapped at slow_cold). Recorded in the design notes.
   * - R7
     - One converter transient was estimated at 13 to 26 CPU minutes.
     - major
     - adc_dc uses KLU, a 5 ns step limit and saves only the measured nodes. phase_gen was cut from 444 to about 350 transistors.
     - ``make cputime`` gives 903 s of user CPU time at tt, over the 10 minute budget, which stands open in signoff/pending. .ci/run prints its wall time.
   * - R8
     - The SNDR allowance was computed for 0 dBFS instead of -0.5 dBFS.
     - minor
     - The error budget is restated in the plan.
     - The model's sndr rows. The model is not built yet and stands in signoff/pending.
   * - R9
     - 1 kohm bottom-plate and 500 ohm top-plate switches with 1 pF gave 1.5 ns, against the 1.3 ns rule.
     - minor
     - Switch budget of 400 ohm top plate and 800 ohm bottom plate, met by the nfets, the reference tgates and the bootstrapped switches.
     - amp_loop includes the switches of both sets and the chopper. tgate_ron and boot_ron.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 28 26

   * - Case
     - Failing case
     - Status
     - Fix
     - Covered by
   * - C1
     - A level that gates ph2 changes on the edge that ends the previous ph2, so a fast controller can move set A's plates before its top plate opens.
     - fixed
     - Levels that gate ph1 pass a latch open only while ph2 is high, and those that gate ph2 a latch open only while ph1 is high.
     - phase_order changes the levels exactly on the clock edges and checks that set A's input switches open after its top plate.
   * - C2
     - An n-well tied to the switch terminal forward-biases when an off switch has 0.66 V across it.
     - fixed
     - Every tgate pfet has its well on vdd. An attempt that switched the well to the signal forward-biased the vdd-side device in the same well and pushed microamps into vcmi and the summing nodes. vin = +0.52 V is one of the eight DC inputs.
     - adc_dc (the +0.52 V input). The design notes keep the failed attempt.
   * - C3
     - Uncancelled amplifier offset of about 2.2 Vos can break the 2 LSB row with mismatch, and no row samples mismatch.
     - fixed
     - The case held and was worse than estimated: with the amplifier always straight, mdac_offset gives a converter offset of -23.6 to +36.5 mV at tt (20 samples, sigma 15.2 mV); an estimate from gm and device area puts the largest part in the common-mode pair's 0.75 um2 devices. A chopper between the amplifier and the MDAC crosses the amplifier's inputs and outputs for every amplification after the first, so the first residue's offset is taken back by the later ones (1/2 - 1/4 - ... - 1/512 of it reaches the code), a stronger cancellation than alternating every phase (a third). What is left is 0.25 to 0.29 mV sigma.
     - The project row offset (mdac_offset, 20 mismatch samples at every corner, at most 0.78 mV, half an LSB). ``make dc-mismatch`` converts the eight DC inputs with four mismatch samples at tt, outside CI: 1 LSB worst code error in each (schematic). phase_order checks the chopper's states and edges.
   * - C4
     - Phase margin and settling could pass on the schematic while the drawn amplifier misses them.
     - fixed
     - residue_amp and cap_array are drawn, and silk_turn.toml gives them layout keys, so amp_loop, cm_loop and mdac_step run on their Magic extraction at every corner with dc_gain, phase_margin and settling binding there. silk_turn_core, of kind analog, holds the locked dc_gain row on the drawn core alone.
     - signoff run on silk_turn (extracted: 78.9 dB, 79.2 deg and 120.0 ns at the worst corners) and on silk_turn_core (79.6 dB at fast_hot, DRC, LVS and PEX).
   * - C5
     - The amplifying set's DAC and Cf switches could open before the sampling set's top plate.
     - fixed
     - The amplifying set's connections and the chopper follow the late phase, and only the sampling set's top plate follows the early one.
     - phase_order prints order_margin_ns at every corner: 0.59, 0.83 and 0.48 ns at tt, slow_cold and fast_hot with the release order of the third review (schematic, make design-benches).

Third review
------------

A later review read the netlists and the recorded waveforms, re-ran mdac_step at tt and fast_hot, and ran the short benches at the crossings of the specification's ranges. Figures in the last column are schematic unless they say extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - mdac_step's settled residues for d = +1 and -1 missed 2 vin - d Vref by up to 2.2 mV at tt and 5 mV at fast_hot, 1.6 LSB at the input against 0.4 LSB in the budget.
     - major
     - Two causes. The bench strobed its comparators on the instant of sampling (F2). In the converter's own sequence a larger error remained at each hand-over between the sets, up to 3.3 mV, because every late-phase switch opened on one edge and the kicks were trapped on the summing nodes for the next set. phase_gen now opens the amplifying set's top plates and the chopper first, then its DAC and Cf, the sampling set's bottom plates and the input mux five slow stages later, and strobes after both top plates (design notes).
     - mdac_step prints each amplification's static error. The project row static_error holds the worst to 1.25 mV at every corner. phase_order checks the new edge order.
   * - F2
     - mdac_step's strobe rose on the instant that set A's sampling top plate opened, so it sampled the comparators' kickback.
     - minor
     - mdac_step now drives adc_core, so phase_gen makes every switch edge and the strobe. The 40 typed PWL lines are gone.
     - mdac_step and phase_order.
   * - F3
     - adc_dc.sp and phase_order.sp included the standard-cell SPICE by an absolute kit path.
     - minor
     - The decks take it from $PDK_ROOT.
     - Every run of adc_dc, phase_order and mdac_step.
   * - F4
     - bias_gen is a feedback loop that oscillated without its 4 pF, and only a start-up transient showed it.
     - major
     - The command bench bias_loop cuts the control wire in a copy of the netlist and combines voltage and current injection, as amp_loop does.
     - Project row bias_loop, at least 45 deg at every corner: 70.2, 68.4 and 72.0 deg at tt, slow_cold and fast_hot, 67.9 to 72.8 deg at the crossings. pytest checks the cut and the combination on a known two-pole loop.
   * - F5
     - Bootstrapped gates rose to 2.004 V at fast_hot and 2.17 V at ss, 1.98 V, -20 C, and no bench reported device stress.
     - major
     - boot_stress prints the worst gate-source, gate-drain and drain-source voltage over the switch's devices with the converter's drivers. A slower xconnect, a narrower xrelease, a wider xbias and cascode, and small MIMs on control and middle brought tt and slow_cold to 1.864 and 1.956 V. At 1.98 V supply the enable lines themselves overshoot to 1.999 to 2.010 V through the driver's feedthrough, so fast_hot stays at 2.002 V and ss, 1.98 V, -20 C at 2.011 V, after nine recorded variants (design notes).
     - Project row boot_stress at every corner and at the two 1.98 V crossings, open in signoff/pending with those figures.
   * - F6
     - With the input pair cut off, the common-mode pair had 20 uA against the 21 uA that both folding nodes need, and amp_loop and cm_loop latched at the supply at ss with low R and C, 1.62 V, -20 C. amp_loop's summing nodes sat at 0.72 to 0.85 V.
     - major
     - The pair's tail is 30 uA and its cmc side has four units against two, which leaves 15 uA per side to the loop. amp_loop starts the sampling set's plates at vcm, and its summing nodes settle at 0.62 to 0.63 V. In the converter set B's summing-node common mode in hold is the charge left by the P22 clear.
     - Rows amp_dc_gain, amp_phase_margin and cm_phase_margin of silk_turn_crossings at that crossing (87.3 dB and 74.6 deg in amp_loop before the drawn core).
   * - F7
     - The bias current moved +36% and -26% at the passives-against-transistors crossings, and mdac_step settled in 147.6 ns at ff with high R and C.
     - major
     - A PTAT core over the same poly supplies 63% of the output, seeded from the reference core so that the start-up fault still fails.
     - Rows bias_current_low, bias_current_high and settling of silk_turn_crossings: 8.84 and 11.97 uA at the two crossings, and 134.1 ns at ff with high R and C (extracted core).
   * - F8
     - The chopper's swap in P14 was the slowest amplification, and no settling window measured it, on a load lighter than the converter's.
     - major
     - mdac_step runs the converter's P12 to P15 three times, with the sampling set on the output as phase_gen connects it, and all nine amplifications of both sets, the three swaps included, are settling windows. The chopper's comment says what moves at the swap.
     - Row settling at every corner, on the extracted amplifier and capacitor array.

Third review in the model
-------------------------

Two findings of the third review are also carried by the error model, whose parameters come from the model bench's own block simulations at each corner and mismatch sample.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - ID
     - In the model
     - Covered by
   * - F1
     - The static residue error of each amplification is a parameter of its own, in four classes: the first (straight), the chopper's swap, and set A's and set B's later ones. Each is the end value of an amplification against 2 r - d Vref, less the finite-gain part.
     - The model bench's mdac deck, printed as static_first_mv, static_swap_mv, static_a_crossed_mv and static_b_crossed_mv. pytest checks that a first-residue error of 3.125 mV moves the code by one LSB.
   * - F8
     - The swap amplification starts from the amplifier's own output turned over (-r1), so its step is r1 + r2, and it has its own time constant and remaining fraction.
     - The mdac deck's three exponential fits (tau_first_ns, tau_swap_ns, tau_later_ns), and the fault tests/faults/chopper_switch_length.patch, which raises the amplify connection's noise about threefold and must fail the row noise. With the first drawn stage it failed sndr_nominal. With the low-noise stage the model's SNDR stays at 57.1 to 58.5 dB under the fault, while its noise rises to 445 to 589 uV, so the fault now names the row noise.

Fourth review
-------------

The fourth review reread the model and the amplifier's noise with the first drawn stage, reran the model's amplify deck at tt with ngspice's per-device noise, and tried the project as a new user would from a fresh clone. Its noise-budget findings (NB1 to NB6) were worked into the error budget before the new first stage was sized. Extracted figures are from the CI run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The model gave 552, 477 and 649 uV of input-referred noise at tt, slow_cold and fast_hot against 250 uV. The first stage's sinks carried 20 uA a side at 344 uS against an input pair of 6.4 uA at 93 uS, and put out 766 of the amplify connection's 938 uV.
     - blocker
     - A new first stage, drawn: a 28 uA weak-inversion pair a side with Cc of 27.4 um square, sinks and loads degenerated by poly, 0.7 mS cascodes, and common-mode control on the sinks' common gate through their replica (design notes, low-noise first stage). The amplify connection now puts out 302 uV at tt and 344 uV at fast_hot (schematic, make noise-record).
     - Locked row noise at every corner: 200, 180 and 229 uV at tt, slow_cold and fast_hot (model, extracted core). The noise record by device group and the first stage's operating point, make noise-record.
   * - N2
     - From P23 to P12 the amplifier holds set B cleared at a feedback factor near 0.9 on a light load, and no bench measured that loop.
     - major
     - hold_loop runs the hold connection with amp_loop's injection. The first drawn stage gave 79.9, 80.1 and 78.7 degrees at tt, slow_cold and fast_hot (schematic).
     - Project row hold_phase_margin, at least 45 degrees at every corner: 82.5, 82.2 and 81.8 degrees at tt, slow_cold and fast_hot (extracted).
   * - N3
     - The model added the amplifier's noise as independent from residue to residue, while its low-frequency part is correlated over a conversion and the chopper's signs cancel most of it.
     - major
     - The model weights the amplifier's .noise spectrum by the nine residues' sampling instants, chopper signs and gains, and still adds each kT/C once.
     - pytest: a white spectrum gives the third-of-the-power sum (test_conversion_sees_white_residue_noise_in_full) and a constant gives 1/512 of itself (test_conversion_sees_held_residue_noise_at_1_over_512).
   * - N4
     - boot_stress stood at 2.002 V at fast_hot and 2.011 V at ss, 1.98 V, -20 C, where phase_gen_driver's enable lines overshot their own rail.
     - major
     - The lines of bootstrapped switches are driven through phase_gen_driver with 150 fF of MIM on enb and 100 fF on en, and the other lines through an undamped driver. What remains above 1.98 V is a few mV of edge coupling on nodes that the switch holds at a rail, which ideal rail-to-rail enables leave as well (design notes, bootstrapped switch). Not met after the recorded attempts.
     - Project row boot_stress at every corner and at both 1.98 V crossings: 1.832, 1.940 and 1.989 V at tt, slow_cold and fast_hot, 1.989 and 1.987 V at the two crossings (schematic), open in signoff/pending.
   * - N5
     - On a fresh clone `make demo` stopped at once, because it built the controller but not the layout that silk_turn.toml names. The table reader took a number cut inside its exponent, so a noise table with its last character lost integrated to 33,312 V rms.
     - major
     - The demo target builds the layout first. The reader requires whole exponents and a final newline, for noise, mdac, comparator, residue and adc_dc tables alike.
     - `make demo` on a fresh clone, which builds the layout and prints the eight codes. pytest: tests/cases/amplify_noise_cut.txt and amplify_noise_unterminated.txt fail to read (test_cut_row_fails_even_with_a_line_break, test_numbers_without_a_whole_exponent_fail).
   * - NB1
     - The first noise budget asked for 280 uV at the output with n_f at most 3 and Cc at least 0.3 pF, which its own formula puts at 391 uV at 85 C with the MIM at its low corner.
     - blocker
     - Budget stated at fast_hot with corner values, n_f / Cc at most 3.3 per pF after NB6.
     - Locked row noise at fast_hot (229 uV, model, extracted). In the noise record the pair, sinks and loads give 208 uV at fast_hot against the 225 uV line.
   * - NB2
     - Each cascode's own noise reaches the output through Cc up to the inner loop's natural frequency, and the budget had no line for it. A larger Cc and gm1 also damp that loop less.
     - blocker
     - Cascodes at 0.69 mS a side at tt and 0.73 mS at fast_hot, 1.6 times gm1 where the budget asks for twice, so their line is 180 uV at fast_hot against 173 uV. The total still meets its target.
     - Noise record, nfet and pfet cascode groups. Project row inner_gain_margin, at least 10 dB at every corner: 16.9, 16.8 and 17.2 dB (extracted), against 18.3, 18.1 and 18.3 dB (schematic) with the first drawn stage.
   * - NB3
     - The flicker part alone filled the old line, counted as independent from cycle to cycle.
     - major
     - A flicker line of 80 uV at the input, and the model's weighting of the spectrum (N3).
     - The model's two weighting tests (N3). The new stage's spectrum is 375 nV/sqrt(Hz) at 1 kHz at tt, against 2,488 nV with the first drawn stage (noise record).
   * - NB4
     - The sinks and nfet cascodes must fit under the output nfet's gate, about 0.56 V at fast_hot.
     - major
     - Sinks degenerated by 0.18 V of poly, with their cascodes in weak inversion.
     - First-stage operating point in the noise record: the sinks keep 125 mV above Vdsat and the nfet cascodes 115 mV at fast_hot, 126 and 288 mV at slow_cold.
   * - NB5
     - The amplifier's current did not fit 360 uA once Cc was corrected.
     - major
     - Amplifier budget of 380 uA within 756 uW at tt. The converter draws 718 uW at tt, so the amplifier is not powered down during track.
     - Locked row power at tt, and settling at slow_cold and at ff with high R and C (118.1 ns at slow_cold and 128.2 ns at ff with high R and C, extracted).
   * - NB6
     - The switches in the amplify connection put out 169 uV at the output and no line held them.
     - major
     - A switch line of 90 uV at the input. The switches and chopper give 184 uV at the output at fast_hot against the 156 uV line, with the chopper's output switches the largest group at about 100 uV. The total meets its target, and the switches were not changed.
     - Noise record, one group per switch kind.

Converter at a crossing
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - adc_dc at ff, low R and C, 1.62 V, -20 C: 3 LSB, residue 92 mV under the thresholds' common mode.
     - major
     - Common-mode pair balanced on identical replica drains.
     - Crossing row dc_codes; row output_cm; make dc-crossings.
