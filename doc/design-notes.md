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

sky130_fd_sc_hd__buf_4 needs about 4.7 ns to pull 1 pF up at tt, over the 2 ns that the logic is given, so every output of lna_ctrl first had a buf_16 (2.03 ns at 1 pF). Sixteen buf_16 cells are 704 transistors, more than the rest of the macro's transient, and only IN_PAD and OUT_PAD drive their switch gates directly. The other fourteen outputs reach their gates through the 8.8 kohm feed of each switch, which sets the switch's edge. Those outputs now have a buf_6 and the two pad enables keep their buf_16 (312 transistors in all). In tests/test_ctrl.py, with 1 pF behind an 8 kohm feed, a buf_4 left the pin outside 10 percent of VDD for 2.9 ns on a rising edge, and a buf_6 settles it within 2 ns. The worst output over the twelve mode changes settles in 1.62 ns.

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

## The cascode bias ran in triode

MQC ran in triode at every corner: VCR sat 16 to 280 mV below VDDF and the diode stack took 20 to 28 uA at tt and about 6 uA at ss_cold, so VCAS followed VDDF at DC. At code 7 PD fell to 0.43 V at tt and 0.18 V at ss_cold, and the nfet legs lost about 12% of their current there. With the drawn lna_bias, the margin V_DS - V_DSAT of the worst device (MQC) was -229 mV at tt, -307 at ss_hot, -252 at ss_cold and -122 at ff_cold.

VCAS has a narrow window: M1 needs V_DS - V_DSAT of at least 50 mV, and the generator's own pfet needs the same under VDDF, which left about 1.23 to 1.44 V at ss_hot, code 7. The generator went through these attempts, each run with lna_bias's mirror bench at its four corners and crossings:

- A narrow diode fed from PD. M1 and MR went negative at x_fast_hot_low and MQC reached 0 mV at ss_hot, because the narrow device's threshold spread over the corners is wider than the window and its voltage moved with the trim code.
- A single wide diode. It drifted 0.12 V from ss_cold to ss_hot and left M1 short at ss_cold.
- A fixed current into a wide diode over R_CM, with low-threshold pfets. It held every margin, but the specification allows only nfet_01v8 and pfet_01v8, so it was rebuilt.
- The same with pfet_01v8. A straight swap left PD at 0.21 V and the trim legs 44 mV of margin at ss_cold. Mirror units of 12 um (L = 1 um) lower V_SG to 1.30 V there, PD sits at 0.32 V and the legs keep 152 mV. Mirror units of L = 0.5 um raised the replica current by channel-length modulation (M1 4.18 mA at ff_cold, code 0), so L stays 1 um.

The generator now copies 125 uA (MQC, five times MPC) into MC1 over R_CM, because at four times the VCAS filter's time constant reached 7.9 ns against the 8 ns row. VCAS sits at 1.21 V (ff_cold) to 1.36 V (ss_hot), and the smallest margin is 135 mV (MQC at ss_hot). A W = 4, nf = 2 nfet in the first generator failed the kit's parameter check, as the trim leg had before, so MBC is two W = 2 devices. The lower VCAS holds M1 at 0.28 to 0.41 V of V_DS instead of about 0.7 V, which costs about 0.35 dB of core gain at equal current, and the trim now picks BIAS 3 at tt and 5 at ss.

While drawing, the replica bar's contact rows first sat 0.1 um in from the generator's 0.08 um head contacts (mcon.2), metal lines ended within 0.02 um of their vias (met2.5, via.5a), and LVS kept MR2's dummies as a device until their gate, source and drain were all tied to VRD. The tap strap under M1's source bus crosses the gate straps' metal1, which has a window there and bridges it on metal2 to metal4.

## MOS capacitance under the decap

In the supply filter, VDDF/VDDA at 2.44 GHz was -10.6 dB and VDDF reached D with 8.9 dB of gain through the tank, so the filter was the element to improve. Raising R_f from 60 to 52 segments gave about 1.2 dB. 100 pF of ideal capacitance on VDDF gave 7.8 dB. 63 nfet_01v8 capacitor units (L = 2 um) under the whole MIM gave 39.7 to 42.2 dB at the pin with the old single ground, but Magic extracts each of their 630 fingers as a device, which doubled the transient's run time (594 s against 296 s at tt). The filter then kept 36 units (115 pF) under the MIM's lower half. They were taken out again when the filter moved to ground pins of its own, because they pulled its resonance with those pins' down-bonds below the band (Supply ripple in the attenuated modes, below).

## A shared ground made supply ripple and stability hang on the board

Every bench first tied the macro's VSS straight to the board. With 0.1 nH from VSS to the board and everything returned on VSS, supply rejection at the VDDA pin fell from 27.5 dB to 15.0 dB at tt (rf bench, BIAS 2), under the specification's 20 dB. The ripple current that the decap returns, about 0.3 A per volt at the pin at 2.44 GHz, lifted VSS by 0.45 of the pin's ripple, and the output network and the tank, which return on VSS, carried that lift to RFOUT.

The fix went through four steps, each an exploration deck of the extracted macro at tt in max mode at BIAS 7, with every other pin through 0.1 nH:

| Grounds | PSRR at the pin (dB) | Lowest K, 0.1 to 10 GHz | Lowest K with 0.5 nH on VSS |
|---|---|---|---|
| all on VSS | 15.0 | 2.89 | |
| Ls on its own pin, decap on another, the rest on VSS | 34.3 | 1.08 | |
| as above, tank on the decap's pin | 47.4 | 1.72 | -0.03 |
| as above, output block on the decap's pin | 39.3 | 3.72 | 1.05 |
| as above, core and bias on the Ls pin | 39.6 | 6.29 | 3.42 |

A separate Ls return alone also failed: with the tank on VSS, the drain current crossed both down-bonds, and at 0.5 nH on VSS the part missed its trim target at ff_cold. The last row was taken. The macro then had three ground pins, VSS (input block and logic), VSSC (core, bias and the Ls return) and VSSO (tank, output network and supply filter), each with its own down-bonds. The supply filter has since moved to two pins of its own (next section). The drain current then closes through VSSC and VSSO only, and the input loop shares no down-bond with the output. With the bias block on VSSC, M2's gate and M1's substrate sit on the ground that M1's source returns to. Note that the substrate joins the three grounds through its own resistance, which no run models.

## The wiring estimates counted the diffusion contacts twice

RSRC, RD and RLOADW held the diffusion licons on top of the MOS models' rdsw. Read with showmod at tt, rdsw is 66.0 ohm um for M1's and M2's bin (source and drain together, wr = 1) and 547.9 ohm um for the load switch's pfet bin. A drawn nfet licon row is 66 ohm um and a pfet row 209 ohm um. The nfet model thus holds one of a finger's two rows, and the pfet model both. RSRC and RD now keep half of their licons (0.46 and 0.66 ohm at tt, against 0.78 and 1.10), and RLOADW keeps none (0.77 ohm, against 8.9). Every estimate is written as its parts, each scaled by the kit's own corner parameter and given the kit's temperature coefficient, so it follows the res corner and the temperature in every bench.

## The load step could not keep 0.5 dB of margin at both ends

The aim was at least 0.5 dB between the load step and each limit (6 and 10 dB) at every corner, extracted. Three attempts were recorded, each from `signoff sim signoff/arophase.toml rf --corner NAME` at the four corners:

| Attempt | Bank segments | Lowest step (dB) | Highest step (dB) | Spread (dB) |
|---|---|---|---|---|
| Estimates without the licons, old bias | 2.4 um | 7.09 (ss_cold) | 9.75 (ff_cold) | 2.66 |
| Longer segments, old bias | 2.8 um | 6.75 (ss_cold) | 9.46 (ff_cold) | 2.71 |
| Same, new cascode bias | 2.8 um | 6.28 (ss_cold) | 9.27 (ff_cold) | 2.99 |
| Shorter segments, new cascode bias | 2.5 um | 6.43 (ss_hot) | 9.57 (ff_cold) | 3.15 |

2.5 um was kept, with 0.43 dB of margin at each end. The spread widened for two reasons. With the switch's licons gone from RLOADW, nearly all of the bank's resistance is res_high_po, which moves with the res corner while the tank's loss does not. The new cascode bias (D7) holds M1 at a lower V_DS and draws slightly less current at a given code, so the slow corners trim to BIAS 5 instead of 3, and there the step reads about 0.4 dB lower. Raising VCAS by 70 mV in an exploration deck moved the sum of steps 1 and 2 by under 0.01 dB at ss_cold and ff_cold, so the cascode's output resistance is not the cause. A length change only shifts the whole span, so the 0.5 dB margins need a bank whose resistance tracks the tank's loss, which is left open.

## The model could not trim at ss_hot

The model bench trimmed the model at the corner's own supply and temperature. With the new grounds, max mode at ss_hot reaches only 16.22 dB at 2.45 GHz at BIAS 7 at 105 C and 1.62 V (transistors), under the 16.3 dB target, so the model's trim failed and the bench stopped. Re-tuning Lg and L_load moved that figure by under 0.05 dB, because the band at ss_hot peaks at only 16.4 dB. The target is met at 27 C and 1.8 V, where production trims, so the model bench now does the same: it fits a model from block runs at 27 C and 1.8 V at the corner's process, trims that model on its tester table, and fits the corner's model with its banks at that BIAS. At ss_hot the model then picks BIAS 3, CAP 4, 5, 5, as the transistors do, and agrees within 0.085 dB.

## Trim reach on the stated board

The board's tolerances (Lg 5 percent either way, Lg at Q 25, VSSC's down-bonds from 0.05 to 0.2 nH) were put into benches/board.py, which trims each end at 27 C and 1.8 V. Reach is max mode at 2.45 GHz at BIAS 7 less the trim target. With Ls at 0.15 nH and the 16.3 dB target, a slow part had 0.35 dB of reach on the nominal board, -0.15 dB with Lg 5 percent high and -0.46 dB with 0.2 nH on VSSC, so it failed the trim on both (`signoff sim signoff/arophase.toml board --corner ss_cold` on d93af72, extracted). Current does not buy the missing gain, because above code 4 the stage's transconductance is set by its degeneration. The ss, tt and ff tables at 27 C and 1.8 V are alike for both slow corners, so ss_cold stands for both below.

| Attempt | Target (dB) | Ls (nH) | Smallest reach, ss (dB) | Smallest reach, tt (dB) | ff_cold BIAS | psrr at ff_cold (dB) |
|---|---|---|---|---|---|---|
| 1. As signed off | 16.3 | 0.15 | -0.46 (VSSC 0.2 nH) | 0.22 | 2 | 31.4 |
| 2. Ls lowered | 16.3 | 0.10 | -0.11 (VSSC 0.2 nH) | | | |
| 3. Target lowered | 15.2 | 0.15 | 0.64 | 1.32 | 0 | 30.06 |
| 4. Target between | 15.3 | 0.15 | 0.54 | 1.22 | 1 | 30.95 |
| 5. Both, kept | 15.5 | 0.10 | 0.68 | 1.39 | 0 | 30.47 |

Attempts 2 to 5 come from tables of the extracted macro with the exploration deck and from `signoff sim ... rf` and `board` at the corner named. The target is the only lever that moves the reach by a full decibel, and its cost is supply rejection at ff_cold: a fast part sits at a low code, its S21 falls, and psrr at the pin, which is S21 over the supply's gain to RFOUT, falls with it, towards its own 30 dB row. With Ls alone at 0.15 nH the two margins cannot both exceed 0.1 dB, because ff's code-0 gain (15.26 dB) lies only 0.58 dB below ss's top-code gain on the worst board. Lowering Ls to 0.10 nH raises the top codes by 0.35 dB at ss and code 0 by 0.38 dB at ff, and the 15.5 dB target then leaves 0.68 dB of reach at ss and 0.47 dB of psrr margin at ff_cold. NF at ss_hot rises from 4.49 to 4.61 dB, because a slow part now trims to BIAS 2 instead of 5 (at ss_hot the NF falls only 0.26 dB from BIAS 1 to BIAS 5). With the lower degeneration, VSSC's down-bonds are a larger part of it (0.1 of 0.24 nH), which the ground sweep below records.

The widened input loop (next section) and the 10.3 kohm R_b raised the gain at every code, and at tt code 0 reached 15.49 dB at 27 C, so typical parts straddled the 15.5 dB target: 13 of 30 samples of `make mismatch` at tt trimmed to BIAS 0. The target is now 15.8 dB, which puts a typical part on BIAS 1 with 0.31 dB to spare. The smallest reach on the stated board is then 0.78 dB (ss, 0.2 nH on VSSC), and a fast part still trims to code 0, whose gain at ff is 15.93 dB (`signoff sim signoff/arophase.toml board` and `rf` at each corner, commit 798b3a3).

## Match against the gate inductor's tolerance

With Lg 5 percent off its value, max-mode S11 misses -7 dB at two opposite ends: -6.2 dB at 2.50 GHz at ss_cold with Lg high, and -5.9 dB at 2.40 GHz at ff_cold with Lg low (board bench, commit 71af3ec, extracted). The impedance at RFIN shows why. Across the band its real part runs from 21 ohm (ff_cold, Lg low, 2.40 GHz) to 72 ohm (ss_cold, Lg high, 2.45 GHz), with -16 to -62 ohm of reactance. Lg and the two 0.2 pF pads at LGA and GATE form a pi that lifts the gate's real part (about 10 ohm beside the GATE pad) by about 5, so 7.7 ohm of reactance from 5 percent of Lg moves the real part at RFIN by about 30 percent. Four changes of the loop's centre were tried first, each at ss_cold and ff_cold with the trim at the target of its row:

| Attempt | Worst S11, ss_cold (dB) | Worst S11, ff_cold (dB) |
|---|---|---|
| As signed off (Lg 10 nH, Cb 16 um, Ls 0.15 nH, target 16.3 dB) | -6.30 (Lg high) | -6.19 (Lg low) |
| 1. Lg 9.5 nH | -8.41 (Lg low) | -4.45 (Lg low) |
| 2a. Cb 18 um (target 15.3 dB) | -5.63 (Lg high) | -7.97 (Lg low) |
| 2b. Cb 20 um (target 15.3 dB) | -5.10 (Lg high) | -7.86 (Lg high) |
| 3a. Ls 0.10 nH | -6.15 (Lg high) | -5.95 (Lg low) |
| 3b. Ls 0.20 nH (target 15.0 dB) | -6.52 (Lg high) | -5.88 (Lg low) |
| 4a. Lg 9.1 nH, Cb 19 um (Ls 0.10 nH, target 15.5 dB) | -9.30 (Lg low) | -4.80 (Lg low) |
| 4b. Lg 8.2 nH, Cb 22 um (Ls 0.10 nH, target 15.5 dB) | -6.61 (Lg low) | -3.93 (Lg low) |
| 4c. Lg 8.2 nH, Cb 24 um (Ls 0.10 nH, target 15.5 dB) | -7.64 (Lg low) | -4.53 (Lg low) |

Attempts 1 to 4 each moved one part at a time, with Lg on a coarse grid, so they found only ends that fail in turn. Attempt 5 split the macro into a four-port (ports at RFIN, LGA, GATE and RFOUT, Lg left out) at every corner and BIAS code, closed Lg around it in Python at 0.1 nH steps, and trimmed each board end on the closed network, which takes seconds instead of a bench run. The impedances that it gives explain the spread. Looking from LGA towards the source, the loop sees about 17 ohm in series with 63 to 72 ohm of capacitive reactance (ss to ff), and looking towards the gate, 8 ohm with 84 to 89 ohm (GATE pad included). At ss both capacitances are high, so the loop's reactance sits 6 ohm above resonance, and at ff 7 ohm below it, against a loop resistance near 30 ohm. Lg's 5 percent adds 7.7 ohm, and the band's edges another 6 ohm, so the worst ends reach about 15 ohm, about where S11 crosses -7 dB.

The cure is a smaller reactance on both sides of the same resistance. A larger series capacitance needs less Lg, so the MIM's 11.5 percent corner and Lg's 5 percent each move fewer ohms, and the band edges move less. Max mode's loop capacitance went from 0.81 to 1.67 pF and Lg from 10 to 8.7 nH (a common 0402 value). The four-port showed two more terms. The switch junctions at X lower the source side's real part, so S_byp went from 200 to 140 um (5.6 ohm on) and the bank switches from 60 to 30 um per pF, which gained about 1 dB of worst-case S11. Lg's loss also falls with its value, by 13 percent.

| Attempt 5 (macro as committed) | Worst S11, ss_cold (dB) | Worst S11, ss_hot (dB) | Worst S11, ff_cold (dB) | Worst S11, tt (dB) | Smallest reach (dB) |
|---|---|---|---|---|---|
| Lg 8.7 nH, Cb 1.06 pF, C_max 0.61 pF, S_byp 140 um | -8.46 (Lg high) | -8.65 (Lg high) | -8.97 (Lg low) | -10.06 (Lg high) | 0.93 (ss, VSSC 0.2 nH) |

These figures come from `signoff sim signoff/arophase.toml board` at each corner on the macro as committed, with lna_core, lna_load, lna_bias and lna_decap extracted and lna_input as its schematic.

The larger loop capacitance is paid for in the banks. A bank's phase moves with the reactance that it switches, delta X = delta C / (omega C^2), so at twice the capacitance the same phase needs about four times the bank. Cb (1.06 pF) is the loop at code 0, where each bank reaches +12 degrees at tt, and each bank now switches 0.21, 0.50 and 1.43 pF (2.14 pF in all, 0.97 pF before), which reaches about -12 degrees at code 7. The three banks share these weights. Parallel binary bits cannot give even phase steps over the 3 to 1 capacitance range that the reach needs, because the same LSB moves the reactance about 9 times more at code 0 than at code 7, so the largest step at tt is still about 7 degrees and D5 stays open. The lower loop Q helps the trim elsewhere: the trimmed spread fell from 7.57 to 5.40 degrees at tt and from 12.48 to 8.28 degrees at ff_cold (rf bench on the same build, without samples), and NF at tt from 3.55 to 3.08 dB, because Lg's loss and the loop's voltage gain both fell.

## Phase steps of the banks

A bank's bits hang in parallel between X and LGA, so the loop capacitance is Cb plus the sum of the bits that are on, and its reactance 1 / (omega C) is not linear in the code. A step of the same bit moves the reactance by delta C / (omega C^2), so over a bank that spans C to 3 C the LSB's step at code 0 is about 9 times its step at code 7. The rf bench now prints each attenuated mode's phase against max mode at all eight codes at 2.44 GHz, the largest step between neighbouring codes (bank_step_max_deg, own stretch row at most 3.5 degrees) and whether the bank is monotonic.

| Attempt | Bits (pF) | Monotonic | Largest step at tt (deg) | Reach at tt, codes 0 and 7 (deg) |
|---|---|---|---|---|
| 1. As signed off before the match was widened | 0.12, 0.57, 0.28 | no | 23.3 | +24.6, -18.9 (mode 1) |
| 2. One set for the three banks, chosen on the phase curves for the evenest steps with +-12 degrees of reach | 0.21, 0.50, 1.43 | yes | 7.0 | +15.9, -10.5 (mode 1) |
| 3. Each bank sized for its own mode on the same curves | 0.21, 0.48, 1.39 / 0.15, 0.36, 0.89 / 0.20, 0.46, 1.24 | yes | 5.5 to 7 | |

Attempt 1 is from the rf bench at tt on the macro before commit 0844fd2, attempts 2 and 3 from the exploration deck at tt with the trimmed codes (BIAS 1) and the bank bits switched in turn. Attempt 2 is built. Its steps at tt run 6.4, 5.8, 3.3, 6.9, 1.4, 1.5 and 1.0 degrees from code 0 to 7. The 3.5 degree target needs seven equal reactance steps of about 5.9 ohm, which no three parallel binary bits give over this span. Two circuits would: a thermometer bank of seven units per mode, each unit sized for one equal step (0.11 to 0.72 pF), which needs lna_ctrl to decode each CAP bus into seven enables, or bits that each short a series capacitor, whose reactance adds linearly but which need 3.3 to 13 pF per bit in the loop. Neither is built yet, so bank_step_stretch stands printed and missed.

The trimmed spread (own stretch row phase_spread_stretch, at most 5 degrees) follows the banks and the loop:

| Attempt | tt (deg) | ss_hot (deg) | ss_cold (deg) | ff_cold (deg) | Run |
|---|---|---|---|---|---|
| 1. Banks of 0.12, 0.57 and 0.28 pF on the 0.81 pF loop | 7.32 | 8.95 | 7.24 | 12.48 | CI of commit 7ee7f3d |
| 2. Banks of 0.21, 0.50 and 1.43 pF on the 1.67 pF loop, R_b 10 kohm, 15.8 dB target (built) | 5.53 | 7.24 | 6.84 | 8.63 | CI of commit 83fd3e6 |
| 3. Banks sized for each mode on the 1.67 pF loop, R_b 5 kohm | 6.12 | 6.01 | 6.10 | 7.81 | rf bench on an exploration copy (Cb 1.10 pF, C_max 0.56 pF) |

The rf run of attempt 3 is `signoff sim signoff/arophase.toml rf --corner NAME --samples 0`. At tt the spread of attempt 2 sits on the tilt of modes 2 and 3 (about +-5 degrees across the band against max mode, the next section), not on the bank step, because no code can remove a slope. Attempt 3 moves the corners by up to 1.2 degrees either way for a schematic of nine branch rows instead of three, so it was not taken. The 5 degree target waits for the group delay to be matched.

## Group delay across the modes

The rf bench prints each mode's group delay at the trimmed codes, from a least-squares line through the unwrapped phase of S21 at the 11 band points, and the largest difference between modes (own stretch row group_delay_spread_stretch, at most 100 ps). In the CI run of commit 83fd3e6 at tt, max mode carries 850 ps, mode 1 774 ps and modes 2 and 3 571 and 548 ps, so the spread is 301 ps, 9 cm of path (313, 305 and 237 ps at ss_hot, ss_cold and ff_cold). The model bench prints the same figures for the fitted model, which lies within 23 ps of the transistors in every mode at tt and within 63 ps at ff_cold.

The shares were found at tt on the exploration deck (BIAS 1, CAP 3, 2, 3) by holding one element of a mode in its max-mode state:

| Element | Delay it removes (ps) |
|---|---|
| Load bank, mode 2 with the bank held off | 170 |
| Input pad and bank against bypass and C_max (mode 1 against max mode) | 72 |
| Output pad (mode 3 against mode 2, both without the load bank) | 46 |
| Co_x | 8 |

The load bank lowers the resistance at D by 8 dB, and a parallel tank's delay at resonance is 2RC, so it falls with the resistance. Three ways of adding the delay back were tried at tt:

| Attempt | Result |
|---|---|
| 1. A resistor from X to VSS in modes 2 and 3 (150, 80, 50 ohm), which lowers the source resistance that the input loop sees | mode 2 gains 29 to 56 ps and loses 1.2 to 2.7 dB. The pad's source resistance hardly sets the loop's Q in these modes |
| 2. Less output coupling or a detuned tank (Co 15, 12 and 9 um, L_load 3.6 to 4.4 nH) | a smaller Co removes max mode's delay (879, 760 and 634 ps) but with its gain (15.4, 11.8 and 5.8 dB), and mode 2 stays near 570 ps. Detuning leaves the spread at 270 to 298 ps and moves modes 2 and 3 by about 10 degrees for 10 percent of L_load |
| 3. A MIM from X to VSS through a 60 um switch, on in modes 2 and 3 (1.0, 1.5 and 2.0 pF) | the spread falls to 146, 117 and 115 ps, and mode 2's tilt against max mode from +-5.0 to +-2.1 degrees. Modes 2 and 3 lose 1 to 3 dB and move 18 to 27 degrees behind max mode, past what their banks reach (code 0 gives -1 to -6 degrees). With Cb lowered to 0.75 and 0.80 pF and C_max raised to keep max mode at 1.67 pF, the banks reach back and the spread is 110 and 144 ps, but mode 2 lies 10.6 and 9.4 dB under mode 1, against the 10 dB step limit, and the banks of modes 2 and 3 step up to 15 degrees |

Attempt 3 is the only one that moves the delay by the amount needed. The shunt capacitance transforms the pad's 50 ohm down, which raises the input loop's Q in those modes. It is not built, because it needs three more changes at once: a smaller load step in lna_load to give back the gain step, banks of their own for modes 2 and 3 with a finer LSB, since the raised loop Q steepens their phase, and an element of its own for mode 1's 72 ps. An RC network cannot take its place, because a first-order section delays at most 1 / (2 omega), 33 ps at 2.44 GHz. Until then group_delay_spread_stretch stands printed and missed, and the tilt of modes 2 and 3 (about +-5 degrees at tt) sets the floor of the trimmed spread, which is why phase_spread_stretch (at most 5 degrees) is missed by about 0.5 degree at tt.

## Noise figure at typical

At tt the noise shares of F - 1 (rf bench, the macro after commit 0844fd2) were 0.26 for Lg's loss, 0.13 for the bypass switch, 0.10 for R_b, 0.05 for the C_max switch and 0.03 for M1's poly gate, with nf_max 3.08 dB. R_b was 5 kohm on the drawn 0.69 um wide resistor. The same 9.4 um length at 0.35 um width gives 10.3 kohm, which halves its share, and lna_core's layout keeps its footprint and passes DRC and LVS. The bypass switch was tried at 100, 120, 140 and 170 um, and the C_max switch at 60 and 100 um:

| Change at tt | nf_max (dB) |
|---|---|
| As after commit 0844fd2 (S_byp 140 um, C_max switch 60 um, R_b 5 kohm) | 3.08 |
| S_byp 100 um | 3.21 |
| S_byp 120 um | 3.13 |
| S_byp 170 um and C_max switch 100 um | 3.13 |
| C_max switch 100 um | 3.07 |
| R_b 10.3 kohm | 2.95 |

The bypass switch's junctions at RFIN and X cost more noise through the match than its resistance saves above 140 um, and below it the resistance dominates. R_b at 10.3 kohm is kept, and mode settling at tt moved only from 4.28 to 4.30 ns. In the CI run of commit 83fd3e6 (15.8 dB target) nf_max is 2.94 dB at tt and 4.02 dB at ss_hot, against 3.55 and 4.61 dB before the loop was widened.

## The drawn input block moved the match

With lna_input and lna_output simulated from their layouts, max-mode S11 at the board's ends fell to -6.13 dB at ss_hot with Lg 5 percent high (board bench, commit 9596c87 with lna_input added to the macro, Lg 8.7 nH), against -8.36 dB on the schematics. At tt the match's best point moved from 2.45 to 2.40 GHz, and S11 at 2.50 GHz rose from -16.5 to -10.8 dB. The extraction puts 493 fF of wiring on LGA. Most of it lies across the loop capacitors (top-plate metal4 over the bottom plate, about 4 fF a bank unit, 49.5 fF beside Cb and 29 fF beside C_max), which raises max mode's loop from 1.67 to about 1.75 pF. The rest loads LGA itself: 32.7 fF to VSS directly, and the bottom plates of every bit that is off (3.4 to 21 fF to VSS on each N node), which hang on LGA through their own capacitors. The bottom plates face the switch nodes (D8), so they load X whenever a bit is on, but max mode and two of the three banks keep every bit off, so about 100 fF of plate capacitance still loads LGA in every mode. No plate side avoids that.

| Attempt | Worst board S11, ss_hot (dB) | Worst board S11, ff_cold (dB) | Reach, ss (dB) |
|---|---|---|---|
| 1. As drawn, Lg 8.7 nH | -6.13 (Lg high) | -9.10 (Lg high) | 0.63 |
| 2. Cb 22.3 um and C_max 16.85 um, back to 1.67 pF of loop, Lg 8.7 nH | -6.34 (Lg high) | -9.15 (Lg low) | 0.64 |
| 3. Lg 8.2 nH | -10.06 (Lg high) | -6.48 (Lg low) | 0.72 |
| 4. Lg 8.4 nH | -7.98 (Lg high) | -7.60 (Lg low) | 0.73 |

Each row is `signoff sim signoff/arophase.toml board --corner NAME` on a copy of the macro with only that change. Shrinking the loop capacitors moved little, because the shunt capacitance at LGA, and not the loop's resonance alone, sets where the match centres. Lg sets both, and 8.4 nH balances the slow corners' upper band edge against ff_cold's lower one. Lg went to 8.4 nH. Its stated window of 5 percent (7.98 to 8.82 nH) holds an 8.2 nH part of 2 percent tolerance.

The drawn wiring of the input bypass (1.57 ohm) and of Cb's plates (0.49 ohm) was then placed at lna_input's RFIN and LGA pins. Together they cost 0.30 dB of max-mode gain, and the smallest trim reach fell to 0.43 dB at ss (VSSC at 0.2 nH), under the 0.5 dB of board_trim_reach. Above code 4 the gain no longer follows the current (D9), so no BIAS code can buy it back. The trim target went from 15.8 to 15.3 dB, which gave 0.93 dB of reach at ss. A typical part then trimmed to BIAS 0, with its code-0 gain 0.27 dB above the target (15.57 dB at 2.45 GHz, rf bench at tt), and a slow part to BIAS 1, where it had BIAS 2. With the supply filter on its own pins the code-0 gain at tt is 15.51 dB, a slow part trims to BIAS 2 again, and the reach at ss is 0.85 dB.

The NF stretch of 3 dB at tt (locked, printed only), met at 2.94 dB before, is missed on the drawn blocks. The rf bench at tt on copies of the macro gave nf_max 2.94 dB as drawn with Lg 8.7 nH and BIAS 1, 3.06 dB with Lg 8.4 nH and BIAS 0, 3.16 dB with the input estimates placed and BIAS 1 (15.8 dB target), and 3.26 dB with the estimates and BIAS 0 (15.3 dB target, the CI run of commit c5259b6). Each step costs about 0.1 dB, and holding the old target would have broken board_trim_reach, a binding row, to keep a stretch. Lg's loss is the largest share of F - 1 (0.31 at tt), and the drawn bypass and Cb wiring add 0.053.

Two more problems showed while the blocks were added:

- The planted fault output_pad_half_series cut the series leg of the output pad in the schematic only. With lna_output extracted, the macro no longer simulates that schematic, so the fault would have gone uncaught. The patch now shortens the leg in both the schematic and layout/lna_output.tcl, and model_step_max still fails at every corner (10.8 to 11.1 dB) on the extracted block.
- The loops of lna_input's bank bench left LGA with no DC path, so ngspice fell back to a transient operating point. A 1 Gohm resistor from each loop's LGA to ground gives it one. The bank steps at ss_hot then read 3.25 degrees rather than 4.13.

Mode 3's phase moved about 5 degrees up against modes 1 and 2 with the drawn output block, whose 25 fF from Y to RFOUT lies across the pad. Its bank still covers the corners, but the slow corners now trim it to code 7, the end of its reach (+2.4 degrees against max mode at 2.44 GHz at ss_hot), where CAP3 was 4 before. The trimmed spread there is still at most 9.9 degrees. Moving that offset needs a fixed capacitance switched in mode 3 alone, which is not built.

## Supply ripple in the attenuated modes

The specification's supply rejection binds in each of the four modes. The rf bench first took it in max mode alone, where it read 32.9 dB at tt. In modes 1, 2 and 3 it read 25.8, 15.2 and 6.0 dB at tt, and mode 3 read 5.0 dB at ff_cold (`signoff sim signoff/arophase.toml rf` at commit 7faa9a1, extracted). The decap returned its ripple current, about the VDDA pin's ripple over R_f (0.27 A/V at 2.44 GHz), through VSSO's 0.1 nH of down-bonds, which lifted VSSO by -7.9 dB of the pin's ripple. The tank, the output pad's shunt legs and the RFOUT bleed sit on VSSO, while the 50 ohm load returns to the board, so the lift reached RFOUT through the output network's own source impedance, about 7 dB below VSSO in every mode and past both attenuators.

An RC filter that drops at most 50 mV at 9 mA has at most 5.6 ohm, so its ripple current cannot be made much smaller, and it has to return through some down-bonds. The attempts below ran in an exploration deck, the rf bench's noise deck of the extracted macro at its trimmed codes with the supply AC at 2.44 GHz in each mode. Figures are supply rejection at the VDDA pin at tt.

| Attempt | Mode 0 (dB) | Mode 1 (dB) | Mode 2 (dB) | Mode 3 (dB) |
|---|---|---|---|---|
| As signed off, the decap on VSSO | 32.9 | 25.8 | 15.2 | 6.0 |
| VSSO at 0 nH, only to isolate the lift | 36.0 | 28.2 | 25.6 | 24.8 |
| 1. The decap on one pin of its own | 26.1 | 18.3 | 15.7 | 15.0 |
| 2. As 1, without the MOS units, with the tank MIM on VDDF and 12 pH of route | 32.7 | 25.1 | 20.9 | 20.0 |
| 3. The output network alone on a pin of its own | 31.2 | 23.9 | 18.2 | 17.1 |
| 4. The decap on two pins of its own, without the MOS units | 46.4 | 38.6 | 36.1 | 35.4 |

1. VSSO is quiet (-39.5 dB of the pin's ripple), but VDDF, the tank's AC ground, now rides on the decap's pin (-10.3 dB), and VDDF reaches RFOUT through L_load and the tank with about 0 dB of gain in max mode.
2. Without the 115 pF of MOS units the MIM and the pin's down-bonds resonate near the band, which holds VDDF near -14 dB. Mode 3 read 20.1 and 21.5 dB at ss_hot and ff_cold, and 17.5 dB at tt with 30 pH of route in place of 12. At least 50 pF of MIM cannot resonate in the band with one pin's 0.1 nH.
3. The tank still follows VSSO. Moving the tank MIM from VSSO to VDDF gained 1.4 dB in mode 3 with attempt 1 and nothing here, because most of D's capacitance belongs to the core and the output network.
4. Two pins of 0.1 nH each put the filter's return near 0.06 nH, which the 57 to 72 pF on VDDF tunes into the band. Mode 3 read 56.0 dB at ss_hot and 29.5 dB at ff_cold, the corner furthest from the resonance. With both pins at 0.05 nH it read 20.9 to 24.7 dB over tt, ss_hot and ff_cold, and with both at 0.2 nH 19.2 to 21.7 dB.

A series inductor ahead of R_f makes the current small instead: 2.9 nH with 1.8 ohm of loss gave 27.5 dB in mode 3 at tt, 28.1 dB at ss_hot and 27.9 dB at ff_cold, with R_f as drawn, which with the inductor's loss would drop about 55 mV at ss_hot. The specification's filter is an RC filter, so it was not built.

Attempt 4 was built. lna_decap keeps R_f and its 48 MIM units and drops its 36 MOS units. Its VSS is one metal3 plane that returns through two straps to the pins VSSF1 and VSSF2, which nothing else shares, and spice/arophase.spice places the plane and straps as estimated inductance and resistance (0.068 nH with the board's down-bonds). The filter then resonates at 2.28 to 2.56 GHz over the corners. In the sign-off run of commit 61f8bdd (clean clone, extracted) supply rejection at the pin is at least 45.9, 34.9, 36.4 and 35.9 dB over the four modes at tt, ss_hot, ss_cold and ff_cold, mode 3 being the lowest at each, and 45.7 to 57.0 dB in max mode. The drop is unchanged, and VDDF holds 57.1 pF at ff_cold (MIM and wiring). Max-mode S21 fell by 0.06 dB at tt, the slow corners now trim to BIAS 2 where they trimmed to BIAS 1, and the smallest board reach fell from 0.93 to 0.85 dB.

The filter's tuning makes supply rejection in the attenuated modes depend on the inductance of its two pins, which the ground sweep below records.

## Ground sweep record

`make ground-sweep` ran the rf bench at every corner with the inductance from one ground pin to the board at 0, 0.05, 0.1, 0.15, 0.2, 0.5 and 1 nH, the other pins at their 0.1 nH (extracted, commit 61f8bdd, with every analog block drawn and the supply filter on VSSF1 and VSSF2). The filter's two pins are swept together. 0.1 nH on every pin is the sign-off run itself. Each point is trimmed again on its own board, as a part would be. "K, all codes" is the rf bench's k_min over every mode at its trimmed code and at codes 0 and 7, at the trimmed BIAS and at BIAS 0 and 7, and supply rejection is the lowest of the four modes at the VDDA pin. A failed run is a part that no longer reaches the trim target, which the bench refuses. The tables below are the target's output (build/ground/record.md), copied as written but for the run folders, which are given from the project's root.

#### Inductance from VSS to the board

| Corner | Ground (nH) | BIAS | K, trimmed codes | K, all codes | Max \|Delta\| | S11 max (dB) | S21 max (dB) | Holds | Supply rejection, worst mode (dB) |
|---|---|---|---|---|---|---|---|---|---|
| ff_cold | 0 | 0 | 4.94 | 3.52 | 0.951 | -11.73 | 17.19 | yes | 36.1 |
| ff_cold | 0.05 | 0 | 5.00 | 3.58 | 0.951 | -11.80 | 17.21 | yes | 36.0 |
| ff_cold | 0.1 | 0 | 5.07 | 3.64 | 0.951 | -11.87 | 17.23 | yes | 35.9 |
| ff_cold | 0.15 | 0 | 4.96 | 3.70 | 0.951 | -11.94 | 17.25 | yes | 35.7 |
| ff_cold | 0.2 | 0 | 4.74 | 3.76 | 0.951 | -12.02 | 17.27 | yes | 35.6 |
| ff_cold | 0.5 | 0 | 2.67 | 2.31 | 0.951 | -12.54 | 17.42 | yes | 34.9 |
| ff_cold | 1 | 0 | 1.96 | 1.58 | 0.951 | -13.56 | 17.71 | yes | 34.8 |
| ss_cold | 0 | 2 | 7.95 | 6.68 | 0.955 | -12.15 | 16.07 | yes | 36.6 |
| ss_cold | 0.05 | 2 | 8.06 | 6.82 | 0.955 | -11.97 | 16.06 | yes | 36.5 |
| ss_cold | 0.1 | 2 | 8.13 | 6.94 | 0.955 | -11.78 | 16.05 | yes | 36.4 |
| ss_cold | 0.15 | 2 | 8.04 | 7.04 | 0.955 | -11.59 | 16.03 | yes | 36.2 |
| ss_cold | 0.2 | 2 | 7.12 | 6.67 | 0.955 | -11.40 | 16.02 | yes | 36.1 |
| ss_cold | 0.5 | 2 | 3.94 | 3.79 | 0.955 | -10.10 | 15.86 | yes | 35.3 |
| ss_cold | 1 | 2 | 2.81 | 2.67 | 0.955 | -7.68 | 15.13 | yes | 34.3 |
| ss_hot | 0 | 2 | 10.29 | 8.67 | 0.957 | -12.16 | 14.24 | yes | 35.2 |
| ss_hot | 0.05 | 2 | 10.55 | 8.93 | 0.957 | -11.99 | 14.23 | yes | 35.0 |
| ss_hot | 0.1 | 2 | 10.77 | 9.18 | 0.957 | -11.81 | 14.21 | yes | 34.9 |
| ss_hot | 0.15 | 2 | 10.95 | 9.40 | 0.957 | -11.63 | 14.20 | yes | 34.7 |
| ss_hot | 0.2 | 2 | 9.74 | 9.00 | 0.957 | -11.44 | 14.18 | yes | 34.6 |
| ss_hot | 0.5 | 2 | 5.39 | 5.07 | 0.957 | -10.23 | 13.99 | yes | 33.7 |
| ss_hot | 1 | 2 | 4.08 | 3.81 | 0.957 | -8.02 | 13.16 | yes | 32.3 |
| tt | 0 | 0 | 6.94 | 5.03 | 0.954 | -16.09 | 15.32 | yes | 46.2 |
| tt | 0.05 | 0 | 7.00 | 5.10 | 0.954 | -15.85 | 15.33 | yes | 46.1 |
| tt | 0.1 | 0 | 7.07 | 5.19 | 0.954 | -15.60 | 15.33 | yes | 45.9 |
| tt | 0.15 | 0 | 6.77 | 5.27 | 0.954 | -15.34 | 15.33 | yes | 45.8 |
| tt | 0.2 | 0 | 6.31 | 5.18 | 0.954 | -15.07 | 15.33 | yes | 45.7 |
| tt | 0.5 | 0 | 4.04 | 3.47 | 0.954 | -13.24 | 15.29 | yes | 44.9 |
| tt | 1 | 0 | 2.82 | 2.36 | 0.954 | -9.75 | 14.91 | yes | 44.1 |

Largest inductance on VSS with K at least 1, |Delta| below 1 and S11 at most -7 dB at every corner: 1 nH.

Inductance on VSS with supply rejection at least 20 dB in every mode at every corner: 0 to 1 nH.

#### Inductance from VSSC to the board

| Corner | Ground (nH) | BIAS | K, trimmed codes | K, all codes | Max \|Delta\| | S11 max (dB) | S21 max (dB) | Holds | Supply rejection, worst mode (dB) |
|---|---|---|---|---|---|---|---|---|---|
| ff_cold | 0 | 0 | 3.11 | 2.23 | 0.951 | -10.31 | 18.32 | yes | 36.8 |
| ff_cold | 0.05 | 0 | 3.98 | 2.89 | 0.951 | -11.30 | 17.76 | yes | 36.3 |
| ff_cold | 0.1 | 0 | 5.07 | 3.64 | 0.951 | -11.87 | 17.23 | yes | 35.9 |
| ff_cold | 0.15 | 0 | 6.41 | 4.42 | 0.951 | -12.01 | 16.72 | yes | 35.4 |
| ff_cold | 0.2 | 0 | 8.02 | 5.18 | 0.951 | -11.79 | 16.24 | yes | 35.0 |
| ff_cold | 0.5 | | | | | | | failed: bench failed: build/ground/ground_core_nh.ff_cold/spec/rf/ff_cold_ground_core_nh_0.5/table_max.csv: the part fails the trim: max mode reaches 15.05 dB at 2.45 GHz at bias 7, short of the 15.3 dB target | |
| ff_cold | 1 | | | | | | | failed: bench failed: build/ground/ground_core_nh.ff_cold/spec/rf/ff_cold_ground_core_nh_1.0/table_max.csv: the part fails the trim: max mode reaches 11.43 dB at 2.45 GHz at bias 7, short of the 15.3 dB target | |
| ss_cold | 0 | 1 | 4.62 | 3.78 | 0.956 | -10.71 | 16.24 | yes | 36.4 |
| ss_cold | 0.05 | 1 | 6.23 | 5.12 | 0.955 | -11.40 | 15.87 | yes | 36.0 |
| ss_cold | 0.1 | 2 | 8.13 | 6.94 | 0.955 | -11.78 | 16.05 | yes | 36.4 |
| ss_cold | 0.15 | 2 | 11.44 | 9.28 | 0.955 | -12.06 | 15.67 | yes | 36.0 |
| ss_cold | 0.2 | 3 | 14.83 | 11.77 | 0.955 | -11.92 | 15.66 | yes | 36.2 |
| ss_cold | 0.5 | | | | | | | failed: bench failed: build/ground/ground_core_nh.ss_cold/spec/rf/ss_cold_ground_core_nh_0.5/table_max.csv: the part fails the trim: max mode reaches 13.83 dB at 2.45 GHz at bias 7, short of the 15.3 dB target | |
| ss_cold | 1 | | | | | | | failed: bench failed: build/ground/ground_core_nh.ss_cold/spec/rf/ss_cold_ground_core_nh_1.0/table_max.csv: the part fails the trim: max mode reaches 10.76 dB at 2.45 GHz at bias 7, short of the 15.3 dB target | |
| ss_hot | 0 | 1 | 6.19 | 4.91 | 0.957 | -11.18 | 14.25 | yes | 34.7 |
| ss_hot | 0.05 | 1 | 8.26 | 6.66 | 0.957 | -11.62 | 13.92 | yes | 34.4 |
| ss_hot | 0.1 | 2 | 10.77 | 9.18 | 0.957 | -11.81 | 14.21 | yes | 34.9 |
| ss_hot | 0.15 | 2 | 15.54 | 12.79 | 0.957 | -11.97 | 13.88 | yes | 34.6 |
| ss_hot | 0.2 | 3 | 21.47 | 17.34 | 0.957 | -11.84 | 13.96 | yes | 34.8 |
| ss_hot | 0.5 | | | | | | | failed: bench failed: build/ground/ground_core_nh.ss_hot/spec/rf/ss_hot_ground_core_nh_0.5/table_max.csv: the part fails the trim: max mode reaches 13.83 dB at 2.45 GHz at bias 7, short of the 15.3 dB target | |
| ss_hot | 1 | | | | | | | failed: bench failed: build/ground/ground_core_nh.ss_hot/spec/rf/ss_hot_ground_core_nh_1.0/table_max.csv: the part fails the trim: max mode reaches 10.76 dB at 2.45 GHz at bias 7, short of the 15.3 dB target | |
| tt | 0 | 0 | 4.31 | 3.09 | 0.954 | -13.76 | 16.04 | yes | 46.6 |
| tt | 0.05 | 0 | 5.49 | 4.03 | 0.954 | -14.83 | 15.68 | yes | 46.2 |
| tt | 0.1 | 0 | 7.07 | 5.19 | 0.954 | -15.60 | 15.33 | yes | 45.9 |
| tt | 0.15 | 1 | 8.47 | 6.56 | 0.954 | -15.30 | 15.75 | yes | 46.6 |
| tt | 0.2 | 1 | 11.03 | 8.06 | 0.954 | -15.12 | 15.38 | yes | 46.2 |
| tt | 0.5 | | | | | | | failed: bench failed: build/ground/ground_core_nh.tt/spec/rf/tt_ground_core_nh_0.5/table_max.csv: the part fails the trim: max mode reaches 14.59 dB at 2.45 GHz at bias 7, short of the 15.3 dB target | |
| tt | 1 | | | | | | | failed: bench failed: build/ground/ground_core_nh.tt/spec/rf/tt_ground_core_nh_1.0/table_max.csv: the part fails the trim: max mode reaches 11.31 dB at 2.45 GHz at bias 7, short of the 15.3 dB target | |

Largest inductance on VSSC with K at least 1, |Delta| below 1 and S11 at most -7 dB at every corner: 0.2 nH.

Inductance on VSSC with supply rejection at least 20 dB in every mode at every corner: 0 to 0.2 nH.

#### Inductance from VSSF1 and VSSF2 to the board

| Corner | Ground (nH) | BIAS | K, trimmed codes | K, all codes | Max \|Delta\| | S11 max (dB) | S21 max (dB) | Holds | Supply rejection, worst mode (dB) |
|---|---|---|---|---|---|---|---|---|---|
| ff_cold | 0 | 0 | 5.24 | 3.74 | 0.951 | -11.73 | 17.05 | yes | 17.9 |
| ff_cold | 0.05 | 0 | 5.15 | 3.69 | 0.951 | -11.80 | 17.14 | yes | 22.7 |
| ff_cold | 0.1 | 0 | 5.07 | 3.64 | 0.951 | -11.87 | 17.23 | yes | 35.9 |
| ff_cold | 0.15 | 0 | 5.00 | 3.59 | 0.951 | -11.94 | 17.31 | yes | 27.5 |
| ff_cold | 0.2 | 0 | 4.93 | 3.55 | 0.951 | -12.01 | 17.38 | yes | 20.2 |
| ff_cold | 0.5 | 0 | 4.57 | 3.36 | 0.951 | -12.37 | 17.71 | yes | 10.1 |
| ff_cold | 1 | 0 | 4.22 | 3.19 | 0.951 | -12.80 | 17.96 | yes | 8.4 |
| ss_cold | 0 | 2 | 8.40 | 7.15 | 0.955 | -11.79 | 16.05 | yes | 22.7 |
| ss_cold | 0.05 | 2 | 8.26 | 7.04 | 0.955 | -11.79 | 16.05 | yes | 30.6 |
| ss_cold | 0.1 | 2 | 8.13 | 6.94 | 0.955 | -11.78 | 16.05 | yes | 36.4 |
| ss_cold | 0.15 | 2 | 8.02 | 6.86 | 0.955 | -11.79 | 16.04 | yes | 24.6 |
| ss_cold | 0.2 | 2 | 7.92 | 6.78 | 0.955 | -11.79 | 16.03 | yes | 19.9 |
| ss_cold | 0.5 | 2 | 7.48 | 6.44 | 0.955 | -11.81 | 15.93 | yes | 11.2 |
| ss_cold | 1 | 2 | 7.15 | 6.19 | 0.955 | -11.86 | 15.70 | yes | 9.0 |
| ss_hot | 0 | 2 | 11.12 | 9.44 | 0.957 | -11.81 | 14.21 | yes | 21.4 |
| ss_hot | 0.05 | 2 | 10.94 | 9.30 | 0.957 | -11.81 | 14.22 | yes | 29.2 |
| ss_hot | 0.1 | 2 | 10.77 | 9.18 | 0.957 | -11.81 | 14.21 | yes | 34.9 |
| ss_hot | 0.15 | 2 | 10.63 | 9.06 | 0.957 | -11.81 | 14.21 | yes | 23.2 |
| ss_hot | 0.2 | 2 | 10.50 | 8.96 | 0.957 | -11.81 | 14.20 | yes | 18.6 |
| ss_hot | 0.5 | 2 | 9.95 | 8.54 | 0.957 | -11.83 | 14.11 | yes | 9.7 |
| ss_hot | 1 | 2 | 9.56 | 8.25 | 0.957 | -11.88 | 13.89 | yes | 7.3 |
| tt | 0 | 0 | 7.31 | 5.34 | 0.954 | -15.65 | 15.27 | yes | 18.7 |
| tt | 0.05 | 0 | 7.18 | 5.26 | 0.954 | -15.62 | 15.31 | yes | 24.8 |
| tt | 0.1 | 0 | 7.07 | 5.19 | 0.954 | -15.60 | 15.33 | yes | 45.9 |
| tt | 0.15 | 0 | 6.96 | 5.12 | 0.954 | -15.59 | 15.34 | yes | 23.8 |
| tt | 0.2 | 0 | 6.87 | 5.06 | 0.954 | -15.58 | 15.35 | yes | 18.2 |
| tt | 0.5 | 0 | 6.46 | 4.79 | 0.954 | -15.55 | 15.34 | yes | 8.9 |
| tt | 1 | 0 | 6.12 | 4.57 | 0.954 | -15.58 | 15.19 | yes | 6.9 |

Largest inductance on VSSF1 and VSSF2 with K at least 1, |Delta| below 1 and S11 at most -7 dB at every corner: 1 nH.

Inductance on VSSF1 and VSSF2 with supply rejection at least 20 dB in every mode at every corner: 0.05 to 0.15 nH.

#### Inductance from VSSO to the board

| Corner | Ground (nH) | BIAS | K, trimmed codes | K, all codes | Max \|Delta\| | S11 max (dB) | S21 max (dB) | Holds | Supply rejection, worst mode (dB) |
|---|---|---|---|---|---|---|---|---|---|
| ff_cold | 0 | 0 | 5.07 | 3.64 | 0.951 | -11.84 | 17.21 | yes | 35.8 |
| ff_cold | 0.05 | 0 | 5.07 | 3.64 | 0.951 | -11.85 | 17.22 | yes | 35.8 |
| ff_cold | 0.1 | 0 | 5.07 | 3.64 | 0.951 | -11.87 | 17.23 | yes | 35.9 |
| ff_cold | 0.15 | 0 | 5.07 | 3.63 | 0.951 | -11.89 | 17.24 | yes | 35.9 |
| ff_cold | 0.2 | 0 | 5.07 | 3.63 | 0.951 | -11.91 | 17.25 | yes | 35.9 |
| ff_cold | 0.5 | 0 | 5.07 | 3.63 | 0.951 | -12.03 | 17.30 | yes | 35.7 |
| ff_cold | 1 | 0 | 5.11 | 3.65 | 0.951 | -12.30 | 17.36 | yes | 35.6 |
| ss_cold | 0 | 1 | 8.57 | 6.93 | 0.955 | -11.90 | 15.56 | yes | 35.7 |
| ss_cold | 0.05 | 1 | 8.58 | 6.94 | 0.955 | -11.90 | 15.54 | yes | 35.7 |
| ss_cold | 0.1 | 2 | 8.13 | 6.94 | 0.955 | -11.78 | 16.05 | yes | 36.4 |
| ss_cold | 0.15 | 2 | 8.14 | 6.95 | 0.955 | -11.79 | 16.02 | yes | 36.4 |
| ss_cold | 0.2 | 2 | 8.16 | 6.96 | 0.955 | -11.80 | 15.98 | yes | 36.4 |
| ss_cold | 0.5 | 2 | 8.28 | 7.03 | 0.955 | -11.85 | 15.72 | yes | 36.6 |
| ss_cold | 1 | 3 | 8.39 | 7.39 | 0.955 | -11.85 | 15.35 | yes | 37.3 |
| ss_hot | 0 | 1 | 11.40 | 9.19 | 0.957 | -11.92 | 13.66 | yes | 34.1 |
| ss_hot | 0.05 | 1 | 11.40 | 9.18 | 0.957 | -11.92 | 13.64 | yes | 34.1 |
| ss_hot | 0.1 | 2 | 10.77 | 9.18 | 0.957 | -11.81 | 14.21 | yes | 34.9 |
| ss_hot | 0.15 | 2 | 10.77 | 9.17 | 0.957 | -11.81 | 14.18 | yes | 34.9 |
| ss_hot | 0.2 | 2 | 10.77 | 9.17 | 0.957 | -11.82 | 14.15 | yes | 34.9 |
| ss_hot | 0.5 | 2 | 10.85 | 9.21 | 0.957 | -11.85 | 13.89 | yes | 35.1 |
| ss_hot | 1 | 3 | 10.94 | 9.66 | 0.957 | -11.84 | 13.52 | yes | 35.8 |
| tt | 0 | 0 | 7.07 | 5.19 | 0.954 | -15.61 | 15.35 | yes | 45.9 |
| tt | 0.05 | 0 | 7.07 | 5.19 | 0.954 | -15.61 | 15.34 | yes | 45.9 |
| tt | 0.1 | 0 | 7.07 | 5.19 | 0.954 | -15.60 | 15.33 | yes | 45.9 |
| tt | 0.15 | 0 | 7.07 | 5.18 | 0.954 | -15.60 | 15.31 | yes | 45.9 |
| tt | 0.2 | 0 | 7.07 | 5.18 | 0.954 | -15.60 | 15.30 | yes | 45.9 |
| tt | 0.5 | 0 | 7.08 | 5.19 | 0.954 | -15.61 | 15.17 | yes | 46.0 |
| tt | 1 | 1 | 6.64 | 5.27 | 0.954 | -15.09 | 15.51 | yes | 47.1 |

Largest inductance on VSSO with K at least 1, |Delta| below 1 and S11 at most -7 dB at every corner: 1 nH.

Inductance on VSSO with supply rejection at least 20 dB in every mode at every corner: 0 to 1 nH.

K stays at least 1.96 wherever the part trims (VSS at 1 nH, ff_cold), so no pin's inductance makes the macro unstable in this range. VSSC holds K, S11 and the trim to 0.2 nH at every corner, and from 0.5 nH no corner reaches the trim target, because VSSC's down-bonds are part of the degeneration. VSS holds K and S11 to 1 nH (S11 at worst -7.68 dB at ss_cold), but this sweep does not print the gain steps, and the input pad's shunts return on VSS, so the datasheet keeps VSS's stated range at 0.2 nH. VSSO, which no longer carries the filter's ripple current, holds everything printed here to 1 nH, supply rejection included. The filter's pins hold K and S11 to 1 nH, but their down-bonds tune the filter, so supply rejection in every mode holds only from 0.05 to 0.15 nH on each of them. At 0.2 nH it falls to 18.2 dB at tt, and at 0 nH, with nothing left to resonate against the MIM, to 17.9 dB at ff_cold.

## Crossings of the ranges

`make crossings` runs each drawn block's own bench and the macro's rf bench once at four crossings that the specification's ranges allow, from the configurations in crossings/, which add these corners to the block's own configuration. All are on the extracted blocks, and the codes are trimmed at 27 C and 1.8 V at the crossing's process and R and C, as in production. The record below is from commit 61f8bdd, with every analog block drawn and the supply filter on its own two pins. It is build/crossings/record.txt, read into the table. Every block row and every macro row holds at every crossing, including lna_input's pad_atten (7.92 to 8.34 dB) and bank_step (4.25 to 6.28 degrees), lna_output's pad_atten (8.10 to 8.47 dB), the own 30 dB row on supply rejection at the pin (43.9 dB at worst, x_ss_low_rc, where it read 29.1 dB before the filter had its own pins) and supply rejection in every mode (32.9 dB at worst, x_ss_low_rc). No block stops working.

The NF stretch row is missed at both hot crossings, as it is at ss_hot.

| Crossing | lna_input pad, bank step (dB, deg) | lna_output pad (dB) | Core gain (dB) | Load step (dB) | M1 at codes 0 and 7 (mA) | Decap drop (mV), capacitance (pF) | Macro S21, NF, S11 (dB) | Macro steps (dB) | Phase spread (deg) | Supply rejection at the pin, max mode and worst mode (dB) | Codes (BIAS, CAP1 to 3) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| x_slow_cold (ss, 1.62 V, -40 C, high R and C) | 8.11, 4.25 | 8.24 | 16.20 | 6.67 | 2.68, 6.89 | 36.7, 71.7 | 16.05, 2.60, -11.78 | 6.90 to 8.43 | 10.67 | 47.1, 36.4 | 2, 2, 4, 7 |
| x_fast_hot_low (ff, 1.62 V, 105 C, low R and C) | 8.28, 6.28 | 8.14 | 17.63 | 8.15 | 2.93, 7.60 | 29.6, 57.1 | 13.79, 4.22, -15.63 | 7.87 to 8.79 | 7.42 | 44.5, 33.3 | 0, 3, 1, 3 |
| x_ss_low_rc (ss, 1.62 V, 105 C, low R and C) | 8.34, 5.34 | 8.10 | 16.61 | 7.88 | 2.83, 7.41 | 29.5, 57.1 | 13.44, 4.61, -12.70 | 7.79 to 8.83 | 7.33 | 43.9, 32.9 | 0, 3, 1, 3 |
| x_ff_high_rc (ff, 1.98 V, -40 C, high R and C) | 7.92, 4.45 | 8.47 | 17.47 | 7.28 | 3.01, 7.76 | 36.9, 71.7 | 17.02, 2.18, -13.45 | 7.40 to 8.52 | 8.46 | 47.9, 37.1 | 1, 2, 4, 7 |

The load step here is lna_load's own bench, whose tank has no core on D (its row allows 5.4 to 9.3 dB), and the macro's steps are the rf bench's (6 to 10 dB).

## Mismatch record

`make mismatch` runs the rf bench with 30 fixed seeds at tt and at ff_cold on the extracted macro. Each sample's table is taken at 27 C and 1.8 V and trimmed by arophase.trim, as in production, and the same draw is then verified at the corner. CI keeps its ten samples at tt. The records below are the target's output (build/mismatch/record.md) from commit 61f8bdd, with every analog block drawn and the supply filter on its own pins, copied as they were written. The same run wrote model/mismatch_spread.csv, the tester-table spread that `make model-mismatch` draws from.

Every sample trims and holds the 20 degree row with wide margin. The trimmed spread is 6.88 to 7.34 degrees at tt and 6.44 to 7.25 degrees at ff_cold, against 5.40 to 5.83 and 8.43 to 8.99 degrees on the schematics of the input and output blocks (commit 798b3a3). At tt 24 samples trim to BIAS 0 and 6 to BIAS 1, since a typical part's code-0 gain lies 0.21 dB above the 15.3 dB target, and every ff_cold sample sits on BIAS 0 with gain to spare. The banks pick the same codes in all 60 samples. The group delay spread between modes moves by 5 ps at tt and 3 ps at ff_cold over the samples, so a ranging system can calibrate it per corner rather than per part.

### tt, 30 samples

| Seed | BIAS | CAP1 | CAP2 | CAP3 | Spread after trim (deg) | Untrimmed (deg) | S21 max (dB) | Delay spread (ps) | Result |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 0 | 3 | 3 | 4 | 6.98 | 9.60 | 15.39 | 356.9 | met |
| 2 | 0 | 3 | 3 | 4 | 6.93 | 9.52 | 15.19 | 358.1 | met |
| 3 | 0 | 3 | 3 | 4 | 7.13 | 9.64 | 15.64 | 355.4 | met |
| 4 | 0 | 3 | 3 | 4 | 6.99 | 9.64 | 15.29 | 357.1 | met |
| 5 | 1 | 3 | 3 | 4 | 7.22 | 9.63 | 15.85 | 354.2 | met |
| 6 | 0 | 3 | 3 | 4 | 7.02 | 9.63 | 15.39 | 356.8 | met |
| 7 | 0 | 3 | 3 | 4 | 6.96 | 9.56 | 15.24 | 357.5 | met |
| 8 | 0 | 3 | 3 | 4 | 7.00 | 9.58 | 15.29 | 357.5 | met |
| 9 | 0 | 3 | 3 | 4 | 6.99 | 9.57 | 15.38 | 356.7 | met |
| 10 | 0 | 3 | 3 | 4 | 6.95 | 9.56 | 15.27 | 357.8 | met |
| 11 | 0 | 3 | 3 | 4 | 7.12 | 9.64 | 15.63 | 355.6 | met |
| 12 | 0 | 3 | 3 | 4 | 6.96 | 9.56 | 15.26 | 357.8 | met |
| 13 | 0 | 3 | 3 | 4 | 6.95 | 9.53 | 15.18 | 358.2 | met |
| 14 | 1 | 3 | 3 | 4 | 7.16 | 9.73 | 15.77 | 354.8 | met |
| 15 | 0 | 3 | 3 | 4 | 6.90 | 9.58 | 15.32 | 357.5 | met |
| 16 | 0 | 3 | 3 | 4 | 7.04 | 9.56 | 15.38 | 357.3 | met |
| 17 | 1 | 3 | 3 | 4 | 7.14 | 9.78 | 15.80 | 354.3 | met |
| 18 | 0 | 3 | 3 | 4 | 7.03 | 9.57 | 15.47 | 356.4 | met |
| 19 | 0 | 3 | 3 | 4 | 6.88 | 9.53 | 15.13 | 358.0 | met |
| 20 | 0 | 3 | 3 | 4 | 6.95 | 9.62 | 15.17 | 358.3 | met |
| 21 | 1 | 3 | 3 | 4 | 7.27 | 9.57 | 15.97 | 353.1 | met |
| 22 | 0 | 3 | 3 | 4 | 7.08 | 9.70 | 15.45 | 356.4 | met |
| 23 | 0 | 3 | 3 | 4 | 7.05 | 9.59 | 15.31 | 357.7 | met |
| 24 | 0 | 3 | 3 | 4 | 7.03 | 9.64 | 15.29 | 358.0 | met |
| 25 | 1 | 3 | 3 | 4 | 7.21 | 9.63 | 15.83 | 354.4 | met |
| 26 | 0 | 3 | 3 | 4 | 6.99 | 9.52 | 15.31 | 357.7 | met |
| 27 | 1 | 3 | 3 | 4 | 7.34 | 9.50 | 15.98 | 353.3 | met |
| 28 | 0 | 3 | 3 | 4 | 6.97 | 9.57 | 15.34 | 357.6 | met |
| 29 | 0 | 3 | 3 | 4 | 7.10 | 9.59 | 15.65 | 355.7 | met |
| 30 | 0 | 3 | 3 | 4 | 6.97 | 9.53 | 15.38 | 357.0 | met |

Spread after trim 6.88 to 7.34 (mean 7.04, sigma 0.11) deg, untrimmed 9.50 to 9.78 (mean 9.60, sigma 0.06) deg. BIAS codes chosen: 0, 1; on code 0 or 7: 24. Samples over 20 deg: 0. Failed runs: 0.

Group delay over the band at the trimmed codes (ps): mode 0 910.42 to 923.61 (mean 919.07, sigma 3.72); mode 1 825.42 to 838.25 (mean 833.81, sigma 3.50); mode 2 600.01 to 609.76 (mean 606.17, sigma 2.51); mode 3 557.10 to 565.62 (mean 562.50, sigma 2.25); spread between modes 353.09 to 358.26 (mean 356.57, sigma 1.50).

### ff_cold, 30 samples

| Seed | BIAS | CAP1 | CAP2 | CAP3 | Spread after trim (deg) | Untrimmed (deg) | S21 max (dB) | Delay spread (ps) | Result |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 0 | 3 | 1 | 3 | 6.95 | 19.59 | 17.30 | 315.1 | met |
| 2 | 0 | 3 | 1 | 3 | 6.73 | 19.88 | 17.05 | 315.1 | met |
| 3 | 0 | 3 | 1 | 3 | 7.25 | 19.15 | 17.59 | 315.3 | met |
| 4 | 0 | 3 | 1 | 3 | 7.03 | 19.32 | 17.20 | 314.0 | met |
| 5 | 0 | 3 | 1 | 3 | 6.55 | 20.12 | 16.81 | 314.6 | met |
| 6 | 0 | 3 | 1 | 3 | 7.01 | 19.32 | 17.32 | 315.2 | met |
| 7 | 0 | 3 | 1 | 3 | 6.83 | 19.76 | 17.12 | 314.7 | met |
| 8 | 0 | 3 | 1 | 3 | 6.96 | 19.44 | 17.19 | 315.1 | met |
| 9 | 0 | 3 | 1 | 3 | 6.97 | 19.32 | 17.29 | 315.1 | met |
| 10 | 0 | 3 | 1 | 3 | 6.81 | 19.76 | 17.15 | 314.9 | met |
| 11 | 0 | 3 | 1 | 3 | 7.19 | 19.29 | 17.58 | 315.5 | met |
| 12 | 0 | 3 | 1 | 3 | 6.85 | 19.52 | 17.14 | 315.5 | met |
| 13 | 0 | 3 | 1 | 3 | 6.79 | 19.76 | 17.06 | 314.8 | met |
| 14 | 0 | 3 | 1 | 3 | 6.45 | 20.12 | 16.66 | 314.2 | met |
| 15 | 0 | 3 | 1 | 3 | 6.75 | 19.87 | 17.21 | 314.6 | met |
| 16 | 0 | 3 | 1 | 3 | 6.99 | 19.41 | 17.31 | 316.1 | met |
| 17 | 0 | 3 | 1 | 3 | 6.44 | 20.36 | 16.78 | 313.3 | met |
| 18 | 0 | 3 | 1 | 3 | 7.00 | 19.54 | 17.39 | 314.5 | met |
| 19 | 0 | 3 | 1 | 3 | 6.71 | 19.83 | 16.98 | 313.9 | met |
| 20 | 0 | 3 | 1 | 3 | 6.78 | 19.68 | 17.04 | 315.5 | met |
| 21 | 0 | 3 | 1 | 3 | 6.67 | 19.74 | 16.94 | 313.8 | met |
| 22 | 0 | 3 | 1 | 3 | 7.07 | 19.17 | 17.36 | 315.9 | met |
| 23 | 0 | 3 | 1 | 3 | 6.98 | 19.41 | 17.21 | 316.1 | met |
| 24 | 0 | 3 | 1 | 3 | 6.95 | 19.43 | 17.19 | 316.2 | met |
| 25 | 0 | 3 | 1 | 3 | 6.53 | 19.87 | 16.78 | 314.6 | met |
| 26 | 0 | 3 | 1 | 3 | 6.86 | 19.88 | 17.20 | 315.2 | met |
| 27 | 0 | 3 | 1 | 3 | 6.74 | 19.62 | 16.94 | 316.1 | met |
| 28 | 0 | 3 | 1 | 3 | 6.86 | 19.73 | 17.25 | 314.8 | met |
| 29 | 0 | 3 | 1 | 3 | 7.15 | 19.36 | 17.59 | 315.5 | met |
| 30 | 0 | 3 | 1 | 3 | 6.88 | 19.74 | 17.29 | 314.3 | met |

Spread after trim 6.44 to 7.25 (mean 6.86, sigma 0.20) deg, untrimmed 19.15 to 20.36 (mean 19.63, sigma 0.29) deg. BIAS codes chosen: 0; on code 0 or 7: 30. Samples over 20 deg: 0. Failed runs: 0.

Group delay over the band at the trimmed codes (ps): mode 0 922.38 to 932.90 (mean 927.63, sigma 2.65); mode 1 866.29 to 880.25 (mean 872.89, sigma 3.41); mode 2 653.80 to 666.54 (mean 660.13, sigma 3.21); mode 3 606.86 to 618.68 (mean 612.64, sigma 3.02); spread between modes 313.35 to 316.24 (mean 314.98, sigma 0.72).

## Problems met while building the model

- OpenVAF makes every Verilog-A parameter a model parameter, so ngspice stopped at `mode=` on an instance with "unknown parameter (mode)". The mode and code parameters now carry `(*type="instance"*)`, which lets one deck hold many states of one fitted card.
- A first form of the model turned the fitted phase with d/dt over w0 alone. That is j w/w0 rather than j, so two states with the same band and different phases at 2.44 GHz would have had band shapes up to 0.2 dB and 1.4 degrees apart at the band edges. This was found in the derivation before the first fit. The model now takes the mean of d/dt over w0 and the resonator's own inductor current. Each is j at w0, and their errors cancel to second order (3e-4 at the band edges). tests/test_fit.py holds the compiled model to the Python form of its equations within 0.001 dB and 0.01 degrees.
- The first `make model-mismatch` stopped at its first ngspice batch, because the deck runner handed ngspice a path relative to the project while starting it in the run folder. The runner resolves the folder now.
- The model tracks the transistor macro within 0.006 dB at tt, ss_cold and ff_cold, but only within 0.095 dB and 0.81 degrees at ss_hot, and S11 of the cascade is 0.02 from the macro's there at every BIAS. The error belongs to the cascade of the block runs, not to the fit, because the cascade alone is as far from the macro. Holding LGA and D at the macro's DC levels in the input and output runs changed nothing, and feeding the macro's decoder from an ideal source at the block runs' VDDF moved it by 0.003 dB. The cause is not found. It is a tenth of the 1 dB limit. Note that these checks must run with signoff's .spiceinit (ngbehavior=hsa), because a plain ngspice run of the same deck gives S11 of the input block about 0.004 apart.

## Model fit

`signoff run signoff/arophase.toml` runs the model bench at each corner on the extracted macro. The fit holds each mode's band shape in common over its eight codes and scales the bank states to another BIAS by max mode's ratio. The residuals below are its printed fit_* figures, the worst departure of the model from the block cascade, from the sign-off run of commit 61f8bdd.

| Corner | Fitted BIAS | Band, worst over every state (dB, deg) | Other BIAS codes, bank states at 2.44 GHz (dB, deg) | Model's codes (BIAS, CAP1 to 3) | Transistor rf bench's codes |
|---|---|---|---|---|---|
| tt | 0 | 0.33, 2.54 | 0.46, 2.83 | 0, 3, 3, 4 | 0, 3, 3, 4 |
| ss_hot | 2 | 0.25, 2.11 | 0.22, 0.37 | 2, 2, 4, 7 | 2, 2, 4, 7 |
| ss_cold | 2 | 0.24, 2.37 | 0.29, 0.64 | 2, 2, 4, 7 | 2, 2, 4, 7 |
| ff_cold | 0 | 0.49, 2.89 | 0.43, 5.82 | 0, 3, 1, 3 | 0, 3, 1, 3 |

The band residual peaks at code 0 at 2.50 GHz, because a bank code moves the input loop's resonance and the mode's one band shape cannot follow it. Both the model and the rf bench trim at 27 C and 1.8 V (The model could not trim at ss_hot, above), and their codes agree at every corner.

## Model mismatch record

`make model-mismatch` fits the model at tt (`signoff sim signoff/arophase.toml model --corner tt`), draws it 1,000 times with seed 1 over the per-sample deviations in model/mismatch_spread.csv, writes each draw's tester table from the compiled model, and applies `python3 -m arophase.trim` to it. A draw moves max mode at each BIAS and each bank state's ratio to max mode by a sum of the 30 samples' deviations weighted by independent normals over the square root of 29, so the draws keep the samples' covariance. The record below is build/model_mismatch/record.md at commit 61f8bdd, with the spread file of that commit's `make mismatch`, copied as it was written.

Model draws: 1000, seed 1, over the deviations of 30 transistor samples. Command: `make model-mismatch`.

| Spread at 2.40, 2.45, 2.50 GHz (deg) | Mean | Sigma | Median | 99th percentile | Worst | Over 20 |
|---|---|---|---|---|---|---|
| after trim | 6.85 | 0.11 | 6.84 | 7.13 | 7.29 | 0 |
| untrimmed, codes 4, 4, 4 | 11.02 | 0.17 | 11.02 | 11.38 | 11.68 | 0 |

Trim failures: 0 of 1000.

| Code | Value: draws |
|---|---|
| BIAS | 0: 842, 1: 158 |
| CAP1 | 3: 1000 |
| CAP2 | 3: 1000 |
| CAP3 | 4: 1000 |

Yield (trim succeeds and spread at most 20 deg): 100.0%.

The model's trimmed spread (6.85 degrees mean, worst 7.29) lies 0.2 degree under the transistor samples' (7.04 mean, worst 7.34). Its BIAS codes (0 in 84 percent of the draws) follow the samples' (0 in 24 of 30), and its banks pick the samples' codes (3, 3, 4) in every draw.

## Power sweep record

`make power-sweep` trims the extracted macro at tt and runs, for each mode at its trimmed codes, a single-tone transient that steps the available input power from -40 dBm and then -25 to +5 dBm in 3 dB steps, and a two-tone transient at two levels well below compression. The record below is build/power/record.md, copied as it was written. The run took 24 minutes 31 seconds at two ngspice processes. model/compression.csv holds the same figures for the model's fit.

Run of `signoff sim sweeps/power.toml power --corner tt` (extracted, tt) from the work tree at commit 01543bd with local changes, written by scripts/power_record.py.
Input power is the available power of the 50 ohm source at 2.44 GHz. The two-tone test uses equal tones at 2.43 and 2.45 GHz. The IIP3 of a level is the mean of those found from the IM3 products at 2.41 and 2.47 GHz, and the IIP3 of a mode is the mean over its levels.

### Result: complete

Trimmed codes: BIAS 2 CAP1 4 CAP2 1 CAP3 4.

| MODE | Mode | Gain (dB) | Input P1dB (dBm) | Input IIP3 (dBm) | IM3 slope (dB/dB) |
|---|---|---|---|---|---|
| 0 | max gain | 16.59 | -15.08 | -3.80 | 3.09 |
| 1 | input pad | 8.15 | -6.57 | 4.26 | 3.02 |
| 2 | input pad, switched load | 0.30 | -1.49 | 6.16 | 2.91 |
| 3 | input pad, switched load, output pad | -7.68 | -1.23 | 6.19 | 2.92 |

### Two-tone levels

| MODE | Input per tone (dBm) | IIP3 (dBm) |
|---|---|---|
| 0 | -36.0 | -3.64 |
| 0 | -30.0 | -3.95 |
| 1 | -28.0 | 4.29 |
| 1 | -22.0 | 4.23 |
| 2 | -22.0 | 6.04 |
| 2 | -16.0 | 6.27 |
| 3 | -22.0 | 6.10 |
| 3 | -16.0 | 6.28 |

### Settling

Each single-tone level is read over a window of whole cycles at the end of its dwell and compared with an equal window just before it. Each two-tone level is read over the last 100 ns of its dwell and compared with a window that starts half the settling time earlier.

| MODE | Single-tone drift (dB) | Two-tone tone drift (dB) | Two-tone IM3 drift (dB) |
|---|---|---|---|
| 0 | 0.0017 | 0.0000 | 0.016 |
| 1 | 0.0019 | 0.0000 | 0.010 |
| 2 | 0.0033 | 0.0001 | 0.006 |
| 3 | 0.0034 | 0.0001 | 0.006 |

Mode 1's P1dB sits 8.5 dB above max mode's, the loss of its input pad, and RFIN swings only about 0.15 V there, so the core still sets its compression. From mode 1 to mode 2 the gain falls 7.8 dB but P1dB rises only 5.1 dB, and the gap between IIP3 and P1dB shrinks from about 11 to 7.5 dB. Mode 3 is almost the same as mode 2, so the output pad is not the limit. The switched load's pfet and the input switches are the likely causes, and neither was isolated. The model's cubic limiter is fitted to IIP3, so its P1dB sits 9.6 dB below IIP3: 1.2 to 1.7 dB above the transistors' P1dB in modes 0 and 1, and 2.0 to 2.2 dB below it in modes 2 and 3.

A first run with 8-cycle windows and three two-tone levels took 27 minutes 9 seconds. The windows were cut to 6 cycles and the two-tone levels to two, and P1dB then agreed within 0.005 dB and IIP3 within 0.02 dB. A second attempt would have cut the last window off every mode, because the transient's stop time was printed to 9 digits. It was stopped, and it showed the record's failed path (a failed record and a non-zero exit).

## The transient's cost

The transient was the longest job in CI: 1016 to 1038 s a corner under CI's load, and 1007 s at tt with one other job beside it (`signoff sim signoff/arophase.toml tran --corner tt`, d93af72). Its deck held about 1,650 device instances, of which 704 were the sixteen buf_16 cells of lna_ctrl and 360 the fingers of the MOS capacitance in lna_decap, which has since been taken out. ngspice's own counters (`rusage all`) on a 160 ns run at tt with the smaller output buffers gave 20,129 time points and 60,690 iterations, with 198 of the 272 s of analysis spent loading the devices, so the cost is the device count times the step count. Three changes cut it:

- The control outputs that drive through a gate feed have a buf_6 in place of a buf_16 (entry above), which removes 392 transistors.
- The integration is trapezoidal at 8 ps. Gear at 8 ps read the phases about 4 degrees low (first table below).
- The sequence 0, 1, 2, 3, 0, 3, 0 runs as two transients at once, each on one core and in its own folder: 0, 1, 2, 3 and 3, 0, 3, 0. Both start from the operating point, and the second's first mode-3 dwell stands where the first run's mode-3 dwell was. The bench checks that the two agree on modes 0 and 3, and prints the difference as split_mismatch_db and split_mismatch_deg (0.007 dB and 0.006 degrees at tt).

Each change of method and step was checked on the tt deck against a run at half its step, over 160 ns with modes 0 to 3 (trimmed codes BIAS 3, CAP 4, 4, 4, with buf_2 outputs, each run on one thread, four at once):

| Method, step | Gain, modes 0 / 1 / 2 / 3 (dB) | Phase against mode 0, modes 1 / 2 / 3 (deg) | Settling, edges 1 / 2 / 3 (ns) | Wall time (s) |
|---|---|---|---|---|
| gear, 8 ps | 10.637 / 1.993 / -5.942 / -13.529 | 2.06 / -0.63 / 2.43 | 5.10 / 3.20 / 3.61 | 328 |
| trap, 12 ps | 10.707 / 2.068 / -5.886 / -13.473 | 1.89 / -1.21 / 1.83 | 5.10 / 3.20 / 3.61 | 220 |
| trap, 8 ps (kept) | 10.712 / 2.081 / -5.876 / -13.462 | 1.77 / -1.62 / 1.40 | 5.10 / 3.19 / 3.61 | 307 |
| trap, 4 ps | 10.714 / 2.088 / -5.870 / -13.456 | 1.70 / -1.88 / 1.15 | 5.10 / 3.19 / 3.61 | 557 |

Trapezoidal at 8 ps holds each gain within 0.007 dB, each phase against max mode within 0.26 degrees and each settling time within 0.01 ns of the run at 4 ps, inside the 0.05 dB, 0.3 degrees and 0.2 ns allowed. Trapezoidal at 12 ps moves mode 2 by 0.41 degrees against the run at 8 ps, more than 0.3 degrees allowed, and gear at 8 ps misses by a degree. The stall that once made the bench use gear came from LOAD_ONB driving the load switch's gate directly, and went with the 10 kohm feed (entry above). The whole tt bench, trim tables included, then took about 6.5 minutes with seven other jobs on the machine, and each segment 312 to 325 s of analysis.

## Planted faults

Each [[fault]] is a patch to a copy, and `signoff run` reruns the named row at every corner. The figures are from the sign-off run of commit 61f8bdd, which gave the datasheet's figures.

| Fault | Configuration | Kind | Row | Clean | With the fault |
|---|---|---|---|---|---|
| decap_short_rf (R_f cut to 26 of its 52 segments in the schematic and the layout) | arophase | circuit | vdda_drop | 27.8 to 39.2 mV | 55.0 to 76.9 mV, 4 of 4 corners over 50 |
| output_pad_half_series (output pad series leg drawn as two of its four segments) | arophase | circuit, reaches the model | model_step_max | 8.41 to 9.29 dB | 10.77 to 11.06 dB, 4 of 4 corners over 10 |
| ctrl_bank2_in_mode3 (bank 2 also enabled in mode 3) | arophase | logic | logic_bench | 0 failures | 448 failures |
| lna_decap_open_via (missing via4 in the VDDF stacks) | lna_decap | layout | lvs | match | mismatch |

The output pad fault moves the model's mode-3 step, which the fit takes from the output block's run: at tt it goes from 7.90 to 10.63 dB (`signoff sim signoff/arophase.toml model --corner tt` on a patched copy), and the model's trim moves CAP3 from 4 to 1 to recover the phase. The other two steps move by under 0.01 dB.

## Every row, schematic and extracted

The extracted columns are from `signoff run signoff/arophase.toml` on a clean clone of commit 61f8bdd, with all six analog blocks extracted (C only) and their estimated wiring resistance at the blocks' pins. The schematic columns are from `signoff sim signoff/arophase.toml rf tran decap board --schematic --samples 0` at the same commit, which has the same sizes and the same estimated resistances in spice/arophase.spice, but no layout capacitance, because no schematic carries a wire load. Each column uses the codes that the trim chose on its own netlist. The model, logic and flow rows are in the datasheet, and have no schematic column.

| Row | tt extracted | tt schematic | ss_hot extracted | ss_hot schematic | ss_cold extracted | ss_cold schematic | ff_cold extracted | ff_cold schematic |
|---|---|---|---|---|---|---|---|---|
| Trimmed BIAS, CAP1 to 3 | 0, 3, 3, 4 | 1, 3, 0, 1 | 2, 2, 4, 7 | 2, 2, 1, 1 | 2, 2, 4, 7 | 2, 2, 1, 1 | 0, 3, 1, 3 | 1, 3, 0, 0 |
| s21_max (dB) | 15.33 | 14.79 | 14.21 | 13.80 | 16.05 | 16.14 | 17.23 | 15.73 |
| nf_max (dB) | 3.26 | 3.26 | 4.38 | 4.48 | 2.60 | 2.60 | 2.21 | 2.22 |
| s11_max (dB) | -15.60 | -6.93 (missed) | -11.81 | -9.01 | -11.78 | -8.85 | -11.87 | -5.03 (missed) |
| psrr, max mode (dB) | 57.0 | 55.1 | 45.7 | 48.0 | 47.1 | 49.9 | 47.0 | 42.4 |
| psrr_every_mode (dB) | 45.9 | 44.9 | 34.9 | 38.1 | 36.4 | 40.2 | 35.9 | 30.9 |
| gain_step_min (dB) | 8.02 | 7.82 | 6.89 | 6.77 | 6.90 | 6.85 | 8.02 | 7.41 |
| gain_step_max (dB) | 8.66 | 8.17 | 8.57 | 8.55 | 8.43 | 8.32 | 9.40 | 9.52 |
| phase_spread (deg) | 6.97 | 5.92 | 10.09 | 5.29 | 10.67 | 7.43 | 6.87 | 8.97 |
| stability_k | 5.19 | 5.96 | 9.18 | 11.36 | 6.94 | 8.42 | 3.64 | 4.08 |
| stability_delta | 0.954 | 0.954 | 0.957 | 0.957 | 0.955 | 0.955 | 0.951 | 0.950 |
| idd_max (mA, tt row) | 3.22 | 3.95 | | | | | | |
| mode_settle (ns) | 5.10 | 4.08 | 6.35 | 5.41 | 5.73 | 4.64 | 4.32 | 4.05 |
| main_function (dB) | 0.52 | 0.09 | 0.96 | 1.24 | 0.94 | 1.08 | 1.31 | 1.42 |
| main_function_typical (deg, tt row) | 2.01 | 2.74 | | | | | | |
| vdda_drop (mV) | 33.2 | 33.2 | 39.2 | 39.2 | 36.7 | 36.7 | 27.8 | 27.8 |
| vdda_decap (pF) | 64.2 | 60.8 | 71.7 | 68.3 | 71.7 | 68.3 | 57.1 | 53.7 |
| board_trim_reach (dB) | 1.84 | 1.39 | 0.85 | 0.95 | 0.85 | 0.95 | 2.67 | 1.50 |
| board_s11 (dB) | -9.56 | -5.71 (missed) | -8.03 | -7.32 | -7.91 | -7.07 | -7.91 | -4.21 (missed) |
| phase_untrimmed_stretch (deg) | 9.57 | 26.28 | 13.15 | 18.79 | 13.65 | 18.04 | 19.72 | 33.77 (missed) |
| group_delay_spread (ps, own stretch 100) | 357 | 213 | 331 | 228 | 328 | 220 | 315 | 234 |
| bank_step_max (deg, own stretch 3.5) | 6.74 | 8.00 | 5.45 | 6.46 | 5.54 | 6.81 | 8.54 | 9.99 |

The sizes are centred on the extracted macro, so the schematic is off centre. Without the layout capacitance, above all the 493 fF on LGA and the 226 fF on X in lna_input, the input loop and the tank sit above the band. The schematic then misses S11 at tt and ff_cold, and board_s11 at the same corners, while every row holds on the extracted macro, which is what the sign-off simulates. The layout capacitance also adds 80 to 150 ps to the group delay spread and lowers the largest bank step by 1 to 1.5 degrees. The mechanisms of those two shifts were not isolated. On the schematic the filter holds 3.4 pF less, the MIM's wiring, which moves its resonance up and costs 5 dB of supply rejection at ff_cold, the corner furthest from it.
