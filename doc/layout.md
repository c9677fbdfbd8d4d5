# Layout

Every analog block is drawn in Magic: lna_input, lna_core, lna_load, lna_output, lna_bias and lna_decap. Each is one Tcl script under layout/ that places the kit's devices with Magic's sky130 device generators and wires them with plain paint commands. `make layout` runs every script and writes the .mag views and a GDS into build/layout/NAME/, and `make layout-plots` redraws the pictures in doc/plots with scripts/layout_png.py (it needs $PYTHON_EXE, which has the klayout module). GDS, .mag and extraction files are never committed.

Each block has its own configuration, signoff/NAME.toml, with tt and three extreme corners and a row on the block alone, and signoff/arophase.toml simulates the extracted netlists (C only) of all six in every rf, tran, board, decap and model run. No schematic of a drawn block carries a wire load. Extraction holds no resistance, so the resistance of M1's gate, of the SRC, D and bank paths, of the input and output bypasses and of the supply buses is computed from the drawn geometry and placed as estimated resistors at the blocks' pins in spice/arophase.spice and in the benches. A path that ends on an inner node of a block (a bank bit, the C_max switch, a pad leg) cannot be reached there, and its estimate is recorded under its block. Inductors, pads and lna_ctrl are not drawn.

| Block | Area (um2) | Wiring capacitance (fF) | Own row | Configuration |
|---|---|---|---|---|
| lna_input | 13140 | 935 | pad_atten, 7 to 9 dB of \|S21\| from bypass to pad, and bank_step, at most 8 degrees | signoff/lna_input.toml |
| lna_core | 1641 | 239 | core_gain, at least 11.6 dB from GATE to D | signoff/lna_core.toml |
| lna_load | 853 | 72 | load_step, 5.4 to 9.3 dB of Z_D | signoff/lna_load.toml |
| lna_output | 2463 | 204 | pad_atten, 7 to 9 dB of \|S21\| from mode 2 to mode 3 | signoff/lna_output.toml |
| lna_bias | 4818 | 521 | m1_code0 (2.5 to 3.5 mA), m1_code7 (6.0 to 8.3 mA), saturation_margin (at least 50 mV), vg_filter_tau and vcas_filter_tau (at most 8 ns) | signoff/lna_bias.toml |
| lna_decap | 41760 | 3408 | drop (at most 45 mV) and capacitance (at least 52 pF) | signoff/lna_decap.toml |
| Total drawn | 64675 | | | |

The areas and capacitances are signoff's lna_NAME.area_um2 and lna_NAME.wiring_fF from `signoff run signoff/NAME.toml`. The plan reserves about 0.06 mm2 more for the on-chip Ls and L_load.

## lna_core

lna_core is the cascode core: M1 (nfet_01v8, 80 fingers of 2.5 x 0.15 um) from GATE to M1D with its source on SRC, M2 (30 fingers of 5 x 0.15 um) from M1D to D with its gate on VCAS, Cex (cap_mim_m3_1, 8 x 8 um) from GATE to SRC, R_b (res_high_po_0p35, L = 9.4 um, about 10 kohm) from VG to GATE, and the VCAS bypass CBYP (two cap_mim_m3_1 of 10 x 9 um, 0.37 pF) from VCAS to VSS. layout/lna_core.tcl draws it with the kit's Magic generators, and `make layout` writes build/layout/lna_core/lna_core.mag, its five generated cells, and lna_core.gds.

The schematic passes M1's and M2's drawn diffusion geometry to the kit's model: sa = sb = 0.31 um (the diffusion beyond the outer fingers) and sd = 0.33 um (between fingers). With sa = sb = sd = 0 the model leaves the length-of-diffusion stress out, and the replica in lna_bias is drawn to match M1's mean stress (see Replica and M1 under lna_bias).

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

The tap strip under the SRC bus carries a row of licon and a row of mcon along its whole length, and a metal1 strap 0.4 um wide that runs into the ring on both sides. The gate straps leave a 1.3 um gap in their metal1 where the strap passes, and bridge it on metal2 to metal4. From the strip's middle to the ring the strap is 0.125 x 22.35 / 0.4 / 2 = 3.5 ohm, where the li alone was about 477 ohm.

The VCAS bypass fills the free corners on either side of M2, above the M1D bus. Each MIM has its bottom-plate contact towards the ring, and its metal3 bottom plate runs over the ring and drops to it through via2 and via1. A metal4 link and a via stack join each top plate to the nearer M2 gate strap. The capm keeps 1.34 um from the M1D bus and from the stack, which are unrelated metal3 (capm.11). No metal1, li, poly or diffusion edge lies under a capm (capm.10). The two MIMs give 0.37 pF, about 175 ohm at 2.44 GHz, and the 0.5 pF of lna_bias's VCAS filter lies in parallel across the route.

Cex sits under the SRC bus, turned by 90 degrees so that the bottom-plate contact that the generator always draws on metal4 faces away from the GATE link. Its metal3 bottom plate joins the SRC bus directly. R_b lies along the bottom left, with its GATE end on the left gate strap.

At 9 mA the kit's current density limits (2.8 mA/um on metal1 and metal2, 6.8 mA/um on metal3 and metal4, at Tj = 90 C, from the sky130_fd_sc_hd technology LEF) ask for 3.2 um of metal2 or 1.3 um of metal3. The 4 um SRC and 3 um D buses, stacked to metal5, are therefore set by resistance, not by current. Each M1 strip carries at most 0.23 mA on 0.29 um of metal2 (0.8 mA/um) through 3 via1 cuts (0.08 mA a cut, against 0.29 mA). Each M2 strip carries 0.6 mA, so its metal2 is 0.6 um wide (1.0 mA/um) with 7 via1 cuts (0.09 mA a cut). These limits hold at 90 C, and the margins are kept wide because ss_hot runs at 105 C.

The block measures 46.55 x 35.25 um (1641 um2, signoff's lna_core.area_um2). Magic extracts 239 fF of wiring capacitance (lna_core.wiring_fF). The largest parts are SRC to M1D 39 fF, GATE to SRC 37 fF (in parallel with Cex), GATE to VSS 37 fF, D to M1D 32 fF, VCAS to VSS 29 fF (the bypass wiring, in parallel with CBYP) and GATE to M1D 19 fF. Cex was first 10 x 10 um. After the whole macro was extracted, the input loop resonated at 2.36 GHz, and Cex went to 8 x 8 um (see the design notes).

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

benches/lna_core.sp loads the core as the macro does. D sees 4 nH with 7.665 ohm in series (Q 8 at 2.44 GHz) from VDDF = {vdd}, the 14 x 14 um MIM tank capacitor, and the 18 x 18 um MIM Co into 50 ohm. SRC goes to the core's VSS pin through the macro's Ls path (0.0155 nH of route, Ls of 0.10 nH with 0.192 ohm, 0.0277 nH of return), and that pin reaches the bench's ground through VSSC's 0.1 nH of down-bonds. RGATE, RSRC and RD are the macro's corner-following estimates. GATE is fed from 50 ohm through a 30 x 30 um MIM DC block. VG comes from a copy of lna_bias's replica (MR under MR2, four and six fingers of M1's shape) that carries 325 uA, M1's mid-code 6.5 mA over 20, through the bias block's VG filter (1 kohm, 2 pF). VCAS comes from a copy of the bias block's generator: 25 uA folded by MPC and MQC into 100 uA through MC1 over R_CM, and the VCAS filter (1 kohm, 0.5 pF). The copy's replica carries no sa, sb or sd, as the extracted M1 carries none. The bench prints M1's current and the voltage gain from the source side of RGATE to the tank side of RD at 2.44 GHz.

The row core_gain asks for at least 11.6 dB at every corner. The S21 budget asks for 13 dB at ss_hot, the input loop (Q_in about 1.3) puts 1.3 times the source EMF on GATE, and Co into 50 ohm passes 0.45 of v(D) to RFOUT. So S21 = 2 x 1.3 x 0.45 x the core's gain, and the core must give 13 - 20 log10(1.17) = 11.6 dB.

`signoff run signoff/lna_core.toml -j 2` (extracted, C only) ends with SIGNOFF PASS in about 6 s. The bench's bias is its own copy at a fixed 325 uA, so the core's current here is not the macro's, which lna_bias sets. DRC finds no violation in the kit's KLayout deck or in Magic's drc(full) rules, and LVS matches the 5 devices (114 extracted: 80 and 30 fingers, Cex, R_b and the two bypass MIMs) and 6 ports. The configuration points at build/layout/lna_core/lna_core.mag with its folder in mag_path, because signoff writes the GDS from it afresh and both its DRC and LVS accept that cleanly.

| Corner | M1 current (mA), extracted | Gain (dB), extracted | M1 current (mA), schematic | Gain (dB), schematic | VCAS (V) |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 6.10 | 16.83 | 6.58 | 16.77 | 1.30 |
| ss_hot, 1.62 V, 105 C, R and C high | 5.88 | 14.39 | 6.52 | 14.46 | 1.33 |
| ss_cold, 1.62 V, -40 C, R and C high | 5.80 | 15.86 | 6.56 | 15.91 | 1.24 |
| ff_cold, 1.98 V, -40 C, R and C low | 6.56 | 18.90 | 6.82 | 18.63 | 1.25 |

The extracted columns are from `signoff sim signoff/lna_core.toml gain --corner NAME` (the same figures as the sign-off run), the schematic columns from the same command with --schematic. In the schematic run M1 carries its diffusion stress and the bench's replica does not, so M1 reads 4 to 13% high there. The extracted netlist simulates each finger as its own device, with no stress terms.

VCAS is now set against VSS at 1.24 to 1.33 V, where it followed VDDF (about 1.7 V at tt) before, so M1 works at 0.27 to 0.42 V of V_DS instead of about 0.7 V. That costs the core about 0.35 dB at equal current. Hand runs of this bench at tt (schematic, the earlier replica, VCAS forced) gave 16.87 dB at 5.53 mA with VCAS at 1.7 V and 16.52 dB at 5.61 mA with 1.3 V. The same runs set the bypass: with VCAS held at 1.3 V through 5 kohm, 0.45 pF at VCAS cost 0.35 dB against an ideal ground and 1.45 pF cost 0.12 dB, so CBYP takes all the free area and lna_bias's filter capacitor adds to it. Two hand runs of the signoff deck show the weight of the estimates: with the high-corner resistances (2.14, 1.28 and 1.82 ohm) the ss_hot gain is 14.30 dB, and at tt the three resistors cost 0.57 dB (17.72 dB and 6.01 mA without them), mostly through SRC.

## lna_load

lna_load holds the tank capacitor and the switched load bank on the cascode drain D. The tank capacitor CT is one cap_mim_m3_1 of 12 x 12 um from D to VSS. The bank is three res_high_po_5p73 segments (L = 2.5 um, about 72 ohm together) from D to NL, returned to VDDF by the pfet switch SL (W = 100 um, L = 0.15 um, 20 fingers of 5 um). SL's gate GL is fed from LOAD_ONB through RGL, a res_high_po_0p35 of L = 9.6 um (10 kohm). layout/lna_load.tcl draws the block with the kit's Magic generators, and `make layout` writes build/layout/lna_load/lna_load.mag, its four generated cells and lna_load.gds.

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

Extraction is capacitance only, so the resistance of the bank's path is computed from the drawn geometry. D, the bank, NL and the switch form one series loop, so the resistance can sit anywhere in that loop, and benches/lna_load.sp and spice/arophase.spice place it at the VDDF pin. Cut counts are read from the built GDS. The switch's diffusion licons (585 ohm a cut, 14 on a 5 um finger, 209 ohm um a row) are left out, because the pfet model's rdsw (547.9 ohm um at tt for the switch's bin, source and drain together) already holds both rows.

| Part | tt arithmetic | tt (ohm) |
|---|---|---|
| Drain strips, 10 strips of 14 mcon and 6 via1, weight 0.1 each | 0.1 x (9.3 / 14 + 0.4 + 4.5 / 6 + 0.125 x 1.9 / 0.29) | 0.263 |
| Source strips, 11 strips, weight 9 x 0.01 + 2 x 0.0025 = 0.095 | 0.095 x (9.3 / 14 + 0.4 + 4.5 / 6 + 0.125 x 2.2 / 0.29) | 0.259 |
| VDDF bus, metal2 and metal3, 81 via2 | 3.41 / 81 + 0.017 | 0.06 |
| NL, 255 via1, 288 mcon, plate to the outer ends | 4.5 / 255 + 9.3 / 288 + 0.022 | 0.07 |
| D, 255 via1, 176 via2, 176 via3, 288 mcon, metal4 bar | | 0.12 |
| **Total**: mcons 0.193, vias 0.263, metal 0.314 | | **0.77** |

Each part follows the corner through the kit's sw_rcl1, sw_rcvia and metal1 sheet parameters, with tc1 1.5e-3 for the cuts and 3.18e-3 for the metal. The path held 8.9 ohm while the licons were counted on top of the model's rdsw (design notes).

### Impedance bench

benches/lna_load.sp holds two copies of the block, one with LOAD_ONB tied through 200 ohm to VDDF (bank off) and one tied through 200 ohm to VSS (bank on). Each copy's D sees the 4 nH load inductor with 7.665 ohm in series (Q 8 at 2.44 GHz) from VDDF = {vdd}, and Co, a kit MIM of 18 x 18 um, into 50 ohm. A unit AC current into D reads Z_D. The bench prints |Z_D| of each copy at 2.44 GHz, the step 20 log10(|Z_D off| / |Z_D on|) and the frequency where the bank-off Z_D is real. signoff notes that the two Co capacitors are kit devices in no layout, because Co belongs to lna_output.

The row load_step asks for 5.4 to 9.3 dB at every corner. The plan wants the bank to lower the drain impedance by 8 dB, and the macro's steps must stay within 6 to 10 dB, so it allows 8 dB plus or minus 2 dB. This bench has no core on D, so its tank resonates above 2.44 GHz, and the step reads low. The band was set with the first sizes, where the schematic with no wiring resistance gave 6.14 dB at ss_hot and 8.62 dB at ff_cold. It keeps the plan's 4 dB width and is centred on those two extremes (7.38 dB), which gives 5.38 to 9.38 dB, rounded inwards. That leaves 0.7 dB on each side for the layout's capacitance and wiring resistance.

### Results

`signoff run signoff/lna_load.toml` ends with SIGNOFF PASS in about 6 s of wall time. DRC finds no violation in the kit's KLayout deck or in Magic's drc(full) rules, LVS matches the 6 devices (25 extracted: 20 fingers, 3 segments, RGL and CT) and the 4 ports, and the extraction is C only. With the final sizes (12 x 12 um tank, 2.5 um segments) the extracted step is 7.78 dB at tt, 6.45 dB at ss_hot, 6.67 dB at ss_cold and 8.80 dB at ff_cold (`signoff sim signoff/lna_load.toml impedance`), inside the row's 5.4 to 9.3 dB. The bench's tank has no core on D and now resonates at about 2.7 GHz at tt, so this row checks the bank's ratio and not the macro's step, which the rf bench of the macro holds (see the design notes).

## lna_output

lna_output couples the drain D to RFOUT and holds the output pad. Co carries the signal from D to Y, and Co_x is switched in beside it in modes 2 and 3. Y reaches RFOUT through the bypass switch in modes 0 to 2, or through the 8 dB pi pad in mode 3. layout/lna_output.tcl draws every device of spice/lna_output.spice with the kit's Magic generators, and `make layout` writes build/layout/lna_output/lna_output.mag, its ten generated cells and lna_output.gds. The schematic carries no wire loads, because the extraction holds the drawn wiring.

| Device | Size | Role |
|---|---|---|
| CO | cap_mim_m3_1, 18 x 18 um | DC block and the series part of the L-match with L_load |
| CCX, SCX | cap_mim_m3_1, 8.5 x 8.5 um, and nfet_01v8, W = 24 um in 6 fingers of 4 um | Co_x and its switch to Y (OUT_CX) |
| RCX | res_high_po_0p35, L = 42 um (40 kohm) | holds NCX at VSS while SCX is off |
| SOBYP | nfet_01v8, W = 120 um in 24 fingers of 5 um | output bypass from Y to RFOUT (OUT_BYP) |
| SQ2, RQ2[3:0] | nfet_01v8, W = 80 um in 16 fingers, and four res_high_po_5p73 segments of L = 2.2 um | series leg of the pad |
| SQ1, RQ1[1:0] and SQ3, RQ3[1:0] | nfet_01v8, W = 40 um in 8 fingers, and two res_high_po_5p73 segments of L = 1.8 um each | shunt legs of the pad at Y and at RFOUT |
| RGCX, RGOBYP | res_high_po_0p35, L = 9.6 um (10 kohm) | gate feeds of SCX and SOBYP |
| RDC | res_high_po_0p35, L = 9.6 um | holds an AC-coupled RFOUT at 0 V |

### Floorplan

The pad forms the bottom half of the block and the two MIMs the top half, all inside a substrate tap ring 0.8 um wide.

- The pad's eight segments lie side by side in one row, the series leg in the middle (x = 0) and the shunt legs at x = -22 and +22 um, so the two shunt legs are mirror images about the series leg. All segments are 5.73 um wide with the same heads and 85 via1 cuts on each head, so the ratio of the legs is set by their segment counts and lengths alone.
- Each leg has its Y or RFOUT end at the top and its switch node (Q1, Q2, Q3) at the bottom, joined on metal2. The three pad switches stand in a row below their legs. For L under 0.26 um the generator contacts the gates at alternate ends, so one metal1 bar joins the gate heads of all three switches at each end of the fingers, and straps at both ends of the row join the two bars (OUT_PAD). The outer strips of SQ1 and SQ3 are their VSS side and drop on metal2 onto the tap ring.
- RFOUT is one bar of metal2 to metal5, 2.2 um tall and 40 um long, over the top heads of the series leg and of RQ3. It also collects the sources of SOBYP, which stands above RQ3, and the near end of RDC.
- Y starts at the top plate of Co, which stands above the series leg. A band of metal4 and metal5 runs from the top plate to the drains of SOBYP, and a trunk of metal4 and metal5, 1.7 um wide, runs in the gap between RQ1 and the series leg. The trunk joins the band, the metal2 to metal5 bar over RQ1's top heads, and a metal2 to metal4 bus under SQ2 that collects SQ2's drains.
- Magic stacks no via4 on a MIM top plate, and Co's bottom-plate contact lies on metal4 between the trunk and the top plate. The trunk therefore reaches Co on metal5, over the top plate, to via4 cuts just right of Co, and from there on metal4 into the top plate.
- SCX stands under Co_x, above RQ1. Its three odd strips (Y) drop onto RQ1's top bar, and its four even strips (NCX), both outer ones included, rise to a metal2 bar and on metal4 into Co_x's top plate. RCX runs along the top edge, from its NCX end over Co_x to its VSS end on the ring.
- Each switch with a gate feed has both gate bars joined on the side that faces the feed, which stands beside it: RGCX between SCX and the trunk, RGOBYP and RDC between Co and SOBYP.
- Every nfet lies within 15 um of the tap ring (LU.2). SOBYP is the farthest, 13.3 um from the ring's contacts.

Co and Co_x both have their metal3 bottom plates on D and their top plates on Y and NCX. The bottom plate's capacitance to the substrate (11.5 fF from D to VSS in the extraction) then adds to the tank, which L_load resonates, rather than loading Y on the 50 ohm side of Co, where the match is set. The two bottom plates are one metal3 plate. Co is turned by 180 degrees, so the via3 column that the generator draws on its bottom plate faces Co_x, and the join of the two plates is stacked to metal5 over both bottom-plate contacts for the D port. Co's terminals were swapped in xschem/lna_output.sch to match (XCO Y D, top plate first). That changes no simulation, because the kit's MIM model is a capacitor with a series resistance and has nothing to the substrate.

| Port | Layer | Drawn as |
|---|---|---|
| D | metal5 | pad over the join of the two bottom plates |
| RFOUT | metal5 | right end of the RFOUT bar |
| OUT_BYP | metal2 | pad on the far end of RGOBYP |
| OUT_PAD | metal1 | left strap of the pad switches' gate bars |
| OUT_CX | metal2 | pad on the far end of RGCX |
| VSS | metal1 | substrate tap ring, labelled on its left side |

Y, NCX, Q1, Q2, Q3, GCX and GOBYP carry plain labels, so the extracted netlist keeps their names.

The block measures 59.9 x 41.1 um (2463 um2, signoff's lna_output.area_um2). Magic extracts 204 fF of wiring capacitance (lna_output.wiring_fF). The largest parts are D to Y 31.9 fF, which lies in parallel with Co and comes mostly from Co's top-plate metal4 over its bottom plate (see lna_load's tank), RFOUT to Y 24.9 fF, which lies across the bypass and the pad, Y to VSS 20.3 fF, Q2 to Y 14.3 fF, RFOUT to VSS 12.8 fF and D to VSS 11.5 fF. The schematic's estimated wire loads, now removed, were 12 fF on Y and 15 fF on RFOUT.

![lna_output layout](plots/layout_lna_output.png)

The layout is compared with spice/lna_output.spice, the netlist that the macro's schematic runs use.

### Wiring resistance

Extraction is capacitance only. The resistance of the switched paths is computed from the drawing with the tt values listed under lna_core and the cut counts of the built GDS (14 mcon and 6 via1 cuts on each 5 um strip). As in benches/lna_core.sp, half of each strip's diffusion licons (185 / 14 / 2 = 6.6 ohm a strip) stays in the estimate, because the nfet model's rdsw holds one row.

| Path | Parts | Ohm (tt) |
|---|---|---|
| Bypass, Co to RFOUT | SOBYP's 12 drain strips 0.81 and 13 source strips 0.82, Y bar vias 0.22, band and RFOUT bar 0.12 | 2.0 |
| Series leg, Co to SQ2 | trunk, band and metal5 over Co 0.44, Y bus vias 0.04, SQ2's 8 source strips 1.29 and 9 drain strips 1.16 | 2.9 |
| Each shunt leg, switch to the ring | SQ1's (SQ3's) 4 drain strips 2.57, and 5 source strips with one via1 each onto the ring 3.50 | 6.1 |

The licons make 1.1, 1.6 and 3.1 ohm of these. The paths lie inside the block, out of the pad bench's reach, so that bench leaves them out. spice/arophase.spice places the bypass path (split into its cuts, which follow the kit's contact parameters, and its metal) at the block's RFOUT pin, where it lies in series with the bypass in modes 0 to 2 and stands for the series leg in mode 3. The shunt legs' 6.1 ohm end on the inner nodes Q1 and Q3 and are not placed. With the three values placed in a copy of the netlist at the drains of SOBYP, SQ2, SQ1 and SQ3, pad_atten fell by 0.15 to 0.25 dB in a run of the pad bench on that netlist, to 8.09 dB at tt, 7.88 dB at ss_hot, 8.07 dB at ss_cold and 8.50 dB at ff_cold, all inside the row.

### Pad bench

benches/lna_output.sp holds two copies of the block between 50 ohm ports at D and RFOUT. One is in mode 3 (OUT_PAD high, OUT_BYP low) and the other in mode 2 (OUT_BYP high, OUT_PAD low), both with OUT_CX high, so the two differ only in the pad. Each control pin is driven from {vdd} or ground through 200 ohm, and VSS returns through 0.1 nH. The bench prints |S21| of each copy at 2.44 GHz and pad_atten_db, the mode 2 value less the mode 3 value.

The row pad_atten asks for 7 to 9 dB at every corner. The pad is an 8 dB pi pad, and every gain step of the macro must stay within 8 dB plus or minus 2 dB. The mode 3 step is the pad's, so the pad alone between 50 ohm ports gets half of that tolerance, and the other half is left for its interaction with the output match in the macro.

### Results

`signoff run signoff/lna_output.toml` ends with SIGNOFF PASS in about 6 s. DRC finds no violation in the kit's KLayout deck or in Magic's drc(full) rules, and LVS matches the schematic's 19 devices (76 extracted: 62 fingers, 8 segments, 4 res_high_po_0p35 and 2 MIMs) and the 6 ports. The extraction is C only.

| Corner | S21, mode 3 (dB) | S21, mode 2 (dB) | pad_atten, extracted (dB) | pad_atten, schematic (dB) |
|---|---|---|---|---|
| tt (1.8 V, 27 C) | -11.88 | -3.58 | 8.29 | 8.28 |
| ss_hot (1.62 V, 105 C, high R and C) | -11.60 | -3.57 | 8.04 | 8.05 |
| ss_cold (1.62 V, -40 C, high R and C) | -11.52 | -3.28 | 8.24 | 8.22 |
| ff_cold (1.98 V, -40 C, low R and C) | -12.52 | -3.74 | 8.78 | 8.75 |

The S21 columns are extracted. The schematic column is `signoff sim signoff/lna_output.toml pad --schematic`, on the schematic without wire loads. With the former wire loads of 12 and 15 fF the schematic gave 8.26, 8.03, 8.20 and 8.72 dB. Every figure lies inside the row, and ff_cold comes closest to its 9 dB edge.

## lna_bias

lna_bias is the cascode bias with current trim. IREF (100 uA) enters the diode MA, and the base leg MB with the switched trim legs MT0, MT1[1:0] and MT2 sums (4 + BIAS) / 8 of it into PD. The pfet diode MP folds that current up to VDDF, and MQ (3 x MP) copies it into the replica MR under its cascode MR2, whose common node VGR is M1's gate voltage. A fixed leg, MBC[1:0], draws 25 uA at every code from the pfet diode MPC, and MQC (5 x MPC) drives 125 uA into MC1 over R_CM, which set VCR against VSS. VGR and VCR reach VG and VCAS through RC filters to VSS. layout/lna_bias.tcl draws the block with the kit's Magic generators, and `make layout` writes build/layout/lna_bias/lna_bias.mag, its generated cells, and lna_bias.gds.

| Device | Size | Role |
|---|---|---|
| MA | nfet_01v8, 8 units of W = 2, L = 1 um | reference diode, IREF / 8 a unit |
| MB, MT0, MT1[1:0], MT2 | 4, 1, 2 and 4 units | base leg and trim legs into PD |
| ST0, ST1, ST2 | nfet_01v8, W = 2, 4 and 8 um, L = 0.15 um | trim switches, on in triode |
| MP, MQ | pfet_01v8, 8 and 24 units of W = 12, L = 1 um | fold the trimmed current, and MQ feeds the replica 150 to 412.5 uA nominal |
| MBC[1:0] | nfet_01v8, 2 units | fixed 25 uA for the cascode branch |
| MPC, MQC | pfet_01v8, L = 0.5 um, W = 32 and 160 um (fingers of 8 um) | 25 uA diode and its 125 uA copy, MQC at W / L = 320 for a low V_DSAT |
| MC1 | nfet_01v8, W = 4, L = 1 um | VCAS generator diode |
| R_CM | res_high_po_0p69, L = 1.8 um, 1.4 kohm | adds 0.16 V under MC1 |
| MR2 | nfet_01v8, 6 fingers of 2.5 x 0.15 um | replica of M2, holds MR's V_DS near M1's |
| MR | nfet_01v8, 4 fingers of 2.5 x 0.15 um | replica of M1, 1 / 20 |
| RG, RC | res_high_po_0p69, L = 1 um, 1.0 kohm | VG and VCAS filters |
| CG, CC | cap_mim_m3_1, two of 22 x 22 um (2 pF) and one of 16 x 16 um (0.5 pF) | VG and VCAS filters to VSS |

### Cascode bias

VCAS must be high enough that M1 keeps its saturation margin under M2, and low enough that MQC keeps its own at 1.62 V. With 50 mV of margin on both, the window is narrowest at ss_hot at code 7, from about 1.23 V (V_GS of M2 plus V_DSAT of M1 plus 50 mV) to about 1.44 V (VDDF less MQC's V_DSAT of 0.13 V less 50 mV) on the extracted blocks. The earlier stack of two diodes, fed from PD, needed more than that window, so MQC ran in triode at every corner (its margin is given below the table) and VCAS followed VDDF. Its current also scaled with the trim code, which moves a diode's voltage further between codes 0 and 7 than the window moves.

The generator therefore runs at a fixed current. MBC draws 25 uA from IREF through MPC, MQC copies it five times, and VCAS is MC1's V_GS over the 0.16 V drop of R_CM. A narrow diode alone sits well above its zero-temperature-coefficient point: in hand runs of the schematic, one of W = 0.6, L = 1 um at 25 uA rose 0.12 V from ss_cold to ss_hot and left M1 short of margin at ss_cold. The wider diode over a resistor holds VCAS at 1.21 to 1.37 V over the four corners (vcas_v of the lna_core bench, whose copy of the generator is the same circuit). R_CM is sized so that M1 and MQC keep about the same margin at their worst corners (137 and 135 mV in the table below). The block draws 0.64 to 0.69 mA from VDDF at code 7 (bias_code7_ma), against 0.49 to 0.58 mA with the earlier stack, most of it the generator's 150 uA.

MP, MQ, MPC and MQC are pfet_01v8, because the specification allows no other pfet in the macro. Its V_SG is about 0.4 V above that of pfet_01v8_lvt, so the units are wide for a low overdrive. With units of W = 4 um, MP's V_SG at ss_cold and code 7 (1.43 V in a hand run of one unit at 17 uA) left PD near 0.2 V, and the trim legs kept only 44 mV of saturation margin there. Units of 12 um bring V_SG to 1.30 V, so PD sits at 0.32 V and the trim legs keep 152 mV (116 mV with 8 um units, in hand runs of the schematic). L stays at 1 um, because at 0.5 um channel-length modulation raised the replica's current. MQ now copies 2.94 to 3.00 times MP's current at every corner and code, where the LVT units, whose V_SG sat below MQ's V_SD, gave up to 3.17 at code 0. M1 therefore carries about 6% less at code 0 and 4% less at code 7 than with LVT units (2.82 against 3.01 mA and 7.26 against 7.54 mA at tt, extracted).

MQC's 160 um give it a V_DSAT of 0.13 V at ss_hot, which sets the top of the window above. Its V_SD (0.27 to 0.37 V at 1.62 V) lies far below MPC's V_SG (0.9 to 1.2 V), so channel-length modulation holds its copy at 107 to 122 uA over the corners (schematic) rather than 125 uA. MQC copies MPC five times rather than four, because the generator's source resistance (3.8 kohm at tt and 4.3 kohm at ss_hot, schematic) sets most of VCAS's time constant. With a 100 uA copy, VCAS's filter reached 7.9 ns at ss_hot in hand runs of the schematic, close to its 8 ns row. The LVT MQC had run close to triode, and its own output conductance had lowered that resistance.

The mirror bench prints each device's margin V_DS - V_DSAT, read from ngspice's `show` output after each operating point (show0.txt and show7.txt in the run folder). benches/lna_bias_margin.py finds the devices in the simulated netlist by their nets, because extraction numbers them afresh, and fails the run when a device cannot be read. It counts every current source, mirror, cascode and generator of lna_bias and M1's fingers. It leaves out the trim switches, which work in triode when on, the legs whose switch is off, which carry no current, and the dummies (source on drain). It prints margin_min_mv with the device that sets it, and margin_m1_mv, and lists every device in post.log. The row saturation_margin holds margin_min_mv at 50 mV at least.

| Device | Smallest margin (mV), extracted | Where |
|---|---|---|
| MQC | 135 | ss_hot |
| M1 | 137 | x_ss_low_rc, code 7 |
| MT0, MT1, MT2 | 152 | ss_cold, code 7 |
| MB | 159 | ss_cold, code 7 |
| MR | 161 | ss_cold, code 7 |
| MR2 | 174 | x_fast_hot_low, code 0 |
| MBC | 279 | ss_cold |
| MQ | 458 | x_ss_low_rc, code 7 |
| MA, MC1, MPC, MP | 534 and more | |

The table takes the smallest of each device over the four corners and the four crossings, from `signoff sim signoff/lna_bias.toml mirror --corner NAME` and `signoff sim crossings/lna_bias.toml mirror --corner NAME --samples 0`. The same bench on the earlier drawing (its extracted netlists, run by hand with this deck) gives -229 mV at tt, -307 mV at ss_hot, -252 mV at ss_cold and -122 mV at ff_cold, each set by the old MQC at code 7.

### Filters

RG and RC are 1 kohm, and the filters' capacitors are CG (2 pF) and CC (0.5 pF), with lna_core's 0.37 pF bypass in parallel on VCAS. Each filter's time constant also counts the source behind it, about 0.4 kohm of the replica for VG and about 3.8 kohm of the generator (MC1 and R_CM) for VCAS at tt. The bench drives an AC current into VG and into VCAS at both codes and prints vg_tau_ns and vcas_tau_ns, 1 / (2 pi f) at the -3 dB point of each node's impedance to VSS, the slower code of the two. The rows vg_filter_tau and vcas_filter_tau hold both at 8 ns at most, so that five time constants fit in a mode's 40 ns dwell.

| | VG (ns) | VCAS (ns) |
|---|---|---|
| This drawing, extracted, four corners and crossings | 3.4 to 5.5 | 4.2 to 7.2 |
| Earlier drawing (20 kohm, 2 pF each), extracted, four corners, run by hand with this deck | 43 to 70 | 47 to 70 |

The filters still cut the bias devices' noise at 2.44 GHz: at that frequency CG is 33 ohm against RG's 1 kohm.

### Floorplan

Both mirrors are built from single-finger units, so that each leg can be spread along one row. Every unit has the same orientation, with its source strip on the left and its drain strip on the right, and the units sit at a 2 um pitch. A dummy unit with its gate, source and drain on the row's supply closes each end.

The nfet row holds 21 units of W = 2 um, L = 1 um plus the two dummies (D). Every trimmed leg is mirror-symmetric about unit 10, which is MT0, and MBC's two units (E) sit at the right end:

    D A B A T2 A T1 B A T2 T0 T2 A B T1 A T2 A B A E E D

Here A is MA (8 units), B is MB (4), T0 is MT0 (1), T1 is MT1[1:0] (2) and T2 is MT2 (4). The gates share one metal1 bus (IREF), and each MA drain joins that bus directly. Every other drain rises on metal2 to its own metal1 track (PD, T0, T1 or T2) above the bus, and the sources drop to the VSS bus. MBC's drains join a short PC stub, and PC runs on metal3 up past the replica and along under the pfet row to MPC.

The pfet row holds 32 units of W = 12 um, L = 1 um plus the two dummies, in an n-well with an n-tap strip along its top that carries the VDDF bus. Its pattern repeats a palindrome of eight, so every leg is centred between units 16 and 17:

    D QPQQQQPQ QPQQQQPQ QPQQQQPQ QPQQQQPQ D

Here P is MP (8 units) and Q is MQ (24). The gates share the PD bus below the row, each MP drain joins that bus, and the MQ drains drop on metal2 to the VGR track beneath it. MPC and MQC share one diffusion of 24 fingers (8 x 0.5 um) at the right end of the same well, with its bottom edge in line with the row's: MPC is the middle four, and MQC the ten on each side. Their sources rise on metal1 to the n-tap, MPC's drains join the gate bar (PC) below, and MQC's drains drop on metal2 to the VCR bus. MC1 stands below them with R_CM on its left and RC on its right.

The trim switches sit between the two rows with their gate contacts down. ST0 is W = 2 um, ST1 is W = 4 um, and ST2 (W = 8 um, nf = 2) is drawn as two W = 4 um devices. Each drops its T strip to its leg track and lifts its PD strip to the pfet gate bus, and its gate runs to the left edge on its own metal1 line.

The replica MR and its cascode MR2 are drawn as lna_core draws M1 and M2, in two rows of M1's finger, with the VRD bus between them (see the next section). RG stands on the left of the replica. The MIMs form a row below the VSS bus, the CG pair on the left and CC on the right, each with its top plates joined by a metal4 bar and its bottom plates tied to the VSS bus through a metal3 strap. A p-tap strip under the VSS bus ties the substrate along the whole block.

| Port | Layer | Drawn as |
|---|---|---|
| IREF | metal1 | the nfet gate bus, labelled near its centre |
| BIAS[2], BIAS[1], BIAS[0] | metal1 | the switch gate lines, labelled at the left edge |
| VG | metal4 | the top-plate bar of CG, labelled at its right end |
| VCAS | metal4 | the top-plate bar of CC, labelled at its right end |
| VDDF | metal1 | the n-tap strip above the pfet row |
| VSS | metal1 | the p-tap strip along the bottom of the circuit, joined to the MIM bottom plates by two metal3 straps |

The block measures 90.0 x 53.5 um (4818 um2, signoff's lna_bias.area_um2), and the MIM row takes nearly half of it. Magic extracts 521 fF of wiring capacitance (lna_bias.wiring_fF). The largest parts are VDDF to VSS 136 fF, mostly the n-well, VG to VSS 96 fF, from the metal4 bar over the bottom plates, VDDF to VGR 57 fF and VDDF to PD 50 fF, along the 12 um strips of the pfet row, and VCAS to VSS 29 fF.

![lna_bias layout](plots/layout_lna_bias.png)

LVS accepts the split units and the dummies. Magic extracts 136 devices. Parallel devices of equal length are merged and the 38 shorted dummies are dropped (MR's 26 and the two nfet row dummies with every terminal on VSS, MR2's 8 with gate, source and drain on VRD, and the two pfet dummies), so the 23 devices and 8 ports of spice/lna_bias.spice match. The kit's netgen setup adds the widths of parallel MOS devices and ignores nf, so the eight W = 2 um units of MA match the schematic's W = 16 um, nf = 8 device.

### Replica and M1

M1 (in lna_core) carries 20 times the current of MR (in lna_bias), less the effect of its source resistance. Both use the same finger, 2.5 x 0.15 um, placed unrotated with the gates running up the page, merged gate heads at both ends and a dummy poly line beyond each end of the diffusion. M1 has 80 fingers and MR has 4.

The kit's nfet_01v8 carries length-of-diffusion stress (BSIM4 sa, sb and sd). A finger's stress follows 1 / (SA + L/2) + 1 / (SB + L/2), with SA and SB its distances to the two ends of the diffusion, and the model averages it over an instance's fingers. M1's diffusion ends 0.31 um beyond its outer fingers (the generated cell's geometry, 62 grid units of 5 nm) with 0.33 um between fingers. Its mean is 0.278 /um, while a four-finger island has 2.52 /um, and with the stress on the earlier island's finger carried a fifth less than M1's (the table below). MR is therefore fingers 14 to 17 of a 30-finger diffusion, with 13 dummy fingers on each side, which gives 0.274 /um. MR2 is fingers 5 to 10 of a 14-finger diffusion, 0.605 /um against M2's 0.607 /um (30 fingers of 5 um). The dummies are tied off. MR's have gate, source and drain on VSS. MR2's have theirs on VRD, the net of MR2's outer strips, because a dummy between VRD and a VSS strip would be a transistor. The two dummies next to each device have their gate heads cleared, so that the dummy bars and the device's bar part by 0.24 um.

The schematics pass the drawn values: sa = sb = 0.31 um and sd = 0.33 um on M1 and M2, sa = sb = 0.31 + 13 x 0.48 = 6.55 um on MR and 0.31 + 4 x 0.48 = 2.23 um on MR2, with sd = 0.33 um. Magic's extraction carries none of them. `signoff extract signoff/lna_bias.toml` writes build/extracted/lna_bias.spice and lna_core.spice, where every finger is its own device with only w, l, ad, as, pd and ps (no sa, sb, sd or nf), and the dummies stay in the netlist as devices that carry no current. The extracted run, as CI runs it, therefore has the stress off on both sides. The matched drawing holds the ratio in silicon, and `signoff sim signoff/lna_bias.toml mirror --corner NAME --schematic` shows it with the stress on.

MR2 has 6 fingers of 2.5 um, which copy M2's 5 um fingers in another model bin. With them MR's V_DS stays within 56 mV of M1's at every corner, crossing and code, from -56 mV (x_ff_high_rc, code 0) to +36 mV (x_ss_low_rc, code 7), as the operating points of the runs below read. M1 also sees 1.355 ohm at its source (RSRC and the loss of Ls), which takes 4 mV off its V_GS at code 0 and 10 mV at code 7. With gm / Id of 8 to 12 /V that is 5 to 9%, so M1 carries 17.9 to 19.8 times the replica. The earlier drawing read closer to 20 because MR's V_DS sat about 70 mV below M1's and cancelled part of it.

| Corner | Code | Earlier drawing, extracted | Earlier drawing, schematic, terms off | Earlier drawing, schematic, true sa, sb, sd | This drawing, extracted | This drawing, schematic, terms on |
|---|---|---|---|---|---|---|
| tt | 0 | 2.922 mA, 19.96 | 2.922 mA, 19.96 | 3.650 mA, 24.94 | 2.818 mA, 19.07 | 2.822 mA, 19.09 |
| tt | 7 | 7.435 mA, 18.94 | 7.445 mA, 18.97 | 8.587 mA, 21.89 | 7.255 mA, 18.13 | 7.270 mA, 18.16 |
| ss_hot | 0 | 2.816 mA, 19.54 | 2.847 mA, 19.78 | 3.474 mA, 24.14 | 2.762 mA, 18.88 | 2.792 mA, 19.11 |
| ss_hot | 7 | 7.167 mA, 18.91 | 7.194 mA, 19.07 | 8.165 mA, 21.66 | 7.124 mA, 18.12 | 7.149 mA, 18.27 |
| ss_cold | 0 | 2.701 mA, 19.51 | 2.737 mA, 19.81 | 3.506 mA, 25.38 | 2.640 mA, 18.81 | 2.675 mA, 19.10 |
| ss_cold | 7 | 6.694 mA, 18.63 | 6.726 mA, 18.85 | 7.893 mA, 22.13 | 6.742 mA, 17.87 | 6.767 mA, 18.06 |
| ff_cold | 0 | 3.108 mA, 20.94 | 3.061 mA, 20.58 | 3.932 mA, 26.44 | 2.960 mA, 19.80 | 2.930 mA, 19.55 |
| ff_cold | 7 | 7.862 mA, 19.60 | 7.840 mA, 19.41 | 9.184 mA, 22.75 | 7.579 mA, 18.66 | 7.582 mA, 18.52 |

Each cell gives M1's current and its ratio to the replica (mirror.id_code*_ma and mirror.ratio_code*). The true-geometry column comes from the earlier netlists with sa = sb = 0.31 um and sd = 0.33 um written by hand on M1, M2, MR (a four-finger island) and MR2, and run with --schematic. There M1 carries 22 to 26 times the replica, and against the limits of that time (2.5 to 3.5 and 6.0 to 8.4 mA) m1_code0 fails at tt, ss_cold and ff_cold and m1_code7 at tt and ff_cold.

### Mismatch

The kit models threshold mismatch only, per instance. models_global.spice gives 3.356 mV um for nfet_01v8 and 5.856 mV um for pfet_01v8, divided by the square root of W L (for the nfet also times a geometry factor in models_fet.spice). MR's four fingers still set most of the spread. `signoff sim signoff/lna_bias.toml mirror --corner tt --samples 100 -j 2` (extracted, about 2 minutes on two cores) gives:

| 1 sigma over 100 samples, tt | Code 0 | Code 7 |
|---|---|---|
| M1's current | 0.165 mA (5.9%) | 0.260 mA (3.6%) |
| Replica current | 2.39 uA (1.6%) | 4.66 uA (1.2%) |
| Ratio of M1 to the replica | 1.04 (5.5%) | 0.61 (3.4%) |

The smallest saturation margin over the samples is 162 mV (sigma 13 mV). One BIAS step moves M1 by about 0.63 mA, so one sigma costs a quarter to two fifths of a step. The rows hold the nominal current and do not include mismatch. At 3 sigma, M1 at tt would fall to 2.30 mA at code 0, below the row's 2.5 mA, and reach 7.99 mA at code 7. The trim's target is set so that no part lands on code 0 or 7.

### Results

The bench (benches/lna_bias.sp) loads the bias block with the drawn lna_core, with the estimated SRC and D wiring (RSRC, RD), Ls with its loss and the 4 nH load from VDDF to D. IREF comes from a 100 uA source, each BIAS pin from a source through 200 ohm, and VDDF from {vdd}. It runs code 7, alters the pin sources to 0 V and runs code 0, and checks that each operating point reached its pins. After each operating point it writes show7.txt or show0.txt and measures the filters' time constants. M1's current is read from a 0 V source in series with D. benches/lna_bias_ratio.py then finds MR's devices by their nets (gate VGR, channel from VRD to VSS) and divides M1's current by their sum, and benches/lna_bias_margin.py prints the margins.

The configuration (signoff/lna_bias.toml) lists lna_core with its own layout, so the bench's M1 is the drawn one and its 80 fingers are simulated one by one, as MR's are. Its DRC and LVS run with lna_bias's. Code 0 holds the plan's 3.0 mA (20 x 150 uA) within 0.5 mA. Code 7 stays under 8.3 mA, the 9 mA supply limit at tt less the bias block's own 0.68 mA at code 7, and over 6.0 mA, the plan's code 4 current (20 x 300 uA). saturation_margin, vg_filter_tau and vcas_filter_tau are described above.

`signoff run signoff/lna_bias.toml -j 2` ends with SIGNOFF PASS in about 10 s. DRC finds no violation in the kit's KLayout deck or in Magic's drc(full) rules, for lna_bias and lna_core, and LVS matches both. The figures below are extracted, from that run and from `signoff sim crossings/lna_bias.toml mirror --corner NAME --samples 0`.

| Corner | M1, code 0 (mA) | M1, code 7 (mA) | Smallest margin (mV), device | VG tau (ns) | VCAS tau (ns) | Bias current, code 7 (mA) |
|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 2.818 | 7.255 | 195, M1 | 4.34 | 5.61 | 0.677 |
| ss_hot, 1.62 V, 105 C, R and C high | 2.762 | 7.124 | 135, MQC | 5.47 | 7.17 | 0.665 |
| ss_cold, 1.62 V, -40 C, R and C high | 2.640 | 6.742 | 139, M1 | 4.95 | 6.02 | 0.638 |
| ff_cold, 1.98 V, -40 C, R and C low | 2.960 | 7.579 | 196, MR | 3.39 | 4.25 | 0.687 |
| x_slow_cold (as ss_cold) | 2.640 | 6.742 | 139, M1 | 4.95 | 6.02 | 0.638 |
| x_fast_hot_low, ff, 1.62 V, 105 C, R and C low | 2.847 | 7.251 | 174, MR2 | 3.87 | 5.28 | 0.672 |
| x_ss_low_rc, ss, 1.62 V, 105 C, R and C low | 2.758 | 7.102 | 137, M1 | 3.89 | 5.32 | 0.666 |
| x_ff_high_rc, ff, 1.98 V, -40 C, R and C high | 2.963 | 7.572 | 240, MR | 4.88 | 5.97 | 0.687 |
| Limit | 2.5 to 3.5 | 6.0 to 8.3 | at least 50 | at most 8 | at most 8 | |

With --schematic (stress on) the rows hold at every corner and crossing too: M1 reads 2.675 to 2.932 mA at code 0 and 6.767 to 7.582 mA at code 7, and the smallest margin is 136 mV (M1, x_ss_low_rc).

## lna_decap

lna_decap is the supply filter. R_f is 52 parallel res_high_po_5p73 segments (5.73 um wide, 2 um long) from VDDA to VDDF, and the decoupling is 48 cap_mim_m3_1 units of 25 x 25 um from VDDF to VSS, with no other capacitor. In the macro its VSS returns through an estimated plane and two straps to the pins VSSF1 and VSSF2, which nothing else shares, and the MIM with their down-bonds resonates near the band (spice/arophase.spice and the design notes). layout/lna_decap.tcl draws it with the kit's Magic generators, and `make layout` writes build/layout/lna_decap/lna_decap.mag and .gds.

### Floorplan

The resistors form two half arrays of 2 rows by 13 segments, 8 um apart, each inside its own substrate guard ring. The MIM array (8 x 6 units) sits above them, with nothing drawn under it.

| Net | Layer | Drawn as |
|---|---|---|
| VDDA | met2, met3 and met4 stacked | a 7.6 um strip along the inner ends of both rows, fed by an 11 um feeder between the halves. The port label is on met4 at the bottom of the feeder |
| VDDF | met5 | one plane over the resistors and the MIM array. Each outer segment end has a via stack from met1 to met5, and each MIM top plate has a 10 x 10 um via4 patch. The port label is on met5 at the bottom edge, above the VDDA feeder |
| VSS | met3 | the MIM bottom plates, joined into one plane. Both guard rings are tied to it through a met1 to met3 stack on their outer sides. The port label is on met3 at the lower left corner of the array |

The block measures 232.0 x 180.0 um (41,760 um2, signoff's lna_decap.area_um2). Magic extracts 3.41 pF of wiring capacitance (lna_decap.wiring_fF), most of it from the VDDF plane over the VSS plane. That capacitance adds to the decoupling.

![lna_decap layout](plots/layout_lna_decap.png)

`make layout-plots` redraws the picture with scripts/layout_png.py.

### Bus resistance

Extraction is capacitance only, so the bus resistance is computed from the drawn geometry, with cut counts read from the GDS, and placed as RBUSA and RBUSF beside the block in benches/lna_decap.sp, benches/decap.sp and spice/arophase.spice. At tt RBUSA is 0.073 ohm (metal 0.0696, mcon 0.0019, via1 0.0007, via2 and via3 0.0009) and RBUSF 0.040 ohm (metal5 plane 0.0320, mcon 0.0019, via1 0.0010, via2 and via3 0.0025, via4 0.0024). Each part is scaled by the kit's own corner parameter for its layer and carries the metal's tc1, which gives 0.111 and 0.068 ohm at ss_hot and 0.046 and 0.022 ohm at ff_cold. The arithmetic is in benches/decap.sp.

### Results

`signoff run signoff/lna_decap.toml` ends with SIGNOFF PASS. It finds no DRC error in the kit's KLayout deck or in Magic's drc(full) rules, and LVS matches the schematic's devices (52 segments and 48 MIM units) and the 3 ports. Its rows are the plan's budgets for this block alone: a drop of at most 45 mV and a capacitance of at least 52 pF at every corner. The bench (benches/lna_decap.sp) draws 9 mA from VDDF through RBUSF, feeds VDDA from {vdd} through RBUSA, returns the block's VSS through the two filter pins' 0.1 nH each, and reads the capacitance at 10 MHz from an AC current into the block's VDDF pin. The capacitance is the MIM and its wiring: at the low corner 53.5 pF of MIM and 3.6 pF from the wiring.

| Corner | Drop (mV) | Capacitance (pF) | Tag |
|---|---|---|---|
| tt (1.8 V, 27 C) | 33.22 | 64.17 | extracted |
| ss_hot (1.62 V, 105 C, high R and C) | 39.24 | 71.67 | extracted |
| ss_cold (1.62 V, -40 C, high R and C) | 36.71 | 71.68 | extracted |
| ff_cold (1.98 V, -40 C, low R and C) | 27.80 | 57.07 | extracted |

These come from `signoff run signoff/lna_decap.toml` on a clean clone of commit 61f8bdd. The same run plants tests/faults/lna_decap_open_via.patch, which leaves the via4 cuts out of the VDDF stacks of R_f. LVS catches it, because every segment's VDDF end is then open, while VDDF keeps the MIM.

## lna_input

lna_input sits between the RF input and the loop. RFIN reaches X through the bypass switch SBYP, or through the 8 dB pi pad when IN_PAD is high. X reaches LGA through Cb in every mode, through C_max when MAX_CAP switches SMAX on, and through three banks of three binary bits. LGA is the high-impedance node that Lg carries to the core's gate, while X is held by the source's 50 ohm. layout/lna_input.tcl draws every device of spice/lna_input.spice with the kit's Magic generators, and `make layout` writes build/layout/lna_input/lna_input.mag, its thirteen generated cells and lna_input.gds.

| Device | Size | Role |
|---|---|---|
| SBYP, RGBYP | nfet_01v8, W = 140 um in 28 fingers of 5 um, and res_high_po_0p35, L = 9.6 um | bypass from RFIN to X, with its gate feed from IN_BYP |
| SP2, RP2[3:0] | nfet_01v8, W = 40 um in 8 fingers, and four res_high_po_5p73 segments of L = 1.25 um | series leg of the pad, RFIN to P2 to X |
| SP1, RP1[1:0] and SP3, RP3[1:0] | nfet_01v8, W = 40 um in 8 fingers, and two res_high_po_5p73 segments of L = 2.0 um each | shunt legs of the pad at RFIN and at X |
| RDC | res_high_po_0p35, L = 9.6 um | holds RFIN at VSS |
| CB | cap_mim_m3_1, 23 x 23 um | X to LGA in every mode |
| CMAX, SMAX | cap_mim_m3_1, 17.5 x 17.5 um, and nfet_01v8, W = 60 um in 12 fingers of 5 um | max mode's capacitor and its switch from X to NMAX |
| RGMAX, RMAX | res_high_po_0p35, L = 9.6 um and 42 um | SMAX's gate feed from MAX_CAP, and the bleed that holds NMAX at VSS |
| C{b}0, C{b}1, C{b}2 | 3, 7 and 20 units of cap_mim_m3_1, 5.84 x 5.84 um | bank b's bits, LGA to N{b}{k} |
| S{b}0, S{b}1, S{b}2 | nfet_01v8, W = 8, 16 and 44 um in fingers of 4 um (2, 4 and 11 fingers) | bit switches from X to N{b}{k} |
| RG{b}{k}, R{b}{k} | res_high_po_0p35, L = 9.6 um and 42 um | gate feed from EN{b}[k], and the bleed from N{b}{k} to VSS |

### Floorplan

The block has three tiers inside a substrate tap ring 0.8 um wide. The pad and the bypass form the bottom tier. The X bus runs across the whole block above them, with the bit switches and SMAX in a row over it. The capacitors fill the top tier, with the LGA bar along the top edge.

- The pad's eight segments lie in one row, the series leg in the middle and the shunt legs at x = -22 and +22 um, so RP1 and RP3 are mirror images about RP2. Every segment is 5.73 um wide with the same heads and 85 via1 cuts on each head. RP2 is raised by 0.375 um so that the top heads of all three legs share one row. The three pad switches stand below their legs, with one metal1 gate bar at each end of the row and straps at both ends (IN_PAD), as in lna_output.
- RP2's and RP3's top heads rise straight into the X bus. RP1's top heads are RFIN, on a metal2 to metal4 bar 0.42 um below the bus. An RFIN trunk on metal3 and metal4 runs between SBYP and RP1 and joins that bar, a bar under SBYP and a bus under SP1 and SP2 that collects SP2's RFIN strips.
- SBYP stands left of RP1, under the bus. Its 15 even strips, both outer ones included, rise into the bus and its 14 odd strips drop to the RFIN bar. RGBYP and RDC stand beside it on the left. RDC's VSS end reaches the tap strip above.
- The X bus is metal2 to metal5, 3.2 um tall and 120 um long. A p-tap strip (psd, li and metal1, 0.8 um wide) runs just above it and joins the ring on both sides, so every bit switch and SMAX lies within 5 um of a tap (LU.2).
- Each bit switch stands under its own plate. Its even strips drop on metal2 across the tap strip into the bus, and its odd strips rise to a metal2 plate that drops via2 into the bit's metal3. For L under 0.26 um the generator contacts the gates at alternate ends, so every switch has a metal1 bar at each end of its fingers, joined by a strap on each side. The top bar runs on to the near end of the switch's feed.
- Every bank has bit 2 in two columns of ten units, bit 0 in the lowest three rows of a third column and bit 1 in the seven rows above it. Bit 1 reaches its switch through a metal3 runner, 1.5 um wide, beside bit 0. Units of one bit share one metal3 plate (7.7 um column pitch, 6.7 um row pitch), and plates of different bits keep 1.34 um from each other's capm (capm.11), which sets an 8.9 um pitch between the columns of bit 2 and bit 0 and a 7.4 um row pitch where bit 0 meets bit 1. The three banks are copies at a 30.8 um pitch.
- The feeds and bleeds stand upright in the gaps between the columns, where no capm lies over them (capm.10): RG{b}2 left of the bank, R{b}2 between the bit 2 columns, RG{b}0 and R{b}0 between bit 2 and the third column, RG{b}1 and R{b}1 right of the runner. Each bleed's N end is at the bottom, joined by via1 to the switch's N plate (bit 2) or by via1 and via2 to the bit's metal3 (bits 0 and 1), and its VSS end runs up on metal1 to the ring. Each enable is a metal2 pad on the top end of its feed.
- Cb and C_max form a fourth column right of the banks. Cb's bottom plate drops on metal3 into the X bus. C_max stands above Cb, and its bottom plate reaches SMAX through a 3 um metal3 runner beside Cb. RGMAX and RMAX stand right of the runner, as the bit 1 feed and bleed do.
- Each column's top plates are joined by a metal4 strap as wide as a top plate, which runs up to the LGA bar. A 14.5 um metal4 strap joins Cb's top plate to C_max's and runs up to the bar. The bar is metal4 and metal5, 3 um tall, with 71 via4 cuts. Magic stacks no via4 on a MIM top plate, so metal5 is used only on the bar.

Every MIM has its top plate on LGA and its bottom plate (metal3, with its capacitance to the substrate) on X or on its switch node, so the plates' substrate capacitance loads X or N rather than LGA. The extraction counts it, as the table below shows. Cb's bottom plate and the X bus give 64.2 fF from X to VSS. Each unit's bottom plate gives about 1 fF to VSS, so bit 2's N node carries 18.9 to 21.1 fF, bit 1's 10.6 to 12.2 fF and bit 0's 3.4 fF, and NMAX carries 11.1 fF.

| Port | Layer | Drawn as |
|---|---|---|
| RFIN | metal4 | RFIN trunk between SBYP and RP1 |
| X | metal5 | X bus, labelled above RP2 |
| LGA | metal5 | LGA bar, labelled at its centre |
| IN_BYP | metal2 | pad on the far end of RGBYP |
| IN_PAD | metal1 | left strap of the pad switches' gate bars |
| MAX_CAP | metal2 | pad on the far end of RGMAX |
| EN1[2:0], EN2[2:0], EN3[2:0] | metal2 | pads on the far ends of the bank feeds |
| VSS | metal1 | substrate tap ring, labelled on its left side |

P1, P2, P3, GBYP, GMAX, NMAX, G{b}{k} and N{b}{k} carry plain labels, so the extracted netlist keeps their names.

The block measures 129.7 x 101.3 um (13140 um2, signoff's lna_input.area_um2). The capacitors take about 40% of it. The pad tier is only 80 um wide, and the space above C_max is empty, so roughly 1600 um2 could still be recovered by a denser arrangement. Magic extracts 935 fF of wiring capacitance (lna_input.wiring_fF).

| Nets | Bank 1 (fF) | Bank 2 (fF) | Bank 3 (fF) |
|---|---|---|---|
| LGA to N{b}2 | 86.8 | 86.9 | 86.9 |
| LGA to N{b}1 | 28.6 | 28.6 | 28.0 |
| LGA to N{b}0 | 11.9 | 11.9 | 11.9 |
| N{b}2 to VSS | 21.1 | 18.9 | 18.9 |
| N{b}1 to VSS | 10.6 | 10.6 | 12.2 |
| N{b}0 to VSS | 3.4 | 3.4 | 3.4 |
| X to N{b}2 | 8.2 | 8.3 | 8.3 |
| X to N{b}1 | 3.0 | 3.0 | 3.6 |
| N{b}0 to N{b}1 | 2.3 | 2.3 | 2.3 |
| N{b}1 to N{b}2 | 2.3 | 2.3 | 2.3 |
| N{b}0 to N{b}2 | 1.1 | 1.1 | 1.1 |
| N{b}1 to the next bank's N2 | 1.1 | 1.1 | |

The largest terms outside the banks are LGA to X 49.5 fF, X to VSS 64.2 fF, LGA to VSS 32.7 fF, RFIN to X 31.0 fF, LGA to NMAX 29.1 fF, RFIN to VSS 17.2 fF, X to NMAX 13.6 fF, IN_PAD to VSS 12.4 fF and NMAX to VSS 11.1 fF. In all, X carries 226 fF and LGA 493 fF of wiring capacitance.

Most of the LGA to N and LGA to X terms come from the top plates' metal4 over their own bottom plates, the overlap that lna_load's tank shows, and are probably counted on top of the MIM model. They stay proportional to the units (4.3, 4.1 and 4.0 fF a unit for bits 2, 1 and 0), so the 3:7:20 ratio moves by less than 1%. The banks match within 0.6 fF on every node but two. Bank 1's N2 has 2.2 fF more to VSS because its plate faces the ring, and bank 3's N1 has 1.6 fF more to VSS and 0.6 fF more to X because it faces Cb rather than another bank. The RFIN to X term is mostly SBYP's interleaved strips and lies across the bypass. In pad mode its 31 fF (about 2 kohm at 2.44 GHz) is far above the pad's own path.

![lna_input layout](plots/layout_lna_input.png)

### Wiring resistance

Extraction is capacitance only, so the resistance of the RF paths is computed from the drawn geometry with the tt values listed under lna_core. Cut counts come from the built GDS: 14 diffusion licons, 14 mcon and 6 via1 cuts on each 5 um strip, 11, 11 and 5 on each 4 um strip, 85 via1 cuts on every pad head, and 26, 6 and 4 via2 cuts on the N plates of bits 2, 1 and 0 (14 on SMAX's). Half of each strip's diffusion licons (185 / 14 / 2 = 6.61 ohm on a 5 um strip, 185 / 11 / 2 = 8.41 ohm on a 4 um strip) stays in the estimate, because the nfet model's rdsw holds one row. A strip's own resistance is its half licon row, its mcon and via1 cuts and its metal2 run to the plate (0.125 x length / 0.29). The strips of one side are weighted by the square of their share of the current, so an outer strip, which serves one finger, counts a quarter as much as an inner one. The licons of the resistor heads belong to the resistor model and are left out. Each total is followed by its value with the high-corner resistances of sky130A.tech (licon 280, mcon 23, via1 15, via2 and via3 8, via4 0.891 ohm, metal1 and metal2 0.145, metal3 and metal4 0.056, metal5 0.036 ohm/sq).

| Path | Arithmetic (tt) | Ohm (tt) | Ohm (high) |
|---|---|---|---|
| Bypass, X side: SBYP's 15 even strips (weight 13 / 196 + 2 / 784 = 0.0689) | (6.61 + 9.3 / 14 + 4.5 / 6 + 0.125 x 1.28 / 0.29) x 0.0689 | 0.59 | |
| Bypass, RFIN side: 14 odd strips (weight 1 / 14) | (6.61 + 0.66 + 0.75 + 0.125 x 1.83 / 0.29) / 14 | 0.63 | |
| Bypass, RFIN bar (metal2 to metal4, 0.0198 ohm/sq), its 80 via2 and 39 via3, trunk to the pin (metal3 and metal4) | 0.0198 x 8.4 / 1.0 + 3.41 / 80 + 3.41 / 39 + 0.0235 x 3.9 / 1.8 | 0.35 | |
| **Bypass, RFIN to X** (licons 0.93) | | **1.57** | **2.66** |
| X bus from SBYP to Cb, metal2 to metal5 (0.0117 ohm/sq) | 0.0117 x 93 / 3.2 | **0.34** | **0.41** |
| Series leg, trunk and RFIN bus (metal3 and metal4) and 84 via2 | 0.0235 x (4.3 / 1.8 + 29.6 / 2.0) + 3.41 / 84 | 0.45 | |
| Series leg, SP2's 5 RFIN strips (weight 0.219) and 4 P2 strips (weight 0.25) | 8.90 x 0.219 + 9.66 x 0.25 | 4.36 | |
| Series leg, P2 bar, head via1 at both ends, X bar vias | 0.061 + 2 x 4.5 / 340 + 2 x 3.41 / 594 | 0.10 | |
| **Series leg, RFIN to X** (licons 3.10) | | **4.90** | **8.08** |
| Shunt leg switch, SP1 or SP3: 4 P strips (weight 0.25) and 5 VSS strips (weight 0.219), each VSS strip with one via1 onto the ring | 9.33 x 0.25 + (10.43 + 4.5) x 0.219 | 5.60 | |
| Shunt leg heads, 85 via1 a head on two heads at each end, and the P bar | 2 x 4.5 / 170 + 0.125 x 1.5 / 2.36 / 2 | 0.09 | |
| **RP1, RFIN pin to VSS** (trunk and RFIN bar 0.17, licons 3.10) | | **5.86** | **11.35** |
| **RP3, X bus to VSS** (X bar vias 0.01, licons 3.10) | | **5.71** | **11.15** |
| C_max, SMAX's 7 X strips (weight 0.153) and 6 NMAX strips (weight 0.167) | 8.59 x (0.153 + 0.167) | 2.75 | |
| C_max, 14 via2, runner 24.7 x 3 um of metal3, bottom plate (a third of a square) | 3.41 / 14 + 0.047 x 24.7 / 3 + 0.047 / 3 | 0.65 | |
| **C_max path, X bus to C_max's bottom plate** (licons 2.11) | | **3.39** | **5.78** |
| Bit 2, 6 X strips and 6 N strips (weight 0.174 each) | 10.62 x 0.174 x 2 | 3.69 | |
| Bit 2, 26 via2 and the plate of 15.4 x 63.4 um, loaded along its length | 3.41 / 26 + 0.047 x 63.4 / 15.4 / 3 | 0.20 | |
| **Bit 2, X bus to the unit bottom plates** (licons 2.92) | | **3.88** | **6.76** |
| Bit 1, 3 X strips (weight 0.375) and 2 N strips (weight 0.5) | 10.62 x (0.375 + 0.5) | 9.29 | |
| Bit 1, 6 via2, runner 22.2 x 1.5 um of metal3, plate of 7.7 x 43.4 um | 3.41 / 6 + 0.047 x 22.2 / 1.5 + 0.047 x 43.4 / 7.7 / 3 | 1.35 | |
| **Bit 1, X bus to the unit bottom plates** (licons 7.36) | | **10.65** | **18.33** |
| Bit 0, 2 X strips (weight 0.5) and 1 N strip (weight 1) | 10.62 x (0.5 + 1) | 15.93 | |
| Bit 0, 4 via2 and the plate of 7.7 x 19.8 um | 3.41 / 4 + 0.047 x 19.8 / 7.7 / 3 | 0.89 | |
| **Bit 0, X bus to the unit bottom plates** (licons 12.62) | | **16.82** | **29.59** |
| Cb's bottom plate, drop of 22.5 x 7.6 um from the X bus and the plate | 0.047 x 7.6 / 22.5 + 0.047 / 3 | 0.03 | |
| Cb's top plate, the plate, the 14.5 um strap up 45.9 um, the LGA bar (metal4 and metal5, 0.0177 ohm/sq) over 49 um to the pin | 0.047 / 3 + 0.047 x 45.9 / 14.5 + 0.0177 x 49.2 / 3 | 0.46 | |
| **Cb's plates, X bus to the LGA pin** | | **0.49** | **0.59** |
| LGA bus within a bank: bit 2's two column straps (5.45 um wide, 63.4 um, loaded along their length), bit 1's and bit 0's part of the third strap | 0.047 x 63.4 / 5.45 / 3 / 2; 0.047 x (3 + 43.4 / 3) / 5.45; 0.047 x (49.5 + 19.8 / 3) / 5.45 | 0.09, 0.15, 0.48 | 0.11, 0.18, 0.58 |
| LGA bar from bank 1, 2 and 3 to the pin | 0.0177 x 44.0 / 3, 0.0177 x 13.2 / 3, 0.0177 x 17.6 / 3 | 0.26, 0.08, 0.10 | 0.32, 0.10, 0.13 |
| **LGA bus, bit 2 of bank 1, 2 and 3 to the pin** | | **0.35, 0.17, 0.19** | **0.43, 0.21, 0.24** |

The bit paths scale with the switches, so each bit's resistance stays near the same fraction of its capacitor's reactance at 2.44 GHz (3.9 of 45 ohm for bit 2, 10.7 of 128 ohm for bit 1 and 16.8 of 300 ohm for bit 0). The two shunt legs differ only by the RFIN trunk (0.15 ohm). The licons make most of every switch path. The loop bench places none of them. spice/arophase.spice places the bypass path at the block's RFIN pin and Cb's plates at its LGA pin, each split into cuts and metal that follow the kit's corner parameters. The C_max and bit paths end on inner nodes (NMAX, N{b}{k}) of the extracted block and are not placed. In series with their capacitors beside Cb (61 ohm at 2.44 GHz), the largest, bit 2's, adds at most 3.9 x (61 / 106)^2 = 1.3 ohm to the loop. The LGA pin sits at the centre of the bar, so bank 1 sees 0.18 ohm more of it than bank 2.

### Loop bench

benches/lna_input.sp holds five copies of the block. Two sit between 50 ohm ports at RFIN and X, one in bypass (IN_BYP high) and one in pad mode (IN_PAD high), with LGA returned through 10 kohm so that the loop's capacitors hang on X nearly open. The bench prints |S21| of each at 2.44 GHz and pad_atten_db, the bypass value less the pad value. Three more copies, one for each bank, sit behind the pad in a loop that stands for the macro's input at max-mode resonance: LGA runs through Lg (8.4 nH, Q 30) into 0.71 pF in series with 50 ohm, and a 1 Gohm resistor gives each loop's LGA a DC path. The bench steps each bank through its eight codes and prints the largest phase step between neighbouring codes at the core's input (bank_step_max_deg), the whole reach, and whether the phase falls at every step.

The row pad_atten asks for 7 to 9 dB and bank_step for at most 8 degrees at every corner. Their reasons are given with the rows in signoff/lna_input.toml.

### Results

`signoff run signoff/lna_input.toml` ends with SIGNOFF PASS in about 12 s. DRC finds no violation in the kit's KLayout deck or in Magic's drc(full) rules, and LVS matches the 55 devices of spice/lna_input.spice (237 extracted: 115 fingers, 30 resistors and 92 MIMs) and the 16 ports. The extraction is C only.

| Corner | S21, bypass (dB) | S21, pad (dB) | pad_atten, extracted (dB) | pad_atten, schematic (dB) | bank_step, extracted (deg) | bank_step, schematic (deg) | Bank reach, extracted (deg) | Bank reach, schematic (deg) |
|---|---|---|---|---|---|---|---|---|
| tt (1.8 V, 27 C) | -1.35 | -9.46 | 8.11 | 8.03 | 5.14 | 5.60 | 18.2 | 20.4 |
| ss_hot (1.62 V, 105 C, high R and C) | -1.67 | -9.96 | 8.28 | 8.18 | 3.26 | 4.55 | 14.2 | 15.4 |
| ss_cold (1.62 V, -40 C, high R and C) | -1.42 | -9.53 | 8.11 | 8.04 | 4.25 | 4.66 | 16.2 | 17.7 |
| ff_cold (1.98 V, -40 C, low R and C) | -1.09 | -9.16 | 8.07 | 8.01 | 5.83 | 6.46 | 21.6 | 24.4 |

The extracted columns come from `signoff run signoff/lna_input.toml` in the CI run of commit c5259b6, and the schematic columns from `signoff sim signoff/lna_input.toml loop --schematic` on the same commit. The S21 columns are extracted. The reach is the largest bank's phase change from code 0 to code 7. The wiring capacitance on X and LGA lowers the bypass S21 by about 0.2 dB and moves the loop's phase by 7 to 10 degrees, which shrinks each bank's reach by 8 to 12% and its largest step by 8 to 28%. The phase still falls at every step of every bank, and the three banks' largest steps agree within 0.04 degrees.

The loop copies first left LGA without a DC path, so ngspice found the operating point only through its transient fallback. The figures depended on that operating point: with the 1 Gohm path the largest step at ss_hot fell from 4.13 to 3.26 degrees.
