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
