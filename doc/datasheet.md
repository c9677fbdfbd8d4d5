# Arophase datasheet

Arophase is a 2.40 to 2.50 GHz low-noise amplifier hard macro on SKY130 for phase-based ranging. It has four gain modes 8 dB apart, and a one-time trim keeps their insertion phase within 20 degrees of each other. Each attenuated mode switches its own 3-bit bank of series MIM capacitance into the input resonant loop, which moves the loop's phase back onto max mode's, and a 3-bit bias code sets the core current. An RC filter with MIM decoupling, returned on two ground pins of its own, isolates the macro from the 1.8 V supply that it shares with the node's microcontroller.

Every figure below carries a tag. Extracted means a transistor simulation with all six analog blocks (lna_input, lna_core, lna_load, lna_output, lna_bias and lna_decap) from their drawn layouts (capacitance only, plus the estimated resistance of their drawn wiring at the blocks' pins) and lna_ctrl from its synthesised netlist, with estimated wire loads only on the routes between blocks. Model means the Verilog-A model, fitted from block runs of that same extracted netlist. RTL and routed mark the control logic's own figures. Unless a line names another run, the figures come from one run of `signoff run signoff/arophase.toml` on a clean clone of commit 61f8bdd (787 s on 8 cores beside other jobs), which ended SIGNOFF PASS with every locked row and every own binding row met.

## Block diagram

```
 RFIN ──┬─[S_byp]─────────┬── X ──┬─[Cb + C_max]──┬── LGA ─┐        off-chip Lg, Q 30
        └─[8 dB pi pad]───┘       ├─[bank 1, CAP1]┤         │
                                  ├─[bank 2, CAP2]┤   GATE ─┘
                                  └─[bank 3, CAP3]┘     │
                                                  M1 (CS) ── SRC ── Ls, Q 8 ── VSSC
                                                   │
                                                  M2 (cascode, gate VCAS)
                                                   │
 VDDA ─[R_f]── VDDF ─┬─ L_load, Q 8 ───────────── D ──[tank C]── VSSO
                     ├─[MIM]── VSSF1, VSSF2
                     └─[pfet, LOAD_ONB]─[R bank]── D
                                                   │
                                                  [Co + switched Co_x] ── Y ──┬─[S_obyp]──────┬── RFOUT
                                                                              └─[8 dB pi pad]─┘
 IREF, BIAS[2:0] ── bias mirror ── VG (RC-filtered, R_b to GATE), VCAS (RC-filtered)
 MODE[1:0], CAP1..3[2:0] ── lna_ctrl ── switch gates
```

The netlist groups the signal path as the model sees it: arophase_in (RFIN to LGA), arophase_amp (GATE to D, with the core, the load bank, the bias block, the supply filter and L_load) and arophase_out (D to RFOUT).

## Pins

| Pin | Direction | Function |
|---|---|---|
| RFIN | in | RF input, 50 ohm, 10 kohm to VSS on chip |
| LGA | out | loop side of the off-chip gate inductor Lg |
| GATE | in | gate side of Lg, biased through R_b (10 kohm) |
| SRC | inout | M1 source, tied to VSSC through the on-chip Ls |
| RFOUT | out | RF output, 50 ohm, 10 kohm to VSS on chip |
| VDDA | supply | 1.62 to 1.98 V, filtered on chip to VDDF |
| VSS | supply | ground of the input block and the control logic |
| VSSC | supply | ground of the core, the bias block and the Ls return |
| VSSO | supply | ground of the tank and the output network |
| VSSF1, VSSF2 | supply | ground of the supply filter's MIM, two pins, each on down-bonds of its own |
| IREF | in | 100 uA reference current, sunk by the macro |
| MODE[1:0] | in | gain mode, gain = G0 - 8 dB x MODE |
| CAP1[2:0], CAP2[2:0], CAP3[2:0] | in | phase bank codes of modes 1, 2 and 3 |
| BIAS[2:0] | in | core current, 3.0 mA x (4 + BIAS) / 4 nominal, set by the trim |

## Operating conditions

| Item | Value |
|---|---|
| Band | 2.40 to 2.50 GHz |
| VDDA | 1.62 to 1.98 V |
| Junction temperature | -40 to 105 C |
| IREF | 100 uA |
| Logic pins | VSS to VDDA, static between mode changes |
| Corners signed off | tt (1.8 V, 27 C), ss_hot (1.62 V, 105 C, high R and C), ss_cold (1.62 V, -40 C, high R and C), ff_cold (1.98 V, -40 C, low R and C) |

## Board parts and test conditions

| Item | Value |
|---|---|
| Lg | 8.4 nH, Q 30 at 2.44 GHz, off chip between LGA and GATE |
| Lg tolerance | within 5 percent (7.98 to 8.82 nH), Q 25 to 35 at 2.44 GHz, which holds an 8.2 nH part of 2 percent |
| Pad and ESD capacitance | 0.2 pF to ground at each of RFIN, LGA, GATE and RFOUT |
| Supply feed | 1 nH and 0.5 ohm in series with VDDA |
| Ports | 50 ohm |
| Logic drive | through 200 ohm with 0.5 ns edges |
| Noise reference | 50 ohm source at 290 K, noiseless load |
| Ground | 0.1 nH from each of VSS, VSSC, VSSO, VSSF1 and VSSF2 to the board's ground |
| Ground inductance range | VSS 0.05 to 0.2 nH, VSSC 0.05 to 0.2 nH, VSSO 0.05 to 0.5 nH, VSSF1 and VSSF2 0.05 to 0.15 nH each |

The input loop was sized with the pads in place, so you must budget at least that capacitance on the board side of each pin, and retune Lg if yours is larger.

Each ground pin must reach the board's ground on its own down-bonds. The benches place 0.1 nH on each, what a package with an exposed paddle gives with three or more short down-bonds of about 0.3 nH a pin, in parallel and spread along the die edge. The grounds must join only at the paddle, because each stage's RF current then closes through its own down-bonds: the input loop through VSSC, the drain and output currents through VSSC and VSSO, and the supply filter's ripple current, about the VDDA pin's ripple over R_f, through VSSF1 and VSSF2. That current lifts the filter's pins, and no other circuit sits on them. The MIM in series with their down-bonds (0.068 nH with the on-chip straps) resonates at 2.28 to 2.56 GHz over the corners, so VDDF, the tank's AC ground, stays quiet against the board. Supply rejection in the attenuated modes therefore needs the filter's pins within the range above, where every mode keeps at least 20 dB at every corner. The degeneration counts VSSC's down-bonds (0.10 nH of on-chip Ls, 0.043 nH of route and 0.1 nH of down-bonds), so a package with more inductance on VSSC than the range above needs a smaller Ls. The stability, match and supply rejection against each pin's inductance are in the ground sweep below.

The board bench (benches/board.py) takes each end of the Lg and VSSC tolerances in turn, trims max mode at 27 C and 1.8 V as a part is trimmed, and verifies it at the corner's supply and temperature. Every end trims with at least 0.85 dB of gain reach left above the 15.3 dB target (ss, 0.2 nH on VSSC). Max-mode S11 stays at most -7 dB at every end, and is at worst -7.91 dB (ss_cold, Lg 5 percent high, and ff_cold, Lg 5 percent low). The tolerances are taken one at a time, and their combinations are not run.

## Modes

| MODE | Gain | Input | Load | Output | Bank in the loop |
|---|---|---|---|---|---|
| 0 | G0 (max mode) | bypass, C_max in the loop | tank alone | bypass | none |
| 1 | G0 - 8 dB | 8 dB pi pad | tank alone | bypass | bank 1, CAP1 |
| 2 | G0 - 16 dB | 8 dB pi pad | bank resistor on | bypass, Co_x on | bank 2, CAP2 |
| 3 | G0 - 24 dB | 8 dB pi pad | bank resistor on | 8 dB pi pad, Co_x on | bank 3, CAP3 |

The decoder lna_ctrl enables a bank only in its own mode, so the CAP codes of the other modes are ignored. A mode change settles to within 0.5 dB and 2 degrees of the final value in at most 6.35 ns at every corner (tran bench, below).

## Trim

The trim runs once per part at 27 C and 1.8 V. The tester measures |S21| and phase of max mode at every BIAS code and of each attenuated mode at every code of its own bank, at 2.40, 2.45 and 2.50 GHz, and writes one CSV:

```
mode,bias,cap,freq_ghz,s21_db,phase_deg
0,0,-,2.4,15.337577572825513,101.28036536046336
1,1,4,2.45,7.304904000102267,79.40065334036171
```

These two rows are from the rf bench's table at tt. Max-mode rows carry `-` as their cap. `python3 -m arophase.trim TABLE` prints the codes. BIAS is the lowest code whose max-mode |S21| at 2.45 GHz reaches 15.3 dB, and the banks must be measured at that BIAS. A part that does not reach the target at code 7 fails the trim with a message and a non-zero exit. The CAP codes are the combination of all 512 with the smallest worst-frequency phase spread, ties going to lower codes. A missing mode, code or frequency, a value that is not a finite number, a repeated key or a row off the grid stops the trim with a message that names the row.

## Figures

Band figures are the worst over 11 points from 2.40 to 2.50 GHz, at the codes that the trim chose for that corner at 27 C and 1.8 V. The logic and flow rows have no corner of their own (they are printed under tt).

| Figure | Limit | Tag | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| Trimmed BIAS, CAP1, CAP2, CAP3 | | extracted | 0, 3, 3, 4 | 2, 2, 4, 7 | 2, 2, 4, 7 | 0, 3, 1, 3 |
| Max-mode S21 (dB) | at least 11 | extracted | 15.33 | 14.21 | 16.05 | 17.23 |
| Max-mode NF (dB) | at most 5 (stretch 3) | extracted | 3.26 | 4.38 | 2.60 | 2.21 |
| Max-mode S11 (dB) | at most -7 | extracted | -15.60 | -11.81 | -11.78 | -11.87 |
| Supply rejection at the VDDA pin, 2.44 GHz, max mode (dB) | at least 20 (own row 30) | extracted | 57.0 | 45.7 | 47.1 | 47.0 |
| Supply rejection at the VDDA pin, 2.44 GHz, modes 1, 2, 3 (dB) | at least 20 in every mode | extracted | 49.2, 46.7, 45.9 | 37.6, 35.3, 34.9 | 39.3, 36.8, 36.4 | 39.6, 36.6, 35.9 |
| Supply rejection from the source behind the feed, max mode (dB) | | extracted | 69.7 | 57.1 | 59.1 | 61.1 |
| Smallest gain step (dB) | at least 6 | extracted | 8.02 | 6.89 | 6.90 | 8.02 |
| Largest gain step (dB) | at most 10 | extracted | 8.66 | 8.57 | 8.43 | 9.40 |
| Phase spread after trim (deg) | at most 20 (own stretch 5) | extracted | 6.97 | 10.09 | 10.67 | 6.87 |
| Phase spread, ten mismatch samples (deg) | at most 20, every sample | extracted | 6.93 to 7.22 | | | |
| Phase spread untrimmed, BIAS and banks at code 4 (deg) | stretch 30 | extracted | 9.57 | 13.15 | 13.65 | 19.72 |
| Largest bank phase step at 2.44 GHz (deg) | own stretch 3.5 | extracted | 6.74 | 5.45 | 5.54 | 8.54 |
| Bank phase at codes 0 and 7 against max mode, modes 1, 2, 3 (deg) | | extracted | +15.5/-8.8, +14.7/-10.3, +20.1/-4.8 | +13.8/-5.3, +18.7/-0.8, +22.6/+3.1 | +14.2/-5.7, +19.9/-0.7, +24.3/+3.7 | +18.3/-13.2, +8.6/-23.0, +17.2/-14.4 |
| Group delay spread between modes (ps) | own stretch 100 | extracted | 357 | 331 | 328 | 315 |
| Lowest Rollett K, 0.1 to 10 GHz | at least 1 | extracted | 5.19 | 9.18 | 6.94 | 3.64 |
| Highest \|Delta\| | below 1 | extracted | 0.954 | 0.957 | 0.955 | 0.951 |
| Gain reach above the trim target, worst board end, each end alone (dB) | at least 0.5 (own row) | extracted | 1.84 | 0.85 | 0.85 | 2.67 |
| Max-mode S11, worst board end (dB) | at most -7 (own row) | extracted | -9.56 | -8.03 | -7.91 | -7.91 |
| VDDA current, max mode (mA) | at most 9 at tt | extracted | 3.22 | 4.48 | 4.32 | 3.43 |
| VDDA current at BIAS 7 (mA) | | extracted | 8.15 | 7.76 | 7.44 | 8.76 |
| Mode settling to within 0.5 dB and 2 degrees of the final value, worst edge (ns) | at most 20 | extracted | 5.10 | 6.35 | 5.73 | 4.32 |
| Transient step error (dB) | at most 2 | extracted | 0.52 | 0.96 | 0.94 | 1.31 |
| Transient phase spread (deg) | at most 20 at tt | extracted | 2.01 | | | |
| VDDA filter drop at 9 mA (mV) | at most 50 | extracted | 33.2 | 39.2 | 36.7 | 27.8 |
| Decoupling on VDDF, MIM and its wiring (pF) | at least 50 of MIM | extracted | 64.2 | 71.7 | 71.7 | 57.1 |
| Ground inductance on VSS, VSSC, VSSO and each of VSSF1 and VSSF2 (nH) | at least 0.1 (own rows) | board | 0.1 | 0.1 | 0.1 | 0.1 |
| \|model - transistors\|, max-mode S21 at 2.44 GHz (dB) | at most 1 | model and extracted | 0.033 | 0.004 | 0.009 | 0.052 |
| Model's smallest and largest step at 2.44 GHz (dB) | 6 to 10 (own rows) | model | 8.14, 8.51 | 7.04, 8.55 | 7.08, 8.41 | 8.28, 9.29 |
| \|model - transistors\|, group delay, worst mode (ps) | own stretch 30 | model and extracted | 29.9 | 37.6 | 44.4 | 62.9 |
| Logic bench failures, 2,048 vectors and reset | 0 | RTL | 0 | | | |
| Routing and DRC violations | 0 | routed | 0 | | | |
| Worst setup or hold slack, slow Liberty corner (ns) | at least 0 | routed | 0.358 | | | |
| Worst setup or hold slack, fast Liberty corner (ns) | at least 0 | routed | 0.303 | | | |

The stretch rows on the trimmed spread, the bank step and the group delay spread are printed and missed, and doc/design-notes.md gives their attempts and why. The NF stretch of 3 dB at tt, met on the schematics of the input and output blocks (2.94 dB), is missed on the drawn ones (3.26 dB): the drawn bypass and Cb wiring, Lg at 8.4 nH and the lower trim target each cost about 0.1 dB (design notes). The ten mismatch samples pick BIAS 0, or BIAS 1 where a sample's code-0 gain falls short of the 15.3 dB target (1 of 10). The slow corners trim mode 3's bank to code 7, the end of its reach. Supply rejection is lowest in mode 3 at every corner. The decoupling figure is the capacitance on VDDF at 10 MHz, the MIM and its wiring, and the MIM alone is 53.5 pF at the low capacitance corner (48 units of 25 x 25 um at the kit's low 1.778 fF/um2), against the specification's 50 pF of MIM. `make mismatch`, `make crossings` and `make ground-sweep` were rerun with the supply filter on its own pins, and their records are in the design notes. The ground sweep keeps K at least 1.96 wherever the part trims, and K at least 1 and S11 at most -7 dB at every corner up to 1 nH on VSS, VSSO and the filter's pins and up to 0.2 nH on VSSC. VSSC's inductance is part of the degeneration, so more than 0.2 nH there makes the part miss its trim target. Supply rejection in every mode holds at every corner up to 1 nH on VSS and VSSO, up to 0.2 nH on VSSC, and from 0.05 to 0.15 nH on each of the filter's pins, whose down-bonds tune the filter.

The largest noise contributions at tt that the rf bench prints, as shares of F - 1, are the loss of Lg (0.31), one extracted finger of the core (0.05), M1's poly gate resistance estimate (0.04), and the bypass and Cb wiring estimates at RFIN and LGA (0.027 and 0.026). The switches' and M1's own shares are spread over their extracted fingers.

![S21 and phase against max mode at trimmed codes, tt, extracted](plots/s21_modes.png)

The plot above comes from the rf bench at tt in the sign-off run of commit 61f8bdd (extracted). The right panel is the angle of S21 of each mode times the conjugate of S21 of max mode.

![Max-mode NF against frequency, tt, extracted](plots/nf.png)

The NF plot comes from the rf bench's noise run at tt in the same run.

![Demodulated output in the mode-switching transient, tt, extracted](plots/mode_switching.png)

The transient plot comes from the tran bench at tt in the same run. It shows the output over the source EMF, which is S21 less 6 dB, through the sequence 0, 1, 2, 3, 0, 3, 0 with 40 ns dwells. The bench runs that sequence as two transients at once (0, 1, 2, 3 and 3, 0, 3, 0), and the plot lays the second after 160 ns without its first mode-3 dwell.

## Group delay

A ranging system sees the macro's insertion delay as path length, so each mode's group delay is given below. It is the slope of a least-squares line through the unwrapped phase of S21 at the 11 band points, at the trimmed codes (rf bench, sign-off run of commit 61f8bdd, extracted). Path length is c times the delay.

| Mode | tt (ps) | ss_hot (ps) | ss_cold (ps) | ff_cold (ps) | tt, path (mm) |
|---|---|---|---|---|---|
| 0 (max mode) | 921 | 885 | 862 | 927 | 276.1 |
| 1 | 836 | 809 | 789 | 872 | 250.5 |
| 2 | 607 | 578 | 560 | 659 | 182.1 |
| 3 | 564 | 555 | 534 | 612 | 169.0 |
| Spread between modes | 357 | 331 | 328 | 315 | 107.1 |

Over the ten mismatch samples of the same run the delays at tt move by under 10 ps in every mode, and the spread between modes by 4 ps (354.2 to 358.1 ps). The 30 samples of `make mismatch` are in the design notes. The delay of each mode therefore follows the corner rather than the part, so a per-mode delay calibration taken at the system's temperature holds across parts to about ten picoseconds at tt. Modes 2 and 3 switch in the load bank, whose lower tank resistance takes about 170 ps of the spread, and the input pad takes about 70 ps (shares measured before the input and output blocks were drawn). The drawn blocks added about 60 ps to max mode and 50 ps to the spread at tt, and the filter's own ground pins another 12 ps and 5 ps.

## Linearity

Input-referred compression and intercept at 2.44 GHz come from `make power-sweep`, a transistor power sweep at tt on the extracted macro at its trimmed codes (BIAS 2, CAP 4, 1, 4), tag extracted. The sweep predates the split grounds, the new bias and the filter's own ground pins, and was not rerun with them. They gate nothing. Input power is the available power of the 50 ohm source.

| Mode | Small-signal gain (dB) | Input P1dB (dBm) | Input IIP3 (dBm) |
|---|---|---|---|
| 0 | 16.59 | -15.1 | -3.8 |
| 1 | 8.15 | -6.6 | 4.3 |
| 2 | 0.30 | -1.5 | 6.2 |
| 3 | -7.68 | -1.2 | 6.2 |

The modes add up: mode 2 keeps the input pad and adds the switched load, and mode 3 adds the output pad. The record, with the IM3 slopes and the settling checks, is in doc/design-notes.md.

## Model

model/arophase.va is a Verilog-A two-port with the pins RFIN, RFOUT, VDDA and VSS, and with MODE, CAP1 to CAP3 and BIAS as instance parameters. It covers the macro together with Lg and the pads as the benches place them. `make model` compiles it with OpenVAF into build/model/arophase.osdi, which ngspice loads with `pre_osdi`. Its equations are:

- S21 at 2.44 GHz for the state, a fitted gain and phase per BIAS code in max mode and per bank code in each attenuated mode (fitted at one BIAS, and scaled to another by max mode's ratio),
- times a second-order band shape per mode, (s wc/Q) / (s^2 + s wc/Q + wc^2), normalised to 1 at 2.44 GHz,
- an input admittance per mode, fitted at 2.44 GHz, which gives S11, and a matched 50 ohm output,
- a white input-referred noise source per mode, which gives NF against a 290 K source,
- a VDDA pin that draws the fitted idle current, with a fitted admittance and a VDDA-to-RFOUT gain per mode at 2.44 GHz, each fitted from that mode's own supply run,
- a cubic limiter per mode on the input, whose IIP3 is the power sweep's at tt at every corner. Its P1dB then sits 9.6 dB below its IIP3, 1.2 to 1.7 dB above the transistors' P1dB in modes 0 and 1 and 2.0 to 2.2 dB below it in modes 2 and 3.

The model bench fits the parameters at each corner from block runs of arophase_in (25 states), arophase_amp (every BIAS with the load bank off and on) and arophase_out (four modes), cascaded with the board parts, and from a noise and supply run of arophase_amp and arophase_out in each mode, driven from the input side's impedance, with the amplifier's ground pins on the board's down-bonds. It writes them to model.params and model.json in its run folder, trims the compiled model on its own tester table at the corner's supply and temperature, compares it with the whole transistor macro in max mode, and prints the compiled model's supply rejection in every mode.

| Model figure at its own trimmed codes | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Codes (BIAS, CAP1 to 3) | 0, 3, 3, 4 | 2, 2, 4, 7 | 2, 2, 4, 7 | 0, 3, 1, 3 |
| Max-mode S21 at 2.44 GHz, transistors (dB) | 15.51 | 14.62 | 16.57 | 17.64 |
| Max-mode S21 at 2.44 GHz, model (dB) | 15.48 | 14.61 | 16.56 | 17.58 |
| Max-mode S21, lowest in the band (dB) | 15.13 | 14.11 | 15.94 | 16.99 |
| Max-mode S11 at 2.44 GHz (dB) | -37.8 | -18.5 | -19.0 | -16.8 |
| Steps 1, 2, 3 at 2.44 GHz (dB) | 8.51, 8.14, 8.20 | 8.55, 7.04, 7.89 | 8.41, 7.08, 8.12 | 8.28, 9.29, 8.39 |
| Phase spread after trim (deg) | 6.84 | 7.67 | 8.00 | 8.09 |
| Max-mode NF at 2.44 GHz (dB) | 3.29 | 4.44 | 2.65 | 2.27 |
| Supply rejection at 2.44 GHz, modes 0 to 3 (dB) | 57.1, 48.7, 46.4, 45.8 | 45.8, 37.2, 35.1, 34.9 | 47.3, 38.9, 36.7, 36.4 | 47.0, 38.9, 36.2, 35.5 |
| Group delay of modes 0 to 3, model (ps) | 903, 816, 597, 593 | 872, 783, 601, 592 | 849, 762, 587, 579 | 904, 841, 596, 596 |
| Worst group delay error against the transistors (ps) | 29.9 | 37.6 | 44.4 | 62.9 |

The model is trimmed as production trims a part: the bench fits a second model from block runs at 27 C and 1.8 V at the corner's process, trims it on its own tester table, and fits the corner's model with its banks at that BIAS. Its codes equal the rf bench's at every corner. The band shape is one per mode, fitted over all eight codes of its bank, so at the band edges the model misses a bank's other codes, and its choice between codes whose spreads lie within a degree of each other is not reliable. The same shared shape sets its group delay, which misses the transistors by 29.9 to 62.9 ps, in mode 3 (mode 2 at ff_cold), so the model's own stretch row of 30 ps is met at tt alone and missed at the other three corners. Its supply rejection follows the transistors' within 0.71 dB in every mode at every corner. These fit residuals are printed by the bench at every corner and tabulated in doc/design-notes.md.

![Max-mode S21 of the model and the transistor macro, tt](plots/model_vs_transistors.png)

This plot comes from the model bench at tt in the sign-off run of commit 61f8bdd.

## Mismatch

The sign-off run's ten samples at tt are in the figures table above. The transistor samples of `make mismatch` (30 fixed seeds each at tt and ff_cold, extracted with every analog block drawn, commit 61f8bdd) trim to a spread of 6.88 to 7.34 degrees at tt and 6.44 to 7.25 degrees at ff_cold, with BIAS 0 or 1 at tt and BIAS 0 at ff_cold. `make model-mismatch` draws the model at tt 1,000 times over the deviations of the tt samples and applies `python3 -m arophase.trim` to each draw's tester table (tag model). Every draw trims, and the spread at the trim frequencies is 6.85 degrees mean, sigma 0.11, worst 7.29, against 11.02 degrees mean with every code at 4. Its BIAS codes are 0 and 1 in 842 and 158 draws, and its banks pick CAP 3, 3 and 4 in every draw, as the transistors do. The full records are in doc/design-notes.md.

![Phase spread over the model's mismatch draws, tt](plots/model_draws.png)

This plot comes from build/model_mismatch/results.csv of `make model-mismatch` at commit 61f8bdd.

`python3 scripts/plots.py --rf RUN/rf/tt --tran RUN/tran/tt --model RUN/model/tt --draws build/model_mismatch/results.csv` draws the curves above from the run folders of the sign-off run (RUN is build/signoff/arophase/spec), and `make layout-plots` draws the layouts below.

## Control logic

lna_ctrl is combinational. Its self-checking Icarus testbench (benches/lna_ctrl_tb.sv) applies all 2,048 input vectors against its own reference of the mode table and checks from time zero that no output is unknown or floating. The kit's stock OpenROAD flow (flow/run.sh) places and routes it on sky130hd at the ss_100C_1v60 and ff_n40C_1v95 Liberty corners with a 5% derate. A virtual clock of 2 ns times every input-to-output path, which stands for the time in which the switch controls must settle after a MODE edge, with 45 fF on each output. The worst path is MODE[1] to LOAD_ONB at 1.64 ns at the slow corner. The routed block is 50 x 50 um. The transistor benches of the macro simulate the decoder synthesised by Yosys from the same RTL (spice/lna_ctrl.spice), not the routed netlist. In that netlist IN_PAD and OUT_PAD, which drive their switch gates directly, have a buf_16, and the other outputs, which drive through each switch's gate feed, a buf_6. tests/test_ctrl.py loads every output with 1 pF (behind an 8 kohm feed where the macro has one) and finds every output settled within 1.62 ns of a MODE edge, against 2 ns.

## Area

| Block | Area (um2) | Source |
|---|---|---|
| lna_core | 1,641 | drawn |
| lna_load | 853 | drawn |
| lna_bias | 4,818 | drawn |
| lna_decap | 41,760 | drawn |
| lna_input | 13,140 | drawn |
| lna_output | 2,463 | drawn |
| lna_ctrl | 2,500 | routed die of the stock flow |
| Macro without inductors | 67,175 | sum of the blocks, with no top-level routing |
| Ls and L_load | about 60,000 | reserved in the floorplan |
| Macro with inductors | about 0.12 mm2 | |

The drawn areas are signoff's figures from each block's own configuration. The top level is not drawn, so the routing between blocks and the pads are not included. The layouts are described in doc/layout.md.

![lna_input](plots/layout_lna_input.png)

![lna_core](plots/layout_lna_core.png) ![lna_load](plots/layout_lna_load.png) ![lna_output](plots/layout_lna_output.png)

![lna_bias](plots/layout_lna_bias.png)

![lna_decap](plots/layout_lna_decap.png)

## Open items

- The inductors and the macro's top level are not drawn. Every analog block is drawn and simulated from its extraction, but the resistance of the wiring inside lna_input and lna_output that ends on inner nodes (the bank bits, the C_max switch and the pad legs) is estimated in doc/layout.md and not simulated. The largest, bit 2's 3.9 ohm, adds at most 1.3 ohm to the loop.
- The NF stretch of 3 dB is missed at tt (3.26 dB, 2.94 dB on the schematics of the input and output blocks) and at ss_hot (4.38 dB).
- The own stretch rows are missed: trimmed phase spread at most 5 degrees (6.97 at tt, 10.67 at ss_cold), largest bank step at most 3.5 degrees (6.74 at tt) and group delay spread at most 100 ps (357 ps at tt). The load bank's delay loss sets the first, and parallel binary bank bits set the second (design notes).
- Mode 3 sits about 5 degrees above modes 1 and 2 with the drawn output block, and the slow corners trim its bank to code 7, the end of its reach. A fixed capacitance switched in mode 3 alone would centre it, and is not built.
- Supply rejection in the attenuated modes rests on the supply filter's resonance with the down-bonds of VSSF1 and VSSF2. It keeps at least 20 dB in every mode at every corner only with 0.05 to 0.15 nH on each of those pins, and the on-chip straps to them are estimates, because the top level is not drawn.
- The model agrees with the transistors within 0.052 dB at every corner, but its one band shape per mode cannot follow the bank codes to the band edges, its group delay misses the transistors' by up to 62.9 ps (ff_cold), and its compression is a cubic fitted to IIP3 at tt alone.
