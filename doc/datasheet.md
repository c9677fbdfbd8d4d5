# Arophase datasheet

Arophase is a 2.40 to 2.50 GHz LNA macro with four gain modes 8 dB apart whose insertion phase is held together by one 3-bit series MIM bank per attenuated mode in the input loop. This sheet gives its pins, its operating conditions and its figures. The core, the load bank, the bias mirror and the decoupling are drawn in Magic, and every figure below is tagged extracted: it was simulated with those four blocks extracted (capacitance only) and with the estimated resistance of their drawn wiring, while the input block, the output block and the mode decoder are simulated from their schematics with junction areas and estimated wire loads. No figure comes from the model, which is not built yet.

## Pins

| Pin | Direction | Function |
|---|---|---|
| RFIN | in | RF input, 50 ohm, 10 kohm to VSS on chip |
| LGA | out | loop side of the off-chip gate inductor Lg |
| GATE | in | gate side of Lg, biased through R_b (5 kohm) |
| SRC | inout | M1 source, tied to VSS through the on-chip Ls |
| RFOUT | out | RF output, 50 ohm, 10 kohm to VSS on chip |
| VDDA | supply | 1.62 to 1.98 V, filtered on chip to VDDF |
| VSS | supply | ground |
| IREF | in | 100 uA reference current, sunk by the macro |
| MODE[1:0] | in | gain mode, gain = G0 - 8 dB x MODE |
| CAP1[2:0], CAP2[2:0], CAP3[2:0] | in | phase bank codes of modes 1, 2 and 3 |
| BIAS[2:0] | in | core current, 3.0 mA x (4 + BIAS) / 4 nominal, set by the trim |

Logic pins swing from VSS to the supply. The benches drive them through 200 ohm with 0.5 ns edges.

## Board and test conditions

| Item | Value |
|---|---|
| Lg | 10 nH, Q 30 at 2.44 GHz, off chip between LGA and GATE |
| Pad and ESD capacitance | 0.2 pF to ground at each of RFIN, LGA, GATE and RFOUT |
| Supply feed | 1 nH and 0.5 ohm in series with VDDA |
| Ports | 50 ohm |
| Trim | at 27 C and 1.8 V per process corner or mismatch sample, codes held afterwards |
| Noise reference | 50 ohm source at 290 K, noiseless load |

The input loop was sized with the pads in place, so you must budget at least that capacitance on the board side of each pin, and retune Lg if yours is larger.

## Figures

Each column is one corner of `signoff run signoff/arophase.toml` (tt: 1.8 V, 27 C; ss_hot: 1.62 V, 105 C, high R and C; ss_cold: 1.62 V, -40 C, high R and C; ff_cold: 1.98 V, -40 C, low R and C), tag extracted. Band figures are the worst over 11 points from 2.40 to 2.50 GHz, at the codes that the trim chose for that corner at 27 C and 1.8 V.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Trimmed BIAS, CAP1, CAP2, CAP3 | | 2, 4, 1, 4 | 3, 5, 5, 5 | 3, 5, 5, 5 | 2, 4, 1, 1 |
| Max-mode S21 (dB) | at least 11 | 16.37 | 14.84 | 16.36 | 17.23 |
| Max-mode NF (dB) | at most 5 (stretch 3 at tt) | 3.44 | 4.37 | 2.80 | 2.73 |
| Max-mode S11 (dB) | at most -7 | -12.92 | -9.83 | -9.72 | -8.96 |
| Supply rejection at 2.44 GHz (dB) | at least 20 | 40.1 | 40.3 | 41.7 | 40.3 |
| Smallest gain step (dB) | at least 6 | 7.56 | 6.69 | 6.64 | 7.92 |
| Largest gain step (dB) | at most 10 | 8.52 | 8.80 | 8.56 | 9.45 |
| Phase spread after trim (deg) | at most 20 | 10.00 | 7.93 | 6.74 | 9.79 |
| Phase spread untrimmed (deg) | stretch 30 | 9.61 | 7.55 | 8.75 | 15.81 |
| Lowest Rollett K, 0.1 to 10 GHz | at least 1 | 4.79 | 8.04 | 6.37 | 3.06 |
| Highest \|Delta\| | below 1 | 0.959 | 0.961 | 0.960 | 0.955 |
| VDDA current, max mode (mA) | at most 9 at tt | 4.56 | 5.06 | 4.79 | 4.86 |
| VDDA current at BIAS 7 (mA) | | 7.93 | 7.59 | 7.01 | 8.39 |
| Mode settling, worst edge (ns) | at most 20 | 5.10 | 5.95 | 5.62 | 4.75 |
| Transient step error (dB) | at most 2 | 0.45 | 1.23 | 1.24 | 1.26 |
| Transient phase spread (deg) | at most 20 at tt | 8.67 | 2.20 | 2.55 | 5.56 |
| VDDA filter drop at 9 mA (mV) | at most 50 | 29.4 | 34.1 | 32.5 | 25.1 |
| Decoupling on VDDF (pF) | at least 50 | 64.2 | 71.7 | 71.7 | 57.1 |

The phase spread after trim over the ten mismatch samples of that run at tt is 9.94 to 10.16 degrees, with BIAS 2 in eight samples and 3 in two. `make mismatch` records 30 samples at tt and 30 at ff_cold, and the crossings of the ranges are recorded by `make crossings`; both records are in doc/design-notes.md. NF reaches 4.89 dB at the crossing of slow transistors with low R and C at 1.62 V and 105 C.

The largest noise contributions at tt, as shares of F - 1, are the loss of Lg (0.40), R_b (0.13), the bypass switch (0.10), M1's gate resistance estimate (0.07) and the C_max switch (0.04). M1's own share is spread over its 80 extracted fingers.

![S21 and phase against max mode at trimmed codes, tt, extracted](plots/s21_modes.png)

The plot above comes from the rf bench at tt in that run. The right panel is the angle of S21 of each mode times the conjugate of S21 of max mode.

![Demodulated output in the mode-switching transient, tt, extracted](plots/mode_switching.png)

The transient plot comes from the tran bench at tt in that run. It shows the output over the source EMF, which is S21 less 6 dB, through the sequence 0, 1, 2, 3, 0, 3, 0 with 40 ns dwells.

## Trim

The trim runs once per part at 27 C and 1.8 V. The tester measures |S21| and phase of max mode at every BIAS code and of each attenuated mode at every code of its own bank, at 2.40, 2.45 and 2.50 GHz, and `python3 -m arophase.trim TABLE` reads the CSV (header `mode,bias,cap,freq_ghz,s21_db,phase_deg`). BIAS is the lowest code whose max-mode |S21| at 2.45 GHz reaches 16.3 dB. A part that does not reach it at code 7 fails the trim with a message and a non-zero exit. The CAP codes are the combination with the smallest worst-frequency phase spread, ties going to lower codes. The banks must be measured at the chosen BIAS.

## Area

| Block | Area (um2) |
|---|---|
| lna_core | 1,641 |
| lna_load | 853 |
| lna_bias | 4,516 |
| lna_decap | 40,190 |
| Drawn blocks | 47,200 |

The areas are signoff's figures from each block's own configuration. lna_input, lna_output and lna_ctrl are not drawn, and the plan reserves about 0.06 mm2 more for the on-chip Ls and L_load. The layouts are described in doc/layout.md.

![lna_core](plots/layout_lna_core.png) ![lna_load](plots/layout_lna_load.png)

![lna_bias](plots/layout_lna_bias.png)

![lna_decap](plots/layout_lna_decap.png)

## Not covered yet

The Verilog-A model, the logic bench and the OpenROAD flow of lna_ctrl are not built, and signoff/pending lists them. lna_input, lna_output and the inductors are not drawn. The NF stretch of 3 dB at tt is missed (3.44 dB).
