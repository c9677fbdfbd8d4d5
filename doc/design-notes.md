# Design notes

Each entry is a failure met while the first cut was built, with its cause and the fix that is now in the sources.

## The kit's resistors ignore m=

The supply filter was first one res_high_po_5p73 device with mult=60 and m=60. VDDF sat at 1.27 V with 2.95 mA drawn, because ngspice 45 with the kit's combined tt library simulated a single 186 ohm segment. The kit's resistor subcircuit uses mult for mismatch only, and the m= on the instance was not applied. The MIM capacitor does honour m= (48 units gave 60.7 pF). Every parallel resistor is now its own device: R_f is 60 segments, the pad and load resistors two to four, each drawn as an xschem instance array (RF[59:0] and so on), which the netlist expands into separate devices.

## One bin of the kit's nfet fails its parameter check

A trim leg drawn as W=4 nf=2 L=1 stopped the operating point with "Dsub is negative" in BSIM4's parameter check, while W=2 nf=1 and W=8 nf=4 at the same length pass. The two-unit leg is two W=2 devices.

## Switch capacitance at X spoiled the input match

With 150 um of switch per pF of bank capacitance and a 200 um bypass, max-mode S11 was -3 to -4 dB whatever Lg and Ls were. RFIN saw 1.64 pF to ground: the junctions of every bank switch on X, and the gate oxide of the switches that are on, whose gates were AC-grounded by their drivers. Every RF switch now gets its gate through a 10 kohm res_high_po, so its gate follows the channel at 2.44 GHz, the bank switches are 60 um per pF and the bypass 150 um. RFIN then sees 0.83 pF, including the 0.2 pF pad.

## Pad capacitance moved the loop

With 0.2 pF of pad and ESD capacitance at RFIN, LGA, GATE and RFOUT, the planned Ls of 0.42 nH and Lg of 12 nH no longer matched. A scan of Ls, Cex and Lg at tt set Ls to 0.3 nH, Cex to about 0.2 pF and Lg to 10 nH (Q 30), which gives max-mode S11 of about -12 dB.

## A port at LGA switched the gate off

An impedance probe placed as an ngspice port at LGA tied LGA to 0 V DC, so the gate lost its bias through Lg and the probe read a bare capacitance. Probes on biased nodes go through a 100 pF DC block.

## Load step

The first load resistor (75 ohm with a 33 ohm pfet) gave a 7.0 dB load step, and 53 ohm gave 9.2 dB. The bank is 63 ohm in three segments, for 8.7 dB at tt.

## Output buffers of the control logic

sky130_fd_sc_hd__buf_4 needs about 4.7 ns to pull 1 pF up at tt, over the 2 ns that the logic is given. Every output of lna_ctrl has a buf_16 (2.03 ns at 1 pF). The RF switch gates load it with far less than 1 pF, and their 10 kohm feeds set the switch's own edge.

## Source resistor temperature in .noise

ngspice 45 takes a resistor's temp= as an offset from TNOM for its noise, so temp=16.85 put the 50 ohm source at 43.85 C. The noise bench sets dtemp to 16.85 C minus the corner temperature, which holds the source at 290 K at every corner. A strict expected failure in tests/test_measure.py keeps the temp= behaviour on record.

## Unused bank codes moved max mode in the re-measure

The rf bench re-measures a trimmed max-mode point at 27 C and 1.8 V and compares it with the table. At four of ten ff_cold mismatch samples it first differed by up to 0.08 dB and 0.5 degrees, and the bench stopped. The table row had the bank codes at 0 and the re-measure had them at their trimmed values. Every analog node's operating point agreed to 1 uV, and only inner nodes of the decoder cells differed, so the path from the unused codes into the RF response is not yet explained. The re-measure now uses the table row's own pins, which makes it a clean test of the draw, and the effect stays on record here. At tt the two agree to 1e-14 dB.

## Trapezoidal steps stalled at a mode edge

The first transient with the 5 kohm R_b stopped at 120 ns with "timestep too small" on LOAD_ONB, which drove the load switch's gate directly. The load switch now has a 10 kohm gate feed like the other switches, and the transient uses Gear integration. ngspice then wrote some breakpoints twice, which the demodulation refused as time that does not rise, so the bench keeps the last sample at each repeated time.

## Load step over corners

The load step spans 7.05 dB at ss_hot to 9.85 dB at ff_cold with a 68 ohm bank and a 100 um pfet. A 160 um pfet with an 80 ohm bank widened that span (6.94 to 10.09 dB), so the change to Z_D itself, and not the switch resistance, sets most of the spread. The 68 ohm bank stays, and the span is a margin to watch at extraction.

## R_b against the plan

The plan puts R_b near 2.5 kohm for a 6 ns gate time constant. At 2.5 kohm R_b was 0.24 of F - 1 at tt. At 5 kohm it is 0.13. Together with a 200 um bypass and a 60 um C_max switch, that took NF from 3.54 to 3.13 dB at tt and from 4.55 to 4.11 dB at ss_hot. The worst edge still settles in 6.0 ns at any corner, because the bleeds leave only the switches' charge injection on GATE.

## The leaf schematics were typed out

The six leaf blocks were first kept as device tables (xschem/src/NAME.cir), which a script typed out into xschem as grids of devices joined only by labels. Each leaf is now a schematic drawn in xschem, xschem/NAME.sch, and that drawing is its only source. Signal runs from left to right, supplies are at the top and ground at the bottom, and each size's reason is written beside its device. Parallel segments and units are instance arrays (RF[59:0], CF[47:0], RP2[3:0], MT1[1:0] and so on). Each bit row of the three input banks is drawn once as an instance list (S30,S20,S10) with list labels (EN3[0],EN2[0],EN1[0]), so those devices and nets keep their old names. The 48 decoupling units of lna_decap are 48 instances with MF=1 where the table had one device with MF=48. The two 2 pF filter capacitors of lna_bias keep MF=2.

Note that xschem's gnd.sym and vdd.sym are global labels, and each one adds a `.GLOBAL` line for its net to the netlist. Every ground symbol in these drawings sets `global=false`, so VSS stays a port of its block. Keep that attribute when you add one.

The comparison below was made before the repairs of the bias, the load and the extraction re-centring changed any size, so that it compares like with like.

### Check against the typed-out netlists

Before each table was removed, its netlist was written once more from the typed-out schematic and kept. The old and the new netlist of each block were then expanded into sorted lists of units, one entry for every device and every unit of its m, so that MF=48 gave 48 entries (MF was checked to equal m). An entry holds the model, the nets in pin order and the other parameters, with numbers compared as numbers (L=2.0 equals L=2). Instance names were left out. The drawings keep the internal net names, so nets were compared by name. The port order of each .subckt was compared as well. The comparison was run once with a throw-away script and is not kept as a test, because `make check` compares every netlist with a fresh xschem run.

| Block | Instance lines, old / new | Units compared | Result |
|---|---|---|---|
| lna_input | 58 / 58 | 14 nfet_01v8, 22 res_high_po_0p35, 8 res_high_po_5p73, 11 cap_mim_m3_1, 3 wire-load C | same |
| lna_output | 21 / 21 | 5 nfet_01v8, 4 res_high_po_0p35, 8 res_high_po_5p73, 2 cap_mim_m3_1, 2 wire-load C | same |
| lna_core | 4 / 4 | 2 nfet_01v8, 1 res_high_po_0p69, 1 cap_mim_m3_1 | same |
| lna_load | 6 / 6 | 1 pfet_01v8, 1 res_high_po_0p35, 3 res_high_po_5p73, 1 cap_mim_m3_1 | same |
| lna_bias | 19 / 19 | 12 nfet_01v8, 3 pfet_01v8, 2 res_high_po_0p35, 4 cap_mim_m3_1 units in two MF=2 devices | same |
| lna_decap | 61 / 108 | 60 res_high_po_5p73, 48 cap_mim_m3_1 | same |

Every device, size, parameter, connection and port order is unchanged. The netlists differ only in form:

- Array members are named with brackets. XRF1 to XRF60 are now XRF[59] to XRF[0], XRP1A and XRP1B are XRP1[1] and XRP1[0], and XMT1A and XMT1B are XMT1[1] and XMT1[0]. The noise groups of the rf bench take these names.
- lna_decap has 48 MIM instances in place of one MF=48 device.
- The lines come in drawing order.
- The `*.PININFO` comment gives I or O for ports drawn with ipin or opin, where every port was B.

The planted fault decap_short_rf now cuts the array in xschem/lna_decap.sch from RF[59:0] to RF[5:0]. Applied with `patch -p1` to a copy of the tree, `make netlists` there writes a lna_decap netlist with 6 segments and 48 MIM units.

## The bias trim did not trim

With a 16 dB target, every corner and all ten mismatch samples of the first cut picked BIAS 0, because max mode already had 17.04 dB at 2.45 GHz at code 0 at tt (27 C, 1.8 V). The codes moved the gain by only 1.5 dB from code 0 to code 7, while the corners at 27 C and 1.8 V spanned 0.9 dB at code 0 (ss 16.11, tt 16.83, ff 16.98 dB) and ten mismatch samples another 0.7 dB, so no target could keep every part off codes 0 and 7. Three changes make it trim:

- The DAC's reach is wider. The reference is 8 units and the base leg 4, so PD carries (4 + BIAS) / 8 of IREF and M1 3.0 mA at code 0 to 8.25 mA at code 7 (6.0 mA at code 4), where it was (8 + BIAS) / 12 of IREF, 4.3 to 8.1 mA.
- The replica tracks M1 over the corners (next entry).
- The target (arophase.trim.BIAS_TARGET_DB) sits between the highest code-0 gain and the lowest code-6 gain. On the extracted macro at 27 C and 1.8 V the max-mode gain at 2.45 GHz runs from 15.17 to 17.93 dB over the codes at tt, 14.58 to 17.33 dB at ss and 15.26 to 18.11 dB at ff (the re-centred sizes of the extraction entry, with the exploration deck), so the target is 16.3 dB, 1.0 dB above ff's code 0 and 0.9 dB below ss's code 6.

A part that cannot reach the target at code 7 now fails the trim with a message and a non-zero exit, where it silently got code 7 before.

| Corner | Codes before (BIAS, CAP1 to 3), schematic | NF before (dB), schematic | Codes after, extracted | NF after (dB), extracted |
|---|---|---|---|---|
| tt | 0, 4, 4, 4 | 3.13 | 2, 4, 1, 4 | 3.44 |
| ss_hot | 0, 5, 2, 2 | 4.11 | 3, 5, 5, 5 | 4.37 |
| ss_cold | 0, 5, 2, 2 | 2.63 | 3, 5, 5, 5 | 2.80 |
| ff_cold | 0, 4, 1, 1 | 2.41 | 2, 4, 1, 1 | 2.73 |

The after column is from `signoff sim signoff/arophase.toml rf --corner NAME` on the extracted macro. NF rises although the core now runs at 4.5 to 5.0 mA instead of 3.7 to 4.6 mA, because the drawn gate, source and drain add 3.55 ohm of estimated resistance. The mismatch samples' codes are in the mismatch record below.

## The replica drifted against M1 with the corner

The first replica was one finger of M1 (W = 5 um) at 40 to 1, diode-connected at V_DS = V_GS while M1 sits at VCAS - V_GS2. With M1 split into 2.5 um fingers and the replica into two (W = 5 um, nf = 2), M1 carried 45, 42, 37 and 59 times the replica's current at tt, ss_hot, ss_cold and ff_cold (code 0, each corner at its own supply and temperature, schematic). The kit's models do not scale the small device like the large one: at the same V_GS and V_DS, one finger of a W = 5 um, nf = 2 device carried 61.8 uA against 74.9 uA for a finger of M1 at tt, while W = 7.5, 10 and 20 um devices with 2.5 um fingers matched M1 within 1.5% at tt, ss and ff. The cause inside the models was not isolated. The replica is now four fingers (W = 10 um, 20 to 1) under MR2, a replica of M2 at M2's current density with its gate on VCR, so the replica's drain sits near M1's. The pfet mirror gives 3 times PD into the replica. The ratio became 20.1 to 21.2 at code 4 over the corners on the schematic, and 18.6 to 20.9 on the extracted blocks (lna_bias's own rows, with the core's estimated source and drain resistance).

## Load step over corners, again

The bank's res_high_po follows its corner and the lumped tank's loss does not, so the step spans about 2.8 dB over the corners whatever the bank's value, and only its centre can be set. On the schematic, 68 ohm (segments of 2.3 um) gave 7.05 to 9.89 dB, 2.6 um gave 6.80 to 9.60 dB, and 2.8 um (77 ohm) gave 6.64 to 9.41 dB. The extracted lna_load then added 8.9 ohm of switch contacts to the bank's path and moved the tank, and with 2.2 um segments the extracted macro gave 6.80 dB (ss_cold) to 9.64 dB (ff_cold), 0.36 dB under the limit. With 2.4 um segments it gives 6.64 to 9.45 dB, 0.64 and 0.55 dB inside. The bank path's resistance in spice/arophase.spice is the tt estimate (8.9 ohm) at every corner, and the kit's high and low values (13.4 and 5.2 ohm) would widen the span by about 0.15 dB at each end.

## Extraction moved the input loop and the tank below the band

With the four blocks extracted and the estimated resistances in place, max mode at tt peaked at 2.35 GHz, S11 reached -7.9 dB at 2.50 GHz, and the trim failed at ss because max mode no longer reached 16.9 dB at any code. The extracted core adds 37 fF from GATE to SRC beside Cex, 36 fF from GATE to VSS and 19 fF from GATE to M1D, and RSRC (0.78 ohm) appears at the input as a capacitive reactance of about R_src x omega_T / omega. The load adds about 56 fF at D. A scan on the extracted macro at tt (BIAS 2, exploration deck) gave:

| Tank (um) | Cex (um) | Cb (um) | S21 peak | S11 at 2.40, 2.44, 2.50 GHz (dB) |
|---|---|---|---|---|
| 14 | 10 | 17 | 16.04 dB at 2.35 GHz | -15.3, -11.5, -7.9 |
| 12.5 | 9 | 16 | 16.27 dB at 2.42 GHz | -15.8, -15.8, -10.8 |
| 12 | 8.5 | 15.5 | 16.37 dB at 2.44 GHz | -13.9, -16.1, -12.0 |
| 12 | 8 | 16 | 16.55 dB at 2.44 GHz | -13.8, -16.6, -12.6 |

The last row was taken. C_max and the bank bits keep their sizes, so that code 4 still equals C_max, and Cb carries the loop's change. The trim target moved to 16.3 dB with it (first entry).

## M1's gate resistance is 1.67 ohm, not 1 ohm

Contacting the 80 fingers of 2.5 um at both ends brings the fingers themselves to 0.84 ohm, as planned, but the licons on poly, the short necks between finger and bar and the metal1 bars add 0.83 ohm more. The value is placed as RGATE in spice/arophase.spice. In lna_core's own bench, RGATE, RSRC and RD together take 0.57 dB off the core's gain at tt.

## Problems met while drawing

- lna_core: for L under 0.26 um the nfet generator contacts the gates at alternate ends, so the script asks for heads on every finger (min_allc 0) and merges them into bars. The MIM generator always draws a bottom-plate via3 to metal4, so Cex is turned to keep it off the GATE link. Wide metal4 needs 0.4 um to other wide metal4 (met4.5b). Dummy poly first left floating nodes and is now part of the gate.
- lna_core: with metal2 over the full length of every strip, SRC to M1D was 56 fF and D to M1D 41 fF. Lifting each strip to metal2 only on its exit half brought them to 39 and 29 fF.
- lna_load and lna_core: a MIM's bottom-plate metal3 needs 1.2 um to other metal3 (capm.2b_a) and capm 1.34 um to unrelated metal3 (capm.11). Each resize of a MIM had to move the shapes around it.
- lna_bias: the resistors first landed near x = -2350 um because the script had not set `units microns`. Metal2 stubs flush with their via1 lacked end enclosure (met2.5).
- lna_decap: the first bench fed VDDA through 1 nH and 0.5 ohm, which made the 10 MHz capacitance reading meaningless (down to -40.6 pF), and a probe behind RBUSF read about 5% low. Both decap benches now feed VDDA from the source through RBUSA and probe the block's own VDDF pin.
- mk/layout.mk first named every block's target with one pattern holding two %, which make expands only once, so `make layout` failed after writing the GDS. Each block now gets its own rule.

## Observations on the bias block

MQC runs in triode at every corner: VCR sits 16 to 280 mV below VDDF and the diode stack takes 20 to 28 uA at tt and about 6 uA at ss_cold instead of half of PD's current, so VCAS follows VDDF at DC. A stack of two 40 um diodes brings VCR to 1.36 to 1.51 V but still leaves MQC in triode at ss_cold (VDDF 1.59 V), so the fix needs another VCAS generator. At code 7 PD falls to 0.43 V at tt and 0.18 V at ss_cold, and the nfet legs lose about 12% of their current at ss_cold. pfet mirror devices of L = 0.5 um raise PD to 0.28 V there. Neither is changed: every row holds at every corner and crossing, and the trim uses codes 2 and 3.

## Crossings of the ranges

`make crossings` runs each drawn block's own bench and the macro's rf bench once at four crossings that the specification's ranges allow, from the configurations in crossings/, which add these corners to the block's own configuration. All are on the extracted blocks, and the codes are trimmed at 27 C and 1.8 V at the crossing's process and R and C, as in production. Every binding row and every block row holds at every crossing, and no block stops working. The closest one is NF at ss with low R and C at 1.62 V and 105 C, 4.89 dB against 5 dB, where slow transistors run hot at low supply. That crossing also trims to the highest code of any run (BIAS 4). The NF stretch row is missed at both hot crossings (4.59 and 4.89 dB), as it is at ss_hot.

| Crossing | Core gain (dB) | Load step (dB) | M1 at codes 0 and 7 (mA) | Decap drop (mV), capacitance (pF) | Macro S21, NF, S11 (dB) | Macro steps (dB) | Phase spread (deg) | Codes (BIAS, CAP1 to 3) |
|---|---|---|---|---|---|---|---|---|
| x_slow_cold (ss, 1.62 V, -40 C, high R and C) | 16.02 | 6.30 | 2.70, 6.69 | 32.5, 71.7 | 16.36, 2.80, -9.72 | 6.64 to 8.56 | 6.74 | 3, 5, 5, 5 |
| x_fast_hot_low (ff, 1.62 V, 105 C, low R and C) | 17.14 | 8.13 | 2.94, 7.35 | 26.3, 57.1 | 14.15, 4.59, -9.92 | 7.66 to 8.77 | 7.26 | 2, 4, 1, 1 |
| x_ss_low_rc (ss, 1.62 V, 105 C, low R and C) | 16.46 | 7.73 | 2.82, 7.17 | 26.2, 57.1 | 14.44, 4.89, -8.12 | 7.58 to 8.73 | 10.09 | 4, 4, 1, 1 |
| x_ff_high_rc (ff, 1.98 V, -40 C, high R and C) | 17.55 | 6.84 | 3.11, 7.86 | 32.6, 71.7 | 17.33, 2.34, -10.78 | 6.83 to 8.47 | 6.26 | 2, 5, 5, 5 |

The load step here is lna_load's own bench, whose tank has no core on D (its row allows 5.4 to 9.3 dB), and the macro's steps are the rf bench's (6 to 10 dB).

## Mismatch record

`make mismatch` runs the rf bench with 30 fixed seeds at tt and at ff_cold on the extracted macro. Each sample's table is taken at 27 C and 1.8 V and trimmed by arophase.trim, as in production, and the same draw is then verified at the corner. tt has the largest phase spread of the four corners and ff_cold the largest untrimmed spread. CI keeps its ten samples at tt. The record below is the target's output (build/mismatch/record.md), copied as it was written.

### tt, 30 samples

| Seed | BIAS | CAP1 | CAP2 | CAP3 | Spread after trim (deg) | Untrimmed (deg) | S21 max (dB) | Result |
|---|---|---|---|---|---|---|---|---|
| 1 | 2 | 4 | 1 | 4 | 10.02 | 9.58 | 16.43 | met |
| 2 | 2 | 4 | 1 | 4 | 10.06 | 9.46 | 16.50 | met |
| 3 | 3 | 4 | 1 | 4 | 10.11 | 9.80 | 16.57 | met |
| 4 | 2 | 4 | 1 | 4 | 10.04 | 9.52 | 16.45 | met |
| 5 | 3 | 4 | 1 | 4 | 10.06 | 9.86 | 16.56 | met |
| 6 | 2 | 4 | 1 | 4 | 10.06 | 9.56 | 16.44 | met |
| 7 | 2 | 4 | 1 | 4 | 9.97 | 9.74 | 16.19 | met |
| 8 | 2 | 4 | 1 | 4 | 10.03 | 9.60 | 16.40 | met |
| 9 | 2 | 4 | 1 | 4 | 10.16 | 9.42 | 16.51 | met |
| 10 | 2 | 4 | 1 | 4 | 9.94 | 9.73 | 16.16 | met |
| 11 | 2 | 4 | 1 | 4 | 10.00 | 9.62 | 16.33 | met |
| 12 | 2 | 4 | 1 | 4 | 9.87 | 9.80 | 16.18 | met |
| 13 | 2 | 4 | 1 | 4 | 10.03 | 9.62 | 16.30 | met |
| 14 | 2 | 4 | 1 | 4 | 10.07 | 9.52 | 16.35 | met |
| 15 | 2 | 4 | 1 | 4 | 9.95 | 9.72 | 16.25 | met |
| 16 | 2 | 4 | 1 | 4 | 9.91 | 9.82 | 16.16 | met |
| 17 | 2 | 4 | 1 | 4 | 9.99 | 9.67 | 16.34 | met |
| 18 | 2 | 4 | 1 | 4 | 9.91 | 9.75 | 16.13 | met |
| 19 | 2 | 4 | 1 | 4 | 9.99 | 9.70 | 16.31 | met |
| 20 | 2 | 4 | 1 | 4 | 9.95 | 9.68 | 16.30 | met |
| 21 | 2 | 4 | 1 | 4 | 9.98 | 9.72 | 16.19 | met |
| 22 | 3 | 4 | 1 | 4 | 10.09 | 9.85 | 16.55 | met |
| 23 | 2 | 4 | 1 | 4 | 9.98 | 9.61 | 16.36 | met |
| 24 | 2 | 4 | 1 | 4 | 9.95 | 9.72 | 16.24 | met |
| 25 | 2 | 4 | 1 | 4 | 9.95 | 9.74 | 16.26 | met |
| 26 | 2 | 4 | 1 | 4 | 10.03 | 9.51 | 16.40 | met |
| 27 | 1 | 4 | 1 | 4 | 9.88 | 9.38 | 16.10 | met |
| 28 | 2 | 4 | 1 | 4 | 10.03 | 9.55 | 16.40 | met |
| 29 | 2 | 4 | 1 | 4 | 10.08 | 9.49 | 16.58 | met |
| 30 | 1 | 4 | 1 | 4 | 9.90 | 9.28 | 16.15 | met |

Spread after trim 9.87 to 10.16 (mean 10.00, sigma 0.07) deg, untrimmed 9.28 to 9.86 (mean 9.63, sigma 0.14) deg. BIAS codes chosen: 1, 2, 3; on code 0 or 7: 0. Samples over 20 deg: 0. Failed runs: 0.

### ff_cold, 30 samples

| Seed | BIAS | CAP1 | CAP2 | CAP3 | Spread after trim (deg) | Untrimmed (deg) | S21 max (dB) | Result |
|---|---|---|---|---|---|---|---|---|
| 1 | 2 | 4 | 1 | 1 | 10.02 | 15.69 | 17.30 | met |
| 2 | 2 | 4 | 1 | 1 | 10.08 | 15.41 | 17.37 | met |
| 3 | 2 | 4 | 1 | 1 | 9.33 | 16.21 | 16.91 | met |
| 4 | 2 | 4 | 1 | 1 | 9.97 | 15.61 | 17.31 | met |
| 5 | 2 | 4 | 1 | 1 | 9.18 | 16.37 | 16.90 | met |
| 6 | 2 | 4 | 1 | 1 | 10.02 | 15.68 | 17.32 | met |
| 7 | 2 | 4 | 1 | 1 | 9.55 | 16.12 | 17.02 | met |
| 8 | 2 | 4 | 1 | 1 | 9.83 | 15.81 | 17.26 | met |
| 9 | 2 | 4 | 1 | 1 | 10.26 | 15.46 | 17.40 | met |
| 10 | 2 | 4 | 1 | 1 | 9.55 | 16.14 | 16.96 | met |
| 11 | 2 | 4 | 1 | 1 | 9.89 | 15.81 | 17.19 | met |
| 12 | 2 | 4 | 1 | 1 | 9.39 | 16.16 | 17.00 | met |
| 13 | 2 | 4 | 1 | 1 | 9.85 | 15.86 | 17.15 | met |
| 14 | 2 | 4 | 1 | 1 | 9.81 | 15.70 | 17.20 | met |
| 15 | 2 | 4 | 1 | 1 | 9.67 | 15.99 | 17.09 | met |
| 16 | 2 | 4 | 1 | 1 | 9.48 | 16.21 | 17.00 | met |
| 17 | 2 | 4 | 1 | 1 | 9.66 | 15.96 | 17.18 | met |
| 18 | 2 | 4 | 1 | 1 | 9.43 | 16.14 | 16.94 | met |
| 19 | 2 | 4 | 1 | 1 | 9.71 | 16.05 | 17.14 | met |
| 20 | 2 | 4 | 1 | 1 | 9.63 | 15.93 | 17.13 | met |
| 21 | 2 | 4 | 1 | 1 | 9.63 | 16.07 | 17.02 | met |
| 22 | 2 | 4 | 1 | 1 | 9.31 | 16.35 | 16.88 | met |
| 23 | 2 | 4 | 1 | 1 | 9.72 | 15.82 | 17.20 | met |
| 24 | 2 | 4 | 1 | 1 | 9.53 | 16.08 | 17.07 | met |
| 25 | 2 | 4 | 1 | 1 | 9.61 | 16.07 | 17.08 | met |
| 26 | 2 | 4 | 1 | 1 | 9.84 | 15.62 | 17.26 | met |
| 27 | 1 | 4 | 1 | 1 | 9.33 | 15.36 | 16.96 | met |
| 28 | 2 | 4 | 1 | 1 | 9.87 | 15.68 | 17.25 | met |
| 29 | 1 | 4 | 1 | 1 | 9.18 | 15.49 | 16.90 | met |
| 30 | 1 | 4 | 1 | 1 | 9.37 | 15.10 | 16.99 | met |

Spread after trim 9.18 to 10.26 (mean 9.66, sigma 0.27) deg, untrimmed 15.10 to 16.37 (mean 15.87, sigma 0.31) deg. BIAS codes chosen: 1, 2; on code 0 or 7: 0. Samples over 20 deg: 0. Failed runs: 0.

## Every row, schematic and extracted

The extracted columns are from `signoff run signoff/arophase.toml` (lna_core, lna_load, lna_bias and lna_decap extracted with their estimated wiring resistance, the other blocks from their schematics). The schematic columns are from `signoff sim signoff/arophase.toml BENCH --corner NAME --schematic` with the same sizes and the same estimated resistances in spice/arophase.spice, but no layout capacitance, because the drawn blocks carry no wire loads in their schematics. Each column uses the codes that the trim chose on its own netlist. The model, logic and flow rows have no bench yet and are open in signoff/pending.

| Row | tt extracted | tt schematic | ss_hot extracted | ss_hot schematic | ss_cold extracted | ss_cold schematic | ff_cold extracted | ff_cold schematic |
|---|---|---|---|---|---|---|---|---|
| Trimmed BIAS, CAP1 to 3 | 2, 4, 1, 4 | 2, 4, 0, 1 | 3, 5, 5, 5 | 2, 4, 1, 1 | 3, 5, 5, 5 | 2, 4, 1, 1 | 2, 4, 1, 1 | 4, 4, 0, 0 |
| s21_max (dB) | 16.37 | 15.43 | 14.84 | 14.77 | 16.36 | 16.65 | 17.23 | 16.35 |
| nf_max (dB) | 3.44 | 3.63 | 4.37 | 4.49 | 2.80 | 2.83 | 2.73 | 2.84 |
| s11_max (dB) | -12.92 | -5.73 (missed) | -9.83 | -7.70 | -9.72 | -7.88 | -8.96 | -4.18 (missed) |
| psrr (dB) | 40.1 | 39.2 | 40.3 | 39.4 | 41.7 | 41.0 | 40.3 | 39.6 |
| gain_step_min (dB) | 7.56 | 7.05 | 6.69 | 6.86 | 6.64 | 6.91 | 7.92 | 7.52 |
| gain_step_max (dB) | 8.52 | 8.92 | 8.80 | 8.62 | 8.56 | 8.29 | 9.45 | 10.35 (missed) |
| phase_spread (deg) | 10.00 | 10.11 | 7.93 | 5.98 | 6.74 | 6.65 | 9.79 | 8.23 |
| stability_k | 4.79 | 5.45 | 8.04 | 9.85 | 6.37 | 7.50 | 3.06 | 3.37 |
| stability_delta | 0.959 | 0.958 | 0.961 | 0.961 | 0.960 | 0.959 | 0.955 | 0.955 |
| idd_max (mA, tt row) | 4.56 | 4.56 | 5.06 | 4.41 | 4.79 | 4.20 | 4.86 | 6.25 |
| mode_settle (ns) | 5.10 | 5.19 | 5.95 | 5.97 | 5.62 | 5.53 | 4.75 | 5.11 |
| main_function (dB) | 0.45 | 0.79 | 1.23 | 1.06 | 1.24 | 0.92 | 1.26 | 2.31 (missed) |
| main_function_typical (deg, tt row) | 8.67 | 8.33 | 2.20 | 1.94 | 2.55 | 3.45 | 5.56 | 4.53 |
| vdda_drop (mV) | 29.4 | 29.4 | 34.1 | 34.1 | 32.5 | 32.5 | 25.1 | 25.1 |
| vdda_decap (pF) | 64.2 | 60.8 | 71.7 | 68.3 | 71.7 | 68.3 | 57.1 | 53.7 |
| phase_untrimmed_stretch (deg) | 9.61 | 20.03 | 7.55 | 14.62 | 8.75 | 12.22 | 15.81 | 26.58 |

The sizes were re-centred on the extracted macro (tank 12 um, Cex 8 um, Cb 16 um, bank segments 2.4 um), so the schematic is now off centre: without the 37 fF beside Cex, the 56 fF at D and the rest of the layout's capacitance, its input loop and tank sit above the band, and S11 misses at tt and ff_cold, the load step at ff_cold and the transient step at ff_cold. Every row holds on the extracted macro, which is what the sign-off simulates. Before the layout, with the first sizes (tank 14 um, Cex 10 um, Cb 17 um, segments 2.8 um, no estimated resistance), the schematic's load step spanned 6.64 dB at ss_hot to 9.41 dB at ff_cold in the rf bench at those two corners.
