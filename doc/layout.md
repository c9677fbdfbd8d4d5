# Layout

Four blocks are drawn in Magic: lna_core, lna_load, lna_bias and lna_decap. Each is one Tcl script under layout/ that places the kit's devices with Magic's sky130 device generators and wires them with plain paint commands. `make layout` runs every script and writes the .mag views and a GDS into build/layout/NAME/, and `make layout-plots` redraws the pictures in doc/plots with scripts/layout_png.py (it needs $PYTHON_EXE, which has the klayout module). GDS, .mag and extraction files are never committed.

Each block has its own configuration, signoff/NAME.toml, with tt and three extreme corners and a row on the block alone, and signoff/arophase.toml simulates the four extracted netlists (C only) in every rf, tran and decap run. Extraction holds no resistance, so the resistance of M1's gate, of the SRC, D and bank paths and of the supply buses is computed from the drawn geometry and placed as estimated resistors in spice/arophase.spice and in the benches. Inductors, pads, lna_input, lna_output and lna_ctrl are not drawn.

| Block | Area (um2) | Wiring capacitance (fF) | Own row | Configuration |
|---|---|---|---|---|
| lna_core | 1641 | 212 | core_gain, at least 11.6 dB from GATE to D | signoff/lna_core.toml |
| lna_load | 853 | 72 | load_step, 5.4 to 9.3 dB of Z_D | signoff/lna_load.toml |
| lna_bias | 4516 | 401 | m1_code0 (2.5 to 3.5 mA) and m1_code7 (6.0 to 8.4 mA) | signoff/lna_bias.toml |
| lna_decap | 40190 | 3422 | drop (at most 45 mV) and capacitance (at least 52 pF) | signoff/lna_decap.toml |
| Total drawn | 47200 | | | |

The areas and capacitances are signoff's lna_NAME.area_um2 and lna_NAME.wiring_fF from `signoff run signoff/NAME.toml`. The plan reserves about 0.06 mm2 more for the on-chip Ls and L_load.

## lna_core

lna_core is the cascode core: M1 (nfet_01v8, 80 fingers of 2.5 x 0.15 um) from GATE to M1D with its source on SRC, M2 (30 fingers of 5 x 0.15 um) from M1D to D with its gate on VCAS, Cex (cap_mim_m3_1, 8 x 8 um) from GATE to SRC, and R_b (res_high_po_0p69, L = 9.4 um, about 5 kohm) from VG to GATE. layout/lna_core.tcl draws it with the kit's Magic generators, and `make layout` writes build/layout/lna_core/lna_core.mag, its four generated cells, and lna_core.gds.

### Floorplan

M1 is one row of 80 interdigitated fingers at a 0.48 um pitch. Its 81 diffusion strips alternate between SRC (the 41 even strips, including both outer ones) and M1D (the 40 odd strips). A dummy poly line lies 0.075 um beyond each end of the diffusion and is tied into the gate bars, so the outer fingers see the same poly neighbourhood as the inner ones and no poly floats.

Every finger is contacted at both ends. For L under 0.26 um the generator alternates the gate heads between the two ends, so the script asks for both heads on every finger (min_allc 0) and merges them into one poly bar at each end. Each bar carries two rows of licon (114 cuts a row), li, two rows of mcon and a metal1 bar 1.2 um tall. A metal1 to metal4 strap, 2 um wide, joins the two bars at each end of the row, and a metal4 link, 5.5 um tall, joins the two straps across the top plate of Cex. The GATE label sits on that link at the centre, so every bar is fed from both ends.

M2 cannot share M1's diffusion, because 80 fingers of 2.5 um and 30 fingers of 5 um give no common strip. It sits above M1, and a 2.5 um M1D bus (metal2 and metal3, 38 um long) runs between them. M1's drains rise into that bus on metal2 and M2's sources drop into it. Each strip is lifted to metal2 only on the half that faces its own bus, so strips of opposite nets never run side by side on metal2. M2 has the same gate bars (metal1, 0.8 um tall), joined at each end by a metal1 strap on VCAS.

| Port | Layer | Drawn as |
|---|---|---|
| GATE | metal4 | link between the gate straps, over Cex's top plate, labelled at the centre |
| SRC | metal5 | 38.9 x 4 um bus of metal2 to metal5 below M1, labelled at its centre |
| D | metal5 | 15 x 3 um bus of metal2 to metal5 above M2, labelled at its centre |
| VG | metal2 | pad on the far end of R_b |
| VCAS | metal2 | pad on the left M2 strap |
| VSS | metal1 | substrate tap ring (p+ tap, li and metal1, 0.8 um wide), plus a tap strip under the SRC bus that keeps every part of M1 within 15 um of a tap (LU.2) |

Cex sits under the SRC bus, turned by 90 degrees so that the bottom-plate contact that the generator always draws on metal4 faces away from the GATE link. Its metal3 bottom plate joins the SRC bus directly. R_b lies along the bottom left, with its GATE end on the left gate strap.

At 9 mA the kit's current density limits (2.8 mA/um on metal1 and metal2, 6.8 mA/um on metal3 and metal4, at Tj = 90 C, from the sky130_fd_sc_hd technology LEF) ask for 3.2 um of metal2 or 1.3 um of metal3. The 4 um SRC and 3 um D buses, stacked to metal5, are therefore set by resistance, not by current. Each M1 strip carries at most 0.23 mA on 0.29 um of metal2 (0.8 mA/um) through 3 via1 cuts (0.08 mA a cut, against 0.29 mA). Each M2 strip carries 0.6 mA, so its metal2 is 0.6 um wide (1.0 mA/um) with 7 via1 cuts (0.09 mA a cut). These limits hold at 90 C, and the margins are kept wide because ss_hot runs at 105 C.

The block measures 46.55 x 35.25 um (1641 um2, signoff's lna_core.area_um2). Magic extracts 212 fF of wiring capacitance (lna_core.wiring_fF). The largest parts are GATE to SRC 37 fF (in parallel with Cex), SRC to M1D 39 fF, GATE to VSS 36 fF, D to M1D 32 fF and GATE to M1D 19 fF. Cex was first 10 x 10 um. After the whole macro was extracted, the input loop resonated at 2.36 GHz, and Cex went to 8 x 8 um (see the design notes).

![lna_core layout](plots/layout_lna_core.png)

### Wiring resistance

Extraction is capacitance only, and the kit's nfet model has no gate resistance, so the resistance of the gate and of the RF wiring is computed from the drawn geometry. The values below use the tt sheet and contact resistances of sky130A.tech: poly 48.2 ohm/sq, licon 152 ohm on poly and 185 ohm on n+ diffusion, mcon 9.3, via1 4.5, via2 and via3 3.41, via4 0.38 ohm, metal1 and metal2 0.125, metal3 and metal4 0.047, metal5 0.0285 ohm/sq. Cut counts are read from the built GDS. The diffusion licons are counted on top of the model's rdsw, as Magic's resistance extraction would count them. Each total also gives, in parentheses, its value with the high-corner resistances of the same file.

| Path | Arithmetic (tt) | Ohm |
|---|---|---|
| Gate fingers, contacted at both ends | 48.2 x 2.5 / 0.15 = 803 per finger, / 12 / 80 | 0.837 |
| Gate necks, 0.075 um of 0.15 um poly at each end | 48.2 x 0.5 / 2 / 80 | 0.151 |
| Gate licons, two rows of 114 a bar, the outer row behind 0.428 ohm of bar poly | (152/114 parallel with 152/114 + 0.428) / 2 bars | 0.379 |
| Gate mcons | 9.3 / 434 | 0.021 |
| Metal1 bars, 39.7 um between straps, fed from both ends | 0.125 x 39.7 / 1.2 / 12 / 2 bars | 0.172 |
| Straps, metal1 to metal4 in parallel (0.0171 ohm/sq) | 2 x (0.25 x 0.0171 x 5.2 / 2 + 0.0625 x 0.0171 x 4.0 / 2) | 0.027 |
| Metal4 link, pin to each strap | 0.047 x 19.85 / 5.5 / 2 | 0.085 |
| **Gate total** (high corner 2.14) | | **1.67** |
| SRC licons, 7 a strip, 39 strips of two fingers and 2 of one (weight 0.0247) | 185 / 7 x 0.0247 | 0.652 |
| SRC mcon, via1 and strip metal | (9.3 / 7 + 4.5 / 3 + 0.25 + 0.125 x 2.2 / 0.29) x 0.0247 | 0.099 |
| SRC bus vias and plate | 3.41 / 873 + 3.41 / 864 + 0.38 / 48 + 0.0107 x 19.45 / 4 / 6 | 0.025 |
| **SRC total** (high corner 1.28) | | **0.78** |
| D licons, 14 a strip, 15 strips | 185 / 14 / 15 | 0.881 |
| D mcon, via1 and strip metal | (9.3 / 14 + 4.5 / 7 + 0.4 + 0.125 x 2.4 / 0.6) / 15 | 0.147 |
| D bus vias and metal | 2 x 3.41 / 259 + 0.38 / 9 + 0.0107 x 7.5 / 3 / 6 | 0.072 |
| **D total** (high corner 1.82) | | **1.10** |
| M1D licons, M1's 40 drain strips and M2's 16 source strips | 185 / 7 / 40 + 185 / 14 x 0.0644 | 1.512 |
| M1D mcon, via1, strips and bus | (9.3 / 7 + 4.5 / 3 + 1.19) / 40 + 0.010 + (9.3 / 14 + 4.5 / 7 + 0.4 + 0.125 x 2.36 / 0.6) x 0.0644 | 0.252 |
| **M1D total** (high corner 2.85) | | **1.77** |

The finger term alone is 0.84 ohm, as planned, but the licons on poly, the short necks and the bars bring the gate to 1.67 ohm. Without the diffusion licons, SRC would be 0.13 ohm and D 0.22 ohm. benches/lna_core.sp places RGATE (1.67 ohm) ahead of the GATE pin, RSRC (0.78 ohm) between SRC and Ls, and RD (1.10 ohm) between D and the tank. RGATE also carries Cex's current there, which errs on the safe side. M1D lies inside the cell and cannot be reached from outside, so its 1.77 ohm is recorded here only. It sits in series with the 20 ohm that M2's source presents. The same three resistors belong in spice/arophase.spice beside XCORE.

### Gain bench

benches/lna_core.sp loads the core as the macro does. D sees 4 nH with 7.665 ohm in series (Q 8 at 2.44 GHz) from VDDF = {vdd}, the 14 x 14 um MIM tank capacitor, and the 18 x 18 um MIM Co into 50 ohm. SRC goes to VSS through 0.3 nH with 0.575 ohm. GATE is fed from 50 ohm through a 30 x 30 um MIM DC block. VG comes from a replica of two M1 fingers (W = 5 um, nf = 2) that carries 162.5 uA, M1's mid-code 6.5 mA over 40, through the bias block's res_high_po filter and a 22 x 22 um MIM. VCAS comes from the bias block's diode stack (L = 0.5 um, W = 2 over W = 8 um), fed with 50 uA by a pfet mirror. The bench prints M1's current and the voltage gain from the source side of RGATE to the tank side of RD at 2.44 GHz.

The row core_gain asks for at least 11.6 dB at every corner. The S21 budget asks for 13 dB at ss_hot, the input loop (Q_in about 1.3) puts 1.3 times the source EMF on GATE, and Co into 50 ohm passes 0.45 of v(D) to RFOUT. So S21 = 2 x 1.3 x 0.45 x the core's gain, and the core must give 13 - 20 log10(1.17) = 11.6 dB.

`signoff run signoff/lna_core.toml` (extracted, C only) ends with SIGNOFF PASS in about 5 s. The bench's VG replica is its own (two M1 fingers at 162.5 uA), so the core's current here is not the macro's, which lna_bias sets. DRC finds no violation in the kit's KLayout deck or in Magic's drc(full) rules, and LVS matches the 4 devices (112 extracted: 80 and 30 fingers, Cex and R_b) and 6 ports. The configuration points at build/layout/lna_core/lna_core.mag with its folder in mag_path, because signoff writes the GDS from it afresh and both its DRC and LVS accept that cleanly.

| Corner | M1 current (mA), extracted | Gain (dB), extracted | Gain (dB), schematic |
|---|---|---|---|
| tt, 1.8 V, 27 C | 5.75 | 17.10 | 16.81 |
| ss_hot, 1.62 V, 105 C, R and C high | 5.38 | 14.54 | 14.49 |
| ss_cold, 1.62 V, -40 C, R and C high | 5.03 | 16.02 | 15.97 |
| ff_cold, 1.98 V, -40 C, R and C low | 6.38 | 19.33 | 18.75 |

The extracted columns are from the run with Cex at 8 x 8 um. The schematic column is from the first drawing (Cex 10 x 10 um), from `signoff sim signoff/lna_core.toml gain --corner NAME --schematic`. The extracted netlist simulates each finger as its own device. Against the schematic's single nf = 80 device its M1 current differs by -3 to +8%, and its gain is 0.1 to 0.6 dB higher despite the 216 fF of wiring. Two hand runs of the signoff deck show the weight of the estimates: with the high-corner resistances (2.14, 1.28 and 1.82 ohm) the ss_hot gain is 14.30 dB, and at tt the three resistors cost 0.57 dB (17.72 dB and 6.01 mA without them), mostly through SRC.

## lna_load

lna_load holds the tank capacitor and the switched load bank on the cascode drain D. The tank capacitor CT is one cap_mim_m3_1 of 12 x 12 um from D to VSS. The bank is three res_high_po_5p73 segments (L = 2.4 um, about 70 ohm together) from D to NL, returned to VDDF by the pfet switch SL (W = 100 um, L = 0.15 um, 20 fingers of 5 um). SL's gate GL is fed from LOAD_ONB through RGL, a res_high_po_0p35 of L = 9.6 um (10 kohm). layout/lna_load.tcl draws the block with the kit's Magic generators, and `make layout` writes build/layout/lna_load/lna_load.mag, its four generated cells and lna_load.gds.

### Floorplan

The block is one column. From the top down it holds the tank, the D stack, the three bank segments side by side in one guard ring, the NL plate, the switch in its n-well, the VDDF bus and the gate feed, all inside a substrate tap ring 0.8 um wide.

- The bank segments run vertically at x = -6.21, 0 and 6.21 um, so their top ends (D) and bottom ends (NL) each form one row. Every end has the same via array, so the three segments see the same wiring.
- D is an 18 x 2 um bar of metal1 to metal4 over the top ends, with 255 via1, 176 via2 and 176 via3 cuts. A metal4 link, 13.6 um wide, runs from the bar into the top plate of the tank. The tank is turned by 270 degrees, so the via3 column that the generator draws on its bottom plate faces away from D.
- NL is a metal2 plate over the bottom ends (255 via1), narrowed to 9.2 um where it meets the switch.
- The switch strips alternate between VDDF (the 11 even strips, both outer ones included) and NL (the 10 odd strips), so NL carries the smaller junction. Each strip is lifted to metal2 only on the half that faces its own bus, with 6 via1 cuts. Strips of opposite nets therefore never run side by side on metal2.
- For L under 0.26 um the generator contacts the gates at alternate ends, so a metal1 bar joins the heads at each end of the fingers. A metal1 strap on the right joins both bars and runs down to the far end of RGL.
- The switch's n-tap ring has its contacts on the bottom side only. There it joins the VDDF bus (metal1 to metal3, 11.2 x 1.65 um, 96 via1 and 81 via2 cuts), which also collects the source strips.
- RGL lies horizontally under the VDDF bus. Its near end is lifted to a metal2 pad for LOAD_ONB.
- The tank's metal3 bottom plate is widened on both sides into metal3 wings, which drop through via2 and via1 stacks onto the tap ring. The guard rings of the bank and of RGL are tied to the tap ring on metal1.

| Port | Layer | Drawn as |
|---|---|---|
| D | metal4 | bar over the bank's top ends, labelled at its centre |
| LOAD_ONB | metal2 | pad on the near end of RGL |
| VDDF | metal3 | bus below the switch, labelled at its centre |
| VSS | metal1 | substrate tap ring, labelled on its left side |

NL and GL carry plain labels, so the extracted netlist keeps their names.

The block measures 853 um2 (signoff's lna_load.area_um2) with the re-centred tank and bank.

![lna_load layout](plots/layout_lna_load.png)

### Wiring capacitance

Magic extracts 71.5 fF of wiring capacitance (lna_load.wiring_fF) in the final drawing. The table below is from the first drawing (14 x 14 um tank, 2.8 um segments), which had 76.5 fF.

| Net | To VSS | To VDDF | To GL | To the other of D and NL | Total (fF) |
|---|---|---|---|---|---|
| D | 27.4 | 0.01 | 0.01 | 1.0 | 28.5 |
| NL | 4.9 | 18.7 | 3.1 | 1.0 | 27.7 |

The rest is VDDF to VSS (11.7 fF, mostly the n-well), GL to VDDF (7.0 fF) and small terms on GL and LOAD_ONB.

Most of the capacitance on D comes from the tank capacitor itself. When the script is extracted without the tank, D has 7.5 fF to VSS. The tank alone carries 19.7 fF between its plates on top of the MIM device. That is Magic's metal4 over metal3 overlap (84 aF/um2 over the 185 um2 top-plate contact, and 70.5 aF/um of sidewall, in sky130A.tech). The tech file keeps the MIM layers on planes of their own, so the capm top plate does not shield the overlap. It is probably counted twice, once in this capacitor and once in the MIM model. The sign-off simulates it as extracted.

NL's capacitance to VDDF is mostly the 20 interleaved finger strips, about 2 fF a strip. The first draft widened every strip to 0.29 um of metal1 over its full length, and NL to VDDF was then 20.0 fF. Only the via rows now widen the strips (0.26 um), which brings it to 18.7 fF.

In the off state NL hangs on D through the bank, so nearly all of its capacitance adds to the tank. Together the wiring moves the bank-off resonance at tt from 2.536 GHz (the extracted netlist with its wiring capacitors taken out) to 2.460 GHz. The 20 finger devices of the extracted netlist change little on their own: the schematic's single 20-finger device gives 2.541 GHz.

### Wiring resistance

Extraction is capacitance only, so the resistance of the bank's path is computed from the drawn geometry. benches/lna_load.sp places it as one resistor, rwire, in series with each copy's VDDF pin. D, the bank, NL and the switch form one series loop, so the resistance can sit anywhere in that loop. signoff/lna_load.toml sets rwire per corner from the tt, high and low values of sky130A.tech. Cut counts are read from the built GDS.

| Part | tt arithmetic | tt (ohm) |
|---|---|---|
| Drain strips, 10 strips of 14 licon (585 ohm on p+), 14 mcon, 6 via1, weight 0.1 each | 0.1 x (585 / 14 + 9.3 / 14 + 0.4 + 4.5 / 6 + 0.125 x 1.9 / 0.29) | 4.44 |
| Source strips, 11 strips, weight 9 x 0.01 + 2 x 0.0025 = 0.095 | 0.095 x (585 / 14 + 9.3 / 14 + 0.4 + 4.5 / 6 + 0.125 x 2.2 / 0.29) | 4.23 |
| VDDF bus, metal2 and metal3, 81 via2 | 3.41 / 81 + 0.017 | 0.06 |
| NL, 255 via1, 288 mcon, plate to the outer ends | 4.5 / 255 + 9.3 / 288 + 0.022 | 0.07 |
| D, 255 via1, 176 via2, 176 via3, 288 mcon, metal4 bar | | 0.12 |
| **Total** (high 13.4, low 5.2) | | **8.9** |

As in lna_core, the diffusion licons are counted on top of the model's rdsw, as Magic's resistance extraction would count them. They are 8.15 ohm of the 8.9 ohm, so without them the path has 0.78 ohm. With the first sizes, the 13.4 ohm at ss_hot lowered the schematic's step from 6.14 to 5.72 dB.

### Impedance bench

benches/lna_load.sp holds two copies of the block, one with LOAD_ONB tied through 200 ohm to VDDF (bank off) and one tied through 200 ohm to VSS (bank on). Each copy's D sees the 4 nH load inductor with 7.665 ohm in series (Q 8 at 2.44 GHz) from VDDF = {vdd}, and Co, a kit MIM of 18 x 18 um, into 50 ohm. A unit AC current into D reads Z_D. The bench prints |Z_D| of each copy at 2.44 GHz, the step 20 log10(|Z_D off| / |Z_D on|) and the frequency where the bank-off Z_D is real. signoff notes that the two Co capacitors are kit devices in no layout, because Co belongs to lna_output.

The row load_step asks for 5.4 to 9.3 dB at every corner. The plan wants the bank to lower the drain impedance by 8 dB, and the macro's steps must stay within 6 to 10 dB, so it allows 8 dB plus or minus 2 dB. This bench has no core on D, so its tank resonates above 2.44 GHz, and the step reads low. The band was set with the first sizes, where the schematic with no wiring resistance gave 6.14 dB at ss_hot and 8.62 dB at ff_cold. It keeps the plan's 4 dB width and is centred on those two extremes (7.38 dB), which gives 5.38 to 9.38 dB, rounded inwards. That leaves 0.7 dB on each side for the layout's capacitance and wiring resistance.

### Results

`signoff run signoff/lna_load.toml` ends with SIGNOFF PASS in about 6 s of wall time. DRC finds no violation in the kit's KLayout deck or in Magic's drc(full) rules, LVS matches the 6 devices (25 extracted: 20 fingers, 3 segments, RGL and CT) and the 4 ports, and the extraction is C only. With the final sizes (12 x 12 um tank, 2.4 um segments) the extracted step is 7.49 dB at tt, 6.11 dB at ss_hot, 6.30 dB at ss_cold and 8.59 dB at ff_cold, inside the row's 5.4 to 9.3 dB. The bench's tank has no core on D and now resonates at about 2.7 GHz at tt, so this row checks the bank's ratio and not the macro's step, which the rf bench of the macro holds (see the design notes).

## lna_bias

lna_bias is the cascode bias with current trim. IREF (100 uA) enters the diode MA, and the base leg MB with the switched trim legs MT0, MT1[1:0] and MT2 sums (4 + BIAS) / 8 of it into PD. The pfet diode MP and the mirrors MQ (3 x MP) and MQC (MP / 2) copy that current into the replica MR under its cascode MR2 (VGR) and into the diode stack MC1 over MC2 (VCR). VGR and VCR reach VG and VCAS through 20 kohm res_high_po_0p35 resistors, each filtered by two 22 x 22 um MIMs to VSS. layout/lna_bias.tcl draws it with the kit's Magic generators, and `make layout` writes build/layout/lna_bias/lna_bias.mag, its ten generated cells, and lna_bias.gds.

### Floorplan

Both mirrors are built from single-finger units, so that each leg can be spread along one row. Every unit has the same orientation, with its source strip on the left and its drain strip on the right, and the units sit at a 2 um pitch. A dummy unit with its gate, source and drain on the row's supply closes each end.

The nfet row holds 19 units of W = 2 um, L = 1 um plus the two dummies (D). Every leg is mirror-symmetric about the middle unit, which is MT0:

    D A B A T2 A T1 B A T2 T0 T2 A B T1 A T2 A B A D

Here A is MA (8 units), B is MB (4), T0 is MT0 (1), T1 is MT1[1:0] (2) and T2 is MT2 (4). The gates share one metal1 bus (IREF), and each MA drain joins that bus directly. Every other drain rises on metal2 to its own metal1 track (PD, T0, T1 or T2) above the bus, and the sources drop to the VSS bus.

The pfet row holds 36 units of W = 4 um, L = 1 um plus the two dummies, in an n-well with an n-tap strip along its top that carries the VDDF bus. Its pattern repeats a palindrome of nine, so every leg is centred between units 18 and 19:

    D QPQQCQQPQ QPQQCQQPQ QPQQCQQPQ QPQQCQQPQ D

Here P is MP (8 units), Q is MQ (24) and C is MQC (4). The gates share the PD bus below the row, each MP drain joins that bus, and the MQ and MQC drains drop on metal2 to the VGR and VCR tracks beneath it.

The trim switches sit between the two rows with their gate contacts down. ST0 is W = 2 um, ST1 is W = 4 um, and ST2 (W = 8 um, nf = 2) is drawn as two W = 4 um devices. Each drops its T strip to its leg track and lifts its PD strip to the pfet gate bus, and its gate runs to the left edge on its own metal1 line. The replica MR and its cascode MR2 are drawn as lna_core draws M1 and M2, with the VRD bus between them. MC2 stands on the VSS bus with MC1 beside it. The two resistors run across the right half, and the two MIM pairs form a row below the VSS bus, CC on the left and CG on the right, each pair's top plates joined by a metal4 bar. A p-tap strip under the VSS bus ties the substrate along the whole block.

| Port | Layer | Drawn as |
|---|---|---|
| IREF | metal1 | the nfet gate bus, labelled at its centre |
| BIAS[2], BIAS[1], BIAS[0] | metal1 | the switch gate lines, labelled at the left edge |
| VG | metal4 | the top-plate bar of CG, labelled at its right end |
| VCAS | metal4 | the top-plate bar of CC, labelled at its left end |
| VDDF | metal1 | the n-tap strip above the pfet row |
| VSS | metal1 | the p-tap strip along the bottom of the circuit, joined to the MIM bottom plates by two metal3 straps |

The block measures 99.2 x 45.5 um (4515.9 um2, signoff's lna_bias.area_um2), and the MIM row takes half of it. Magic extracts 400.7 fF of wiring capacitance (lna_bias.wiring_fF). The largest parts are VCAS to VSS 97 fF and VG to VSS 95 fF, from the metal4 bars over the bottom plates, which add to the 2 pF filters. VDDF to VSS is 53 fF and VDDF to PD 27 fF.

![lna_bias layout](plots/layout_lna_bias.png)

LVS accepts the split units. Magic extracts 78 devices, and after netgen merges parallel devices of equal length and drops the four shorted dummies, the 20 devices and 8 ports of spice/lna_bias.spice match. The kit's netgen setup adds the widths of parallel MOS devices and ignores nf, so the eight W = 2 um units of MA match the schematic's W = 16 um, nf = 8 device, and the two W = 4 um halves of ST2 match its W = 8 um, nf = 2 device.

### Replica and M1

M1 (in lna_core) carries 20 times the current of MR (in lna_bias), and the two blocks keep that ratio as follows.

- Both use the same finger, 2.5 x 0.15 um. M1 has 80 fingers and MR has 4.
- Both are placed unrotated, with the gates running up the page, as layout/lna_core.tcl places M1.
- Both are the same device after extraction, where every finger is its own W = 2.5 um, L = 0.15 um device. In the schematic a replica of W = 5 um, nf = 2 gave 37 to 59 times its current in M1 over the corners, and W = 10 um, nf = 4 gives 19.7 to 21.7 (see the design notes).
- MR2 copies M2 at M2's current density (7.5 um over 150 um, 1 / 20), so MR's drain sits near M1's.
- MR has M1's surroundings. Its gate heads are merged into bars at both ends and a dummy poly line lies 0.075 um beyond each end of its diffusion, tied into the bars.

Two differences remain. MR2's 2.5 um fingers use nshort_model.32 while M2's 5 um fingers use nshort_model.16, so MR's V_DS is 0.64 V against M1's 0.71 V at code 7 and tt (0.68 V against 0.76 V at code 0). M1 also sees 1.355 ohm at its source (RSRC 0.78 ohm and the 0.575 ohm loss of Ls), which takes 10 mV off its V_GS at 7.4 mA. At gm / Id = 8.2 /V that is about 8%, so the ratio falls to 18.6 to 19.6 at code 7 and 19.5 to 20.9 at code 0 (extracted).

### Mismatch

The kit models threshold mismatch only, per instance, in $PDK_ROOT/sky130A/libs.tech/combined/continuous. models_global.spice gives 3.356 mV um for nfet_01v8 and 5.856 mV um for pfet_01v8, divided by the square root of W L. For the nfet, models_fet.spice multiplies it by a geometry factor (1.18 for W = 2, L = 1 um and 1.73 for W = 2.5, L = 0.15 um). A unit of the nfet mirror has 2.80 mV, a unit of the pfet mirror 2.93 mV, and a finger of MR or M1 9.49 mV. Each spread below is gm / Id times the spread of the threshold difference between the two sides, with gm / Id from a schematic run at tt (MA 8.5 /V, MP and MQ 9.0 /V at code 0 and 5.7 /V at code 7, M1 12.3 /V and 8.2 /V, reduced by M1's source degeneration of 5% and 8%).

| Source of spread in M1's current (1 sigma, tt) | Threshold difference | Code 0 | Code 7 |
|---|---|---|---|
| MR against M1, 4 fingers against 80 | 4.86 mV | 5.7% (0.167 mA) | 3.7% (0.273 mA) |
| nfet mirror, 8 MA units against 4 or 11 output units | 1.71 mV or 1.30 mV | 1.45% (0.042 mA) | 1.10% (0.082 mA) |
| pfet mirror, 8 MP units against 24 MQ units | 1.20 mV | 1.07% (0.031 mA) | 0.68% (0.050 mA) |
| Total, root sum of squares | | 6.0% (0.175 mA) | 3.9% (0.289 mA) |
| 100 fixed-seed samples, extracted | | 5.65% (0.165 mA) | 3.60% (0.268 mA) |

The sample run is `signoff sim signoff/lna_bias.toml mirror --corner tt --samples 100`, which takes about 40 s on two cores. In it the ratio to the replica spreads by 5.26% (code 0) and 3.37% (code 7), and the replica current by 1.67% and 1.19%, close to the estimates above. The replica's four fingers set most of the spread. One BIAS step moves M1 by about 0.75 mA (20 x 3 x 12.5 uA), so one sigma costs a quarter to two fifths of a trim step. The rows below hold the nominal current and do not include mismatch. At 3 sigma, M1 at code 7 would reach 8.3 mA at tt, still under 8.4 mA.

### Results

The bench (benches/lna_bias.sp) loads the bias block with the drawn lna_core, with the estimated SRC and D wiring of spice/arophase.spice (RSRC 0.78 ohm, RD 1.10 ohm), Ls of 0.3 nH with 0.575 ohm, and the 4 nH load with 7.665 ohm from VDDF to D. IREF comes from a 100 uA source, each BIAS pin from a source through 200 ohm, and VDDF from {vdd}. It runs code 7, alters the pin sources to 0 V and runs code 0, and checks that each operating point reached its pins. M1's current is read from a 0 V source in series with D. benches/lna_bias_ratio.py then finds MR's devices in the simulated netlist by their nets (gate VGR, channel from VRD to VSS), because the extracted netlist numbers devices afresh, and divides M1's current by their sum.

The configuration (signoff/lna_bias.toml) lists lna_core with its own layout, so the bench's M1 is the drawn one and its 80 fingers are simulated one by one, as MR's are. Its DRC and LVS run with lna_bias's. The rows come from the plan. Code 0 holds 3.0 mA (20 x 150 uA) within 0.5 mA. Code 7 must stay under 8.4 mA, the 9 mA supply limit at tt less the bias block's own 0.55 mA at code 7, and over 6.0 mA, the plan's code 4 current (20 x 300 uA), so that the top code still reaches above the design centre at a slow corner.

`signoff run signoff/lna_bias.toml` ends with SIGNOFF PASS in about 8 s. DRC finds no violation in the kit's KLayout deck or in Magic's drc(full) rules, for lna_bias and lna_core, and LVS matches both. The extracted figures are from that run, and the schematic figures from `signoff sim signoff/lna_bias.toml mirror --corner NAME --schematic`.

| Corner | M1 at code 0 (mA), extracted | schematic | M1 at code 7 (mA), extracted | schematic | Ratio to MR, codes 0 and 7, extracted | schematic |
|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 2.922 | 2.922 | 7.435 | 7.445 | 19.96, 18.94 | 19.96, 18.97 |
| ss_hot, 1.62 V, 105 C, R and C high | 2.816 | 2.847 | 7.167 | 7.194 | 19.54, 18.91 | 19.78, 19.07 |
| ss_cold, 1.62 V, -40 C, R and C high | 2.701 | 2.737 | 6.694 | 6.726 | 19.51, 18.63 | 19.81, 18.85 |
| ff_cold, 1.98 V, -40 C, R and C low | 3.108 | 3.061 | 7.862 | 7.840 | 20.94, 19.60 | 20.58, 19.41 |
| Limit | 2.5 to 3.5 | | 6.0 to 8.4 | | | |

The replica carries 138 to 148 uA at code 0 and 359 to 401 uA at code 7 (extracted), against 150 and 412.5 uA planned, and the bias block draws 0.49 to 0.58 mA from VDDF at code 7. Without the estimated RSRC and RD, the schematic gives 3.01 mA and 7.83 mA at tt.

## lna_decap

lna_decap is the supply filter. R_f is 60 parallel res_high_po_5p73 segments (5.73 um wide, 2 um long) from VDDA to VDDF, and the decoupling is 48 cap_mim_m3_1 units of 25 x 25 um from VDDF to VSS. layout/lna_decap.tcl draws it with the kit's Magic generators, and `make layout` writes build/layout/lna_decap/lna_decap.mag and .gds.

### Floorplan

The resistors form two half arrays of 2 rows by 15 segments, 8 um apart, each inside its own substrate guard ring. The MIM array (8 x 6 units) sits above them.

| Net | Layer | Drawn as |
|---|---|---|
| VDDA | met2, met3 and met4 stacked | a 7.6 um strip along the inner ends of both rows, fed by an 11 um feeder between the halves. The port label is on met4 at the bottom of the feeder |
| VDDF | met5 | one plane over the resistors and the MIM array. Each outer segment end has a via stack from met1 to met5, and each MIM top plate has a 10 x 10 um via4 patch. The port label is on met5 at the bottom edge, above the VDDA feeder |
| VSS | met3 | the MIM bottom plates, joined into one plane. Both guard rings are tied to it through a met1 to met3 stack on their outer sides. The port label is on met3 at the lower left corner of the array |

The block measures 223.3 x 180.0 um (40,190 um2, signoff's lna_decap.area_um2). Magic extracts 3.42 pF of wiring capacitance (lna_decap.wiring_fF), almost all of it from the VDDF plane over the VSS plane. That capacitance adds to the decoupling.

![lna_decap layout](plots/layout_lna_decap.png)

`make layout-plots` redraws the picture with scripts/layout_png.py.

### Bus resistance

Extraction is capacitance only, so the bus resistance is computed from the drawn geometry. The sheet and via resistances are the high-corner values of sky130A.tech: met2 0.145, met3 and met4 0.056, met5 0.036 ohm/sq, and per cut mcon 23, via1 15, via2 and via3 8, via4 0.891 ohm. Cut counts are read from the GDS. Each half of the array carries 4.5 mA and taps it evenly along the bus from x = 7.7 to 94.6 um (first and last segment centres). Its mean drop is r x (7.7 + 86.9 / 3) = r x 36.7 um for a bus of r ohm per um. The two halves in parallel give r x 18.3 um.

| Path | Arithmetic | Ohm |
|---|---|---|
| VDDA feeder | 11 um / 7.6 um x 0.0235 ohm/sq (1 / (1/0.145 + 2/0.056)) | 0.034 |
| VDDA strip | 0.0235 / 7.6 = 0.00309 ohm/um, x 18.3 um | 0.057 |
| VDDA vias | 96 mcon on each of 60 pads (0.004), 7488 via1 and 8246 each of via2 and via3 (0.004) | 0.008 |
| VDDA total | | 0.099, placed as 0.10 |
| VDDF plane | met5 counted only over the 14 um height of the resistor rows: 0.036 / 14 = 0.00257 ohm/um, x 18.3 um | 0.047 |
| VDDF stacks | per pad 96 mcon, 85 via1, 52 via2, 52 via3 and 3 via4 give 1.02 ohm, / 60 pads | 0.017 |
| VDDF total | | 0.064, placed as 0.065 |

Together that is 0.165 ohm, under the 0.5 ohm that the plan allows. The values count the current as it spreads along the bus. If the whole 9 mA flowed from the port label to the farthest segment, the strips alone would be 0.29 ohm (VDDA) and 0.24 ohm (VDDF). The resistors RBUSA (0.10 ohm, in series with VDDA) and RBUSF (0.065 ohm, in series with VDDF) are placed beside the block in benches/lna_decap.sp, benches/decap.sp and spice/arophase.spice.

### Results

`signoff run signoff/lna_decap.toml` ends with SIGNOFF PASS in about 26 s. It finds no DRC error in the kit's KLayout deck or in Magic's drc(full) rules, and LVS matches all 108 devices (60 segments and 48 MIM units of the schematic's instance arrays) and the 3 ports. Its rows are the plan's budgets for this block alone: a drop of at most 45 mV and a capacitance of at least 52 pF at every corner. The bench (benches/lna_decap.sp) draws 9 mA from VDDF through RBUSF, feeds VDDA from {vdd} through RBUSA, and reads the capacitance at 10 MHz from an AC current into the block's VDDF pin.

| Corner | Drop (mV) | Capacitance (pF) | Tag |
|---|---|---|---|
| tt (1.8 V, 27 C) | 29.39 | 64.18 | extracted |
| ss_hot (1.62 V, 105 C, high R and C) | 34.10 | 71.69 | extracted |
| ss_cold (1.62 V, -40 C, high R and C) | 32.46 | 71.69 | extracted |
| ff_cold (1.98 V, -40 C, low R and C) | 25.05 | 57.08 | extracted |

The same run plants tests/faults/lna_decap_open_via.patch, which leaves the via4 cuts out of the VDDF stacks. LVS catches it, because every segment's VDDF end is then open.
