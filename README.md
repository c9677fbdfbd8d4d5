# Arophase

Arophase is a 2.40 to 2.50 GHz low-noise amplifier hard macro on SKY130 for phase-based ranging. It has four gain modes 8 dB apart (max mode, an 8 dB input pad, a switched load resistor, and an 8 dB output pad), and keeps their insertion phase within 20 degrees of each other after a one-time production trim. Each attenuated mode switches its own 3-bit bank of series MIM capacitance into the input resonant loop, which moves theta = atan(Xin/(Rin+Rs)) back onto the max-mode phase. A 3-bit bias code sets the core current, and an RC filter with MIM decoupling, returned on two ground pins of its own, isolates the macro from the 1.8 V supply that it shares with the node's microcontroller. Every block is built from the kit's nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po, and the mode decoder is synthesised to sky130_fd_sc_hd and simulated as transistors.

## Block diagram

```
 RFIN ──┬─[S_byp]─────────┬── X ──┬─[Cb + C_max]──┬── LGA ─┐        off-chip Lg, Q 30
        └─[8 dB pi pad]───┘       ├─[bank 1, CAP1]┤         │
                                  ├─[bank 2, CAP2]┤   GATE ─┘
                                  └─[bank 3, CAP3]┘     │
                                                  M1 (CS) ── SRC ── Ls 0.1 nH, Q 8 ── VSSC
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
 Grounds: VSS (input block, logic), VSSC (core, bias, Ls), VSSO (tank, output), VSSF1 and VSSF2 (supply filter)
```

| Cell | View | Source |
|---|---|---|
| lna_input, lna_core, lna_load, lna_output, lna_bias, lna_decap | xschem leaf, netlisted by xschem, drawn and extracted, each with a sign-off of its own | xschem/NAME.sch (drawn schematic), spice/NAME.spice (written by xschem), layout/NAME.tcl |
| lna_ctrl | SystemVerilog, synthesised to sky130_fd_sc_hd | rtl/lna_ctrl.sv, spice/lna_ctrl.spice (written by scripts/ctrl_netlist.py) |
| arophase | hand-written SPICE | spice/arophase.spice |
| arophase model | Verilog-A, compiled by OpenVAF | model/arophase.va, fitted per corner by arophase/fit.py in benches/model.py |
| lna_ctrl layout | stock OpenROAD flow, sky130hd | flow/lna_ctrl/config.mk and constraint.sdc, run by flow/run.sh |

## Results

Each locked row of the specification at the typical corner. The extracted column comes from `signoff run signoff/arophase.toml` on a clean clone of commit 61f8bdd (787 s on 8 cores beside other jobs), with all six analog blocks simulated from their extracted layouts (capacitance only, plus the estimated resistance of their drawn wiring at the blocks' pins) and lna_ctrl from its synthesised netlist. Its other corners are in doc/datasheet.md. The schematic column is `signoff sim signoff/arophase.toml rf tran decap --schematic --samples 0` on the same sizes, with every block from its schematic and no layout capacitance, at the same commit. The sizes are centred on the extracted macro, so the schematic misses S11 at tt (doc/design-notes.md). The model's row compares the Verilog-A model, fitted from block runs of the extracted netlist, with the extracted transistor macro (tag model). The logic rows come from the RTL in Icarus and from the routed block of the stock flow, which have no schematic column.

| Row | Limit | tt, extracted | tt, schematic | Run |
|---|---|---|---|---|
| s21_max | at least 11 dB | 15.33 dB | 14.79 dB | rf |
| nf_max | at most 5 dB | 3.26 dB | 3.26 dB | rf |
| s11_max | at most -7 dB | -15.60 dB | -6.93 dB (missed) | rf |
| psrr (max mode, at the VDDA pin) | at least 20 dB | 57.0 dB | 55.1 dB | rf |
| psrr_every_mode (worst mode, at the VDDA pin) | at least 20 dB | 45.9 dB (mode 3) | 44.9 dB | rf |
| gain_step_min | at least 6 dB | 8.02 dB | 7.82 dB | rf |
| gain_step_max | at most 10 dB | 8.66 dB | 8.17 dB | rf |
| phase_spread | at most 20 deg | 6.97 deg | 5.92 deg | rf |
| phase_spread_mismatch | at most 20 deg, 10 samples | 7.22 deg (worst sample) | not run | rf |
| idd_max | at most 9 mA | 3.22 mA | 3.95 mA | tran |
| stability_k | at least 1 | 5.19 | 5.96 | rf |
| stability_delta | at most 1 | 0.954 | 0.954 | rf |
| mode_settle (to within 0.5 dB and 2 degrees of the final value) | at most 20 ns | 5.10 ns | 4.08 ns | tran |
| main_function | at most 2 dB | 0.52 dB | 0.09 dB | tran |
| main_function_typical | at most 20 deg | 2.01 deg | 2.74 deg | tran |
| vdda_drop | at most 50 mV | 33.2 mV | 33.2 mV | decap |
| vdda_decap | at least 50 pF | 64.2 pF | 60.8 pF | decap |
| model_agreement | at most 1 dB | 0.033 dB (model) | not run | model |
| logic_bench | 0 failures | 0 (RTL) | | logic |
| logic_route | 0 violations | 0 (routed) | | flow |
| logic_slack_slow | at least 0 ns | 0.358 ns (routed) | | flow |
| logic_slack_fast | at least 0 ns | 0.303 ns (routed) | | flow |
| nf_typical_stretch (stretch) | at most 3 dB | 3.26 dB (missed) | 3.26 dB (missed) | rf |
| phase_untrimmed_stretch (stretch) | at most 30 deg | 9.57 deg | 26.28 deg | rf |

Every locked row holds at every corner and in all ten mismatch samples, and the macro's configuration ends SIGNOFF PASS. Its board rows hold at every corner: each end alone of the stated board tolerances (Lg 8.4 nH within 5 percent, Q 25 to 35, VSSC 0.05 to 0.2 nH) trims with at least 0.85 dB of gain reach (ss, 0.2 nH on VSSC), and max-mode S11 stays at most -7.91 dB at every end. Supply rejection is taken at the VDDA pin in each of the four modes at its trimmed codes, with the max-mode figure referred to the source behind the 1 nH feed printed beside it. It is at least 34.9 dB in every mode at every corner (mode 3, ss_hot), and the own 30 dB row on max mode holds with 45.7 dB. It rests on the supply filter's own ground pins VSSF1 and VSSF2, whose down-bonds tune the filter, so it holds in every mode only with 0.05 to 0.15 nH on each of them (`make ground-sweep`, doc/design-notes.md). Every bench returns the five ground pins (VSS, VSSC, VSSO, VSSF1 and VSSF2) to the board through 0.1 nH each. The rf bench prints each mode's group delay at the trimmed codes (921, 836, 607 and 564 ps at tt, a spread of 357 ps) and every bank code's phase. The NF stretch at tt (3 dB) was met on the schematics of the input and output blocks and is missed on their layouts (3.26 dB), and three own stretch rows are printed and missed: the trimmed spread at most 5 degrees, the largest bank step at most 3.5 degrees and the group delay spread at most 100 ps (doc/design-notes.md gives the attempts). The model's agreement is 0.052 dB at worst (ff_cold). Its three planted faults (a cut supply filter, a short output-pad leg in the schematic and the layout, and a bank enabled in the wrong mode) are each caught. Each of the six drawn blocks also has its own configuration (signoff/lna_input.toml, lna_core.toml, lna_load.toml, lna_output.toml, lna_bias.toml and lna_decap.toml) with DRC, LVS, extraction and a row on the block alone, and each ends SIGNOFF PASS.

## Sign-off

The project is judged by `signoff`, a tool that the project needs and that is installed on the machine. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the list in signoff/pending, which CI prints.

## Set-up

You need the SKY130 kit under `$PDK_ROOT`, ngspice, xschem, Magic, netgen, KLayout, Yosys with read_slang, Icarus Verilog, OpenVAF, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, `signoff`, and the Python packages pinned in requirements.txt (`python3 -m pip install -r requirements.txt`).

```
make sim     # rf, tran and board benches side by side at the typical corner, without mismatch samples
make test    # unit tests of the trim, the measurements, the records and the logic
make layout  # draw the six analog blocks into build/layout with Magic
make model   # compile model/arophase.va with OpenVAF into build/model
```

`make netlists` has xschem write spice/NAME.spice from the drawn schematic xschem/NAME.sch, which is the leaf's only source, `make ctrl` synthesises lna_ctrl, and `make check` rebuilds both and compares them with the committed files. `make signoff` runs the whole sign-off of the macro, and CI in `.ci/run` runs every configuration in signoff/. `make logic` runs the lna_ctrl testbench on the RTL, and `make flow` places and routes lna_ctrl with the stock flow into build/flow. `make ground-sweep` (K, S11 and supply rejection of the rf bench against the inductance of each ground pin in turn, the filter's two pins together, every corner), `make mismatch` (30 fixed-seed samples at tt and ff_cold, which also writes model/mismatch_spread.csv), `make model-mismatch` (the model drawn 1,000 times over that spread, each draw trimmed), `make power-sweep` (input P1dB and IIP3 per mode at tt, which writes model/compression.csv) and `make crossings` (each block's bench at the crossings of the ranges, configurations in crossings/) are longer records kept outside CI. `make layout-plots` redraws the layout pictures and needs $PYTHON_EXE, which has the klayout module.

## Trim

`python3 -m arophase.trim TABLE` reads a tester table (CSV with the header `mode,bias,cap,freq_ghz,s21_db,phase_deg`, taken at 27 C and 1.8 V at 2.40, 2.45 and 2.50 GHz) and prints the BIAS and CAP codes. BIAS is the lowest code whose max-mode |S21| at 2.45 GHz is at least 15.3 dB. A part that does not reach it at code 7 fails the trim with a message and a non-zero exit. The CAP codes are the combination of all 512 with the smallest worst-frequency phase spread, with ties going to lower codes. Phase is compared as the angle of S21 of a mode times the conjugate of S21 of max mode, so the wrap at plus and minus 180 degrees never enters. A missing mode, code or frequency, a value that is not a finite number, a repeated key, or a row off the grid stops the trim with a message that names the row.

More is in doc/datasheet.md (figures, the model, linearity, area and plots), doc/layout.md (the drawn blocks), doc/design_review.rst (the review cases and their runs) and doc/design-notes.md (design failures, their fixes, and the mismatch, model, power-sweep, fault and crossing records).
