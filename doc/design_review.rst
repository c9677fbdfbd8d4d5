Design review cases
===================

Each case below was found by reading the plan, the specification, or the built macro's netlists, figures and waveforms, and was worked through at the shortest bench that shows it. R1 to R9 come from the review of the plan, the pad and noise-temperature cases from a second reading of the specification, B1 to B5 from the review of the first-cut macro, L1 to L8 from the layout and extraction of the first five drawn blocks, L9 to L12 from drawing lna_input and putting it and lna_output into the macro's runs, M1 to M5 and C1 to C3 from the model, the control logic and its flow, D1 to D8 from the review of the drawn macro, D9 and D10 from the review of the repaired macro, and D11 from supply rejection in the attenuated modes (D5 and D6 are open). Results are from `signoff run signoff/arophase.toml` on the extracted macro (all six analog blocks extracted, lna_ctrl as its synthesised netlist) in the CI run of commit c5259b6 unless a row names another run. Rows written before then quote the runs of their own time.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covering test or run, and result
   * - R1. The load bank sat between D and VSS, drew about 16 mA in modes 2 and 3, and rang D about 0.95 V above its DC level when it opened.
     - High
     - The bank returns to VDDF, the tank's AC ground, through a pfet_01v8 whose source is VDDF, so it draws no DC and has full gate drive.
     - tran at every corner prints the VDDA current of each mode and the peak of v(D) on the 3 to 0 edge. At tt the modes draw 4.558 to 4.566 mA, and v(D) peaks at 1.81 V (2.00 V at ff_cold with a 1.98 V supply).
   * - R2. Switched bank nodes floated, jumped to 0 V when their switch closed and coupled the step onto GATE, so mode_settle failed.
     - High
     - Every switched node of every bank, C_max and Co_x has a 40 kohm res_high_po bleed to VSS, and every RF switch gate is fed through 10 kohm.
     - tran at every corner prints settle_ns for each edge and the GATE excursion. The worst edge settles in 5.95 ns (ss_hot), and GATE moves by at most 23 mV (ff_cold, 3 to 0 edges).
   * - R3. The bank reached half the planned phase, and the slow corners' high capacitance moves the load-bank modes about 8 degrees from max mode.
     - High
     - Each bank is sized from reactance (Cb, and bits of 0.12, 0.55 and 0.27 pF fitted to even reactance steps), with code 4 equal to C_max.
     - rf at every corner prints each attenuated mode's phase at codes 0, 4 and 7. The smallest reach is 15.8 degrees (ss_cold, bank 1 down). trim_basic in tests/test_trim.py needs 21 degrees of upward pull.
   * - R4. The top bias code broke the 9 mA supply row at tt, and the old code steps were not centred on code 4.
     - High
     - The trim DAC sums (4 + BIAS) / 8 of IREF with code 4 at the design centre, and code 7 stays under 8.4 mA of core current (see B1).
     - lna_bias's own row m1_code7 holds M1 at 6.0 to 8.4 mA at code 7, with lna_core as its load: 7.44 mA at tt, 7.86 mA at ff_cold. idd_max is 4.56 mA at tt at the trimmed code.
   * - R5. Phase near plus and minus 180 degrees gave wrong spreads and settling.
     - Medium
     - Every phase is the angle of S21 times the conjugate of S21 of max mode, and a dwell's reference is the complex mean of its last 10 ns.
     - trim_wrap in tests/test_trim.py and test_mode_sequence in tests/test_measure.py pass.
   * - R6. The trim table let NaN, inf, repeated keys and stale sweep data through.
     - High
     - The trim refuses non-finite values, repeated keys, rows off the grid and missing modes, codes or frequencies, and every bench point drops the old plots and is read back.
     - The bad tables in tests/test_trim.py fail with the row named, and tests/test_bench_faults.py stops the patched rf bench (tests/faults/trim_point_fails.patch, a deliberate test bug) with a non-zero exit.
   * - R7. R_b was budgeted at a quarter of its noise and half of its time constant.
     - Medium
     - R_b was 5 kohm and is now 10.3 kohm (res_high_po_0p35 on the drawn 9.4 um length), which halves its noise share again. The bleeds of R2 leave only the switches' injection to settle.
     - rf prints the .noise shares (R_b is 0.05 of F - 1 at tt), and tran prints settle_ns at every corner (worst 5.69 ns, ss_hot), CI run of commit 83fd3e6.
   * - R8. A 57 pF decap of small units gives under 50 pF at the low capacitance corner.
     - High
     - 48 MIM units of 25 x 25 um, about 30,000 um2 of plate.
     - decap at ff_cold on the extracted lna_decap: 57.1 pF. lna_decap's own row holds at least 52 pF.
   * - R9. Filter resistor segments 1 um long drop over 50 mV at ss_hot because of the kit's end resistance.
     - High
     - R_f is 60 res_high_po_5p73 segments of 2 um, drawn with its buses on wide metal (0.165 ohm in all, see L4).
     - decap at every corner on the extracted lna_decap with its bus resistance: 34.1 mV at ss_hot, 32.5 mV at ss_cold.
   * - The off-chip gate inductor needs pads at LGA and GATE, and RFIN and RFOUT have pads too, but no bench counted their capacitance.
     - High
     - Every rf and tran bench carries 0.2 pF of pad and ESD capacitance at RFIN, LGA, GATE and RFOUT, and the input loop is sized with them.
     - The own row pad_capacitance, and s11_max at every corner: -12.9 dB at tt, -8.96 dB at ff_cold.
   * - NF had no 290 K source. At 105 C an ngspice source resistor makes noise at 378 K, so a real 5.3 dB read 4.5 dB.
     - High
     - F is referred to a 50 ohm source held at 290 K through dtemp, with a noiseless load.
     - test_attenuator_noise_figure in tests/test_measure.py, and the own row nf_source_temperature (290 K at every corner).
   * - B1. The bias trim never trimmed. Every corner and sample picked BIAS 0, because max mode had 17 dB at the lowest code against a 16 dB target, and a part short of the target silently got code 7.
     - High
     - The DAC's reach was widened to 3.0 to 8.25 mA of M1 current ((4 + BIAS) / 8 of IREF into a 20 to 1 replica), the target re-centred to 16.3 dB at 2.45 GHz on the extracted macro, between the highest code-0 gain and the lowest code-6 gain over corners and samples, and a part that cannot reach the target fails the trim with a message and a non-zero exit.
     - rf prints the chosen codes: BIAS 2 at tt and ff_cold, 3 at ss_hot and ss_cold. test_part_short_of_the_target_fails in tests/test_trim.py. `make mismatch` records the codes of 30 samples at tt and ff_cold (see the design notes).
   * - B2. The load step had 0.15 dB of margin (7.05 dB at ss_hot to 9.85 dB at ff_cold), because the bank's res_high_po follows its corner and the tank's loss does not.
     - Medium
     - The step is centred. On the extracted macro the bank is three 2.4 um segments (about 70 ohm, 79 ohm with the switch's contacts).
     - rf at every corner: the load step spans 6.64 dB (ss_cold) to 9.45 dB (ff_cold), 0.64 and 0.55 dB inside the limits. tran's step error is at most 1.26 dB (ff_cold).
   * - B3. Extraction is capacitance only and nfet_01v8 has rgatemod = 0, so M1's gate resistance and the supply bus resistance were never simulated.
     - High
     - M1 is 80 fingers of 2.5 um with gate contacts at both ends. The gate (1.67 ohm), SRC (0.78 ohm), D (1.10 ohm), load bank path (8.9 ohm) and decap buses (0.10 and 0.065 ohm) are computed from the drawn geometry and placed in spice/arophase.spice with their arithmetic.
     - nf_max at every corner with them: 3.44 dB at tt and 4.37 dB at ss_hot. vdda_drop 34.1 mV at ss_hot.
   * - B4. The replica that sets M1's current drifted against M1 with corner (37 to 59 times its current in M1 with a two-finger replica), and a row that reads 40 times the replica cannot see it.
     - High
     - The replica is four of M1's fingers (W = 10 um, 20 to 1) under MR2, a replica of the cascode M2, so its drain sits near M1's.
     - lna_bias's own rows measure M1's current with the drawn lna_core and Ls as the load: 19.5 to 20.9 times the replica at code 0 and 18.6 to 19.6 at code 7 over the corners.
   * - B5. The leaf schematics were typed out by a script as grids joined by labels, with three views of every block.
     - Medium
     - The six xschem schematics are drawn sources, with each size's reason beside its device and repeats as instance arrays. The new netlists were shown once to hold the old devices.
     - make check rebuilds every netlist and compares it with the committed one.
   * - L1. Extraction moved the input loop and the tank below the band: max mode peaked at 2.35 GHz with S11 of -7.9 dB at 2.5 GHz, and the trim target of 16.9 dB could not be reached at ss.
     - High
     - Re-centred on the extracted macro: tank capacitor 14 to 12 um, Cex 10 to 8 um, Cb 17 to 16 um, trim target 16.3 dB.
     - rf at every corner: S21 peaks in band, s11_max -8.96 dB at ff_cold, s21_max 14.8 dB at ss_hot.
   * - L2. Matching of M1 and its replica across two blocks.
     - High
     - Same finger (2.5 x 0.15 um), same orientation, dummy poly and merged gate bars at both ends on both; the current mirrors are common-centroid rows of single-finger units with dummies.
     - lna_bias's rows and its 100-sample run: 5.65% of M1's current at code 0 (1 sigma), a quarter of a trim step.
   * - L3. Substrate taps: M1's 80 fingers span 38 um, so a ring alone leaves its centre more than 15 um from a tap (LU.2).
     - Medium
     - lna_core has a tap ring and a tap strip under the SRC bus. Every drawn block has its own ring or strip on VSS.
     - drc in each block's configuration: no violation in KLayout or Magic.
   * - L4. Wire widths: up to 9 mA in SRC, D and the supply buses.
     - Medium
     - SRC and D are 4 and 3 um stacks of metal2 to metal5, set by resistance (the current density rule needs 3.2 um of metal2). The decap buses are a 7.6 um met2 to met4 strip and a met5 plane, 0.165 ohm in all.
     - The resistance estimates in spice/arophase.spice, and vdda_drop and nf_max at every corner.
   * - L5. Diffusion contacts dominate the drawn resistance of SRC, D and the load switch (0.65, 0.88 and 8.15 ohm), which C-only extraction never sees.
     - Medium
     - First counted on top of the model's rdsw. Superseded by D4, which found that count doubled.
     - See D4.
   * - L6. Magic extracts the metal4 over metal3 overlap inside every MIM as wiring (19.7 fF on the 14 um tank, about 3 pF in lna_decap), so the MIM may be counted twice.
     - Low
     - None. The extra capacitance is simulated as extracted. It lowers the tank's resonance, which the re-centring of L1 absorbs, and it raises the decap's capacitance, so vdda_decap is also shown on the schematic (53.7 pF at ff_cold).
     - decap at ff_cold on the schematic and extracted.
   * - L7 (superseded by D7). MQC runs in triode at every corner, so VCAS follows VDDF at DC rather than a current set against VSS, and at code 7 PD falls to 0.21 V at ss_cold, so the trim legs lose about 12% of their current.
     - Low
     - None yet. M1 and M2 stay saturated at every corner and crossing with the measured VCAS (1.54 to 1.81 V), the VCAS filter keeps supply ripple at 2.44 GHz off the cascode gate (psrr at least 37.8 dB at the crossings), and the trim picks codes 2 and 3. A wider diode stack (40 um) still left MQC in triode at ss_cold, so the fix needs another VCAS generator.
     - tran and rf at every corner and at the crossings. The lna_bias code-7 row holds 6.69 mA at ss_cold.
   * - L8. lna_output's schematic had Co's top plate on D, but the bottom plate, whose capacitance to substrate the tank absorbs, belongs on D; LVS compares a MIM's plates, so the drawn block did not match. Its estimated wire loads are also ideal capacitors, which LVS refuses.
     - Low
     - Co is turned round in xschem/lna_output.sch (the kit's MIM model has no plate-to-substrate term, so no simulation moves). Every schematic with lvs_ignore wire loads is netlisted a second time without them into spice/lvs/, which lna_output's own configuration compares.
     - lvs and drc of signoff/lna_output.toml (19 devices, 6 ports), and its own row pad_atten at every corner.
   * - L9. lna_input's bank bits were single MIMs of 10.25, 15.75 and 26.75 um, whose perimeters do not scale with their areas, and every MIM had its bottom plate, with its capacitance to the substrate, on LGA, the loop's high-impedance node.
     - Medium
     - Each bit is built from like 5.84 um units, 3, 7 and 20 of them (0.218, 0.509 and 1.453 pF, the values before), and the three banks are drawn alike. Every MIM has its top plate on LGA and its bottom plate on X, NMAX or its bit's switch node, and the extraction counts the plates (3.4 to 21 fF to VSS on each N node, 64 fF on X).
     - lvs of signoff/lna_input.toml (55 devices, 16 ports), its own row bank_step (at most 8 degrees at 2.44 GHz): 3.3 to 5.8 degrees over the corners, and pad_atten 8.07 to 8.28 dB.
   * - L10. With lna_input drawn, max-mode S11 at the board's ends reached -6.13 dB at ss_hot with Lg 5 percent high. The extraction puts 493 fF on LGA: overlap across the loop capacitors raises max mode's loop from 1.67 to about 1.75 pF, and the bottom plates of every bit that is off (about 100 fF) hang on LGA through their capacitors in every mode, whichever side the plates face.
     - High
     - Lg went from 8.7 to 8.4 nH, which balances the slow corners' upper band edge against ff_cold's lower one. Shrinking Cb and C_max back to 1.67 pF moved S11 by only 0.2 dB (design notes).
     - board at every corner (own row board_s11, at most -7 dB): -7.90 dB (ss_cold, Lg high), -7.92 dB (ff_cold, Lg low), -8.01 dB (ss_hot) and -9.54 dB (tt).
   * - L11. The drawn bypass of lna_input (1.57 ohm) and Cb's plates (0.49 ohm), placed at its RFIN and LGA pins, cost 0.30 dB of max-mode gain, and the trim reach at ss with 0.2 nH on VSSC fell to 0.43 dB, under its 0.5 dB row.
     - High
     - The trim target went from 15.8 to 15.3 dB. A typical part trims to BIAS 0 with 0.27 dB to spare, and a slow part to BIAS 1. NF at tt rose from 2.94 to 3.26 dB, past its 3 dB stretch, through the wiring, Lg and the lower code together.
     - board at every corner (own row board_trim_reach, at least 0.5 dB): 0.93 dB at ss_hot and ss_cold, 1.90 dB at tt and 2.76 dB at ff_cold.
   * - L12. The planted fault output_pad_half_series cut the output pad's series leg in the schematic only, which the macro no longer simulates once lna_output is extracted, so the fault would have gone uncaught.
     - Medium
     - The patch shortens the leg in both xschem/lna_output.sch and layout/lna_output.tcl, and its build step draws the layouts again.
     - faults of signoff/arophase.toml: model_step_max fails at every corner (10.8 to 11.1 dB) with the patch, and all three faults are caught.
   * - M1. The block runs that the model is fitted from would have had to restate the estimated resistors and wire loads of the top level, and a restated value could drift from the macro's.
     - Medium
     - The macro's signal path is three subcircuits, arophase_in, arophase_amp and arophase_out, which the macro and the block runs both instantiate.
     - model at every corner: the cascade of the block runs matches the transistor macro within 0.095 dB (ss_hot) and 0.006 dB elsewhere (model_agreement).
   * - M2. NF cannot be composed from S-parameters alone, and a 50 ohm source on GATE gives the amplifier the wrong source impedance.
     - Medium
     - The noise run drives arophase_amp and arophase_out from the input side's impedance at 2.44 GHz (a 290 K resistor and a lossless reactance), and Friis adds the passive input side's loss at the corner's temperature.
     - model at tt: 3.48 dB at 2.44 GHz against 3.41 dB from the rf bench at the same frequency and BIAS. tests/test_fit.py checks Friis with a known pad at 16.85 C and 105 C.
   * - M3. A phase rotation made with d/dt alone bends the band by up to 0.2 dB and 1.4 degrees with the state's phase.
     - Medium
     - The rotation is the mean of d/dt over w0 and the resonator's own current, which cancel to second order.
     - tests/test_fit.py holds the compiled model to its equations within 0.001 dB and 0.01 degrees over the band.
   * - M4. One band shape per mode cannot follow the eight bank codes, and bank states at a BIAS other than the fitted one are scaled by max mode's ratio.
     - Low
     - None. The model is fitted at the BIAS that the trim picks, and the bench prints the residuals (worst 1.09 dB and 3.98 degrees at the band edges, 9.05 degrees at another BIAS at ff_cold).
     - model at every corner prints fit_band_db, fit_band_deg, fit_bias_db and fit_bias_deg. At tt the model's trim keeps CAP2 at 4 where the transistors pick 1.
   * - M5. The model's trim ran at the corner's supply and temperature, while production trims at 27 C and 1.8 V. Once the grounds were split, max mode at ss_hot reached only 16.22 dB at 2.45 GHz at BIAS 7 at 105 C, and the model's trim failed.
     - Medium
     - The model bench fits a second model from block runs at 27 C and 1.8 V at the corner's process, trims it on its own tester table, and fits the corner's model with its banks at that BIAS.
     - model at every corner prints its codes. At ss_hot it picks BIAS 3, CAP 4, 5, 5, as the transistors did on that netlist, and agrees within 0.085 dB. test_banks_fitted_at_a_given_bias in tests/test_fit.py.
   * - C1. lna_ctrl has no reset, so a reset test must judge the outputs from time zero.
     - Medium
     - The testbench applies the first vector at time zero and fails any unknown or floating output 1 ns later, and on every later vector.
     - logic: 0 failures. tests/test_logic_bench.py shows that a floating output and an output late at time zero are counted.
   * - C2. The stock flow reports only the worst slack over both corners, and a combinational block has no clock to time.
     - Medium
     - A virtual clock of 2 ns with zero input and output delays times every input-to-output path, and a hook after the final report writes setup and hold per corner.
     - flow: slack 0.358 ns at the slow corner (setup, MODE[1] to LOAD_ONB) and 0.303 ns at the fast one (hold), with no violation.
   * - C3. The flow buffers the ports with clkdlybuf4s15 delay cells, which take 1.43 ns of the 1.64 ns worst path at the slow corner.
     - Low
     - None. The path meets 2 ns with the 5% derate, and the macro's own benches simulate the synthesised decoder with buf_16 outputs, which settles the switches within 6 ns in the transient.
     - flow and tran at every corner.
   * - D1. The input match and stability rested on a perfect ground: every bench tied VSS to the board, and Ls, the tank, the pads and the decap all returned on VSS. At ff_cold 0.5 nH from VSS to the board took K to 0.96 and 1 nH to 0.64.
     - High
     - Three ground pins, each with its own down-bonds: VSS (input block, logic), VSSC (core, bias, and Ls through an estimated route of 0.043 nH) and VSSO (tank, output network, and the supply filter until D11). Ls is 0.15 nH, so with VSSC's 0.1 nH the degeneration stays near 0.3 nH. Every bench returns each pin through 0.1 nH, which the datasheet's board table states.
     - Own rows ground_inductance, ground_core_inductance, ground_out_inductance (rf), ground_inductance_tran and ground_inductance_model fail if a bench drops its inductors (tests/test_ground.py). rf at every corner: K at least 4.29 (ff_cold), S11 at most -9.06 dB (ss_cold). `make ground-sweep` records K and S11 against each pin's inductance (design notes).
   * - D2. The replica did not see M1's diffusion stress, because the schematics passed sa = sb = sd = 0; with the drawn geometry M1 would carry 16 to 25 percent more than 20 times the replica.
     - High
     - MR and MR2 are inner fingers of diffusions with dummies at both ends (MR fingers 14 to 17 of 30, MR2 5 to 10 of 14), which match M1's and M2's mean stress term within 1.5 percent, and M1, M2, MR and MR2 carry their drawn sa, sb and sd. Magic's extraction emits no sa, sb or sd, so the extracted runs have the stress off on both sides, and the matched drawing holds the ratio in silicon.
     - lna_bias's rows with --schematic (stress on) and extracted, every corner and crossing: M1 over the replica 18.1 to 19.8 extracted, 18.1 to 19.6 on the schematic. Before, the true sa, sb and sd gave 21.7 to 26.4. Table in doc/layout.md.
   * - D3. Supply rejection was referred to the source behind the 1 nH feed, not to the VDDA pin: 26.6 to 29.6 dB at the pin against 40 at the source.
     - High
     - psrr is taken at the pin, and psrr_source_db is printed beside it. The filter kept R_f at 52 segments and added 115 pF of thin-oxide MOS capacitance under the MIM, and returned with the tank and the output network on VSSO, so its ripple current never lifted the input or core ground (both changed by D11).
     - rf at every corner: psrr 31.4 dB (ff_cold) to 36.0 dB (ss_cold) at the pin. The own row psrr_pin holds it at 30 dB. vdda_drop at most 39.2 mV (ss_hot), vdda_decap at least 177 pF.
   * - D4. Diffusion contacts were counted twice in RSRC, RD and RLOADW, and every estimate held its tt value at every corner.
     - Medium
     - The kit's rdsw was read (66.0 ohm um for M1 and M2, 547.9 for the load switch, source and drain together). RSRC and RD keep half their licons, RLOADW none. Every estimate is written as its parts, scaled by the kit's corner parameters, with the kit's tc1. The load bank was re-centred (2.5 um segments).
     - rf at every corner: the load step spans 6.43 dB (ss_hot) to 9.57 dB (ff_cold), 0.43 dB inside each limit, short of the 0.5 dB sought after three attempts (design notes). tran step error at most 1.58 dB.
   * - D5. The phase banks step up to 11 degrees near their centre, so the trim does not improve the spread at tt.
     - Medium
     - Open. The banks are monotonic (0.21, 0.50 and 1.43 pF beside Cb's 1.06 pF) and reach about +-12 degrees at tt, but parallel binary bits cannot give even steps over that span (design notes, three attempts). A thermometer bank or series-switched bits would.
     - rf prints every code's phase and bank_step_max_deg (own stretch row, at most 3.5 degrees): 7.18 degrees at tt, 9.36 at ff_cold. The trimmed spread is 5.53 degrees at tt against 14.80 untrimmed (CI run of commit 83fd3e6).
   * - D6. Modes 2 and 3 carry about 300 ps less group delay than max mode, a 9 to 11 degree tilt across the band that no bank code removes.
     - Medium
     - Open. The rf bench prints each mode's group delay, and the shares were measured: the load bank 170 ps, the input pad 72 ps, the output pad 46 ps. Of three slope-matching attempts only a switched shunt capacitance at X in the load-bank modes moves the delay enough (spread 110 to 146 ps), and it needs a smaller load step and finer banks for those modes (design notes).
     - rf at every corner (own stretch row group_delay_spread_stretch, at most 100 ps): 301 ps at tt, 237 to 313 ps elsewhere; model within 23 ps at tt (CI run of commit 83fd3e6).
   * - D7. MQC ran in triode, so VCAS followed VDDF, and at code 7 PD fell to about 0.2 V at ss_cold.
     - Medium
     - VCAS is set against VSS by a fixed 125 uA generator (MPC and MQC, pfet_01v8, into MC1 over R_CM). The mirror pfets are 12 um units of L = 1 um, and MR2 has six fingers.
     - lna_bias's own row saturation_margin (at least 50 mV, every current-carrying device of lna_bias and M1, codes 0 and 7): at least 135 mV at every corner and crossing. vcas_filter_tau at most 7.17 ns.
   * - D8. The tap strip under M1's source bus was local interconnect only (about 477 ohm to the ring), VCAS had no bypass in lna_core, and the bank MIMs' plate side on LGA was uncounted.
     - Low
     - The strip is strapped in metal1 with contacts along it (about 3.5 ohm), and CBYP (0.37 pF of MIM) bypasses VCAS to VSS inside lna_core. lna_input's plates face X and the switch nodes, and are counted (L9).
     - drc and lvs of lna_core and lna_input, and core_gain at every corner.
   * - D9. A slow part had 0.35 dB of gain reach above its trim target, so 0.2 nH on VSSC or an Lg 5 percent high made it fail the trim.
     - High
     - The board's tolerances are stated in the datasheet (Lg 8.7 nH within 5 percent, Q 25 to 35, VSSC 0.05 to 0.2 nH, with Lg later 8.4 nH by L10). Ls is 0.10 nH, and the trim target was 15.8 dB once the input loop was widened (15.3 dB since L11), which leaves supply rejection at ff_cold 0.95 dB above its own 30 dB row (attempts in the design notes).
     - board at every corner (own row board_trim_reach, at least 0.5 dB): the smallest reach is 0.78 dB (ss_hot and ss_cold, VSSC at 0.2 nH), 1.48 dB at tt and 1.98 dB at ff_cold (CI run of commit 83fd3e6). Every end trims.
   * - D10. The input match had no room for the gate inductor's tolerance: S11 reached -6.4 dB at ss with Lg 5 percent high.
     - Medium
     - Max mode's loop capacitance doubled to 1.67 pF (Cb 1.06 pF, C_max 0.61 pF) and Lg fell to 8.7 nH, so the MIM corner and Lg's 5 percent each move fewer ohms of the loop. S_byp went to 140 um and the bank switches to 30 um per pF, whose junctions at X had lowered the source side's real part. The banks grew to 0.21, 0.50 and 1.43 pF to keep their reach (design notes, attempt 5).
     - board at every corner (own row board_s11, at most -7 dB): -8.36 dB (ss_hot), -8.41 dB (ss_cold), -8.55 dB (ff_cold) and -9.96 dB (tt) at the worst end (CI run of commit 83fd3e6).
   * - D11. Decap ripple current lifted VSSO, leaving 6.0 dB of supply rejection in mode 3.
     - High
     - The MIM alone returns on two dedicated pins, tuned to their bonds.
     - rf at every corner (61f8bdd): at least 34.9 dB in every mode.
