# Arophase

Arophase is a 2.40 to 2.50 GHz low-noise amplifier hard macro on SKY130 for phase-based ranging. It has four gain modes 8 dB apart (max mode, an 8 dB input pad, a switched load resistor, and an 8 dB output pad), and keeps their insertion phase within 20 degrees of each other after a one-time production trim. Each attenuated mode switches its own 3-bit bank of series MIM capacitance into the input resonant loop, which moves theta = atan(Xin/(Rin+Rs)) back onto the max-mode phase. A 3-bit bias code sets the core current, and an RC filter with MIM decoupling isolates the macro from the 1.8 V supply that it shares with the node's microcontroller. Every block is built from the kit's nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po, and the mode decoder is synthesised to sky130_fd_sc_hd and simulated as transistors.

## Block diagram

```
 RFIN ──┬─[S_byp]─────────┬── X ──┬─[Cb + C_max]──┬── LGA ─┐        off-chip Lg, Q 30
        └─[8 dB pi pad]───┘       ├─[bank 1, CAP1]┤         │
                                  ├─[bank 2, CAP2]┤   GATE ─┘
                                  └─[bank 3, CAP3]┘     │
                                                  M1 (CS) ── SRC ── Ls, Q 8 ── VSS
                                                   │
                                                  M2 (cascode, gate VCAS)
                                                   │
 VDDA ─[R_f]── VDDF ─┬─ L_load, Q 8 ───────────── D ──[tank C]── VSS
                     └─[pfet, LOAD_ONB]─[R bank]── D
                                                   │
                                                  [Co + switched Co_x] ── Y ──┬─[S_obyp]──────┬── RFOUT
                                                                              └─[8 dB pi pad]─┘
 IREF, BIAS[2:0] ── bias mirror ── VG (RC-filtered, R_b to GATE), VCAS (RC-filtered)
 MODE[1:0], CAP1..3[2:0] ── lna_ctrl ── switch gates
```

| Cell | View | Source |
|---|---|---|
| lna_input, lna_core, lna_load, lna_output, lna_bias, lna_decap | xschem leaf, netlisted by xschem | xschem/NAME.sch (drawn schematic), spice/NAME.spice (written by xschem) |
| lna_ctrl | SystemVerilog, synthesised to sky130_fd_sc_hd | rtl/lna_ctrl.sv, spice/lna_ctrl.spice (written by scripts/ctrl_netlist.py) |
| arophase | hand-written SPICE | spice/arophase.spice |

## Results

Each locked row of the specification, with its typical value. Every value comes from `signoff run signoff/arophase.toml` on the schematic (tag: schematic), the tt column of doc/datasheet.md, where the other corners are too. Rows whose part is not built yet are open in signoff/pending.

| Row | Limit | Typical (tt) | Run | Tag |
|---|---|---|---|---|
| s21_max | at least 11 dB | 16.78 dB | rf | schematic |
| nf_max | at most 5 dB | 3.13 dB | rf | schematic |
| s11_max | at most -7 dB | -13.46 dB | rf | schematic |
| psrr | at least 20 dB | 39.9 dB | rf | schematic |
| gain_step_min | at least 6 dB | 7.91 dB | rf | schematic |
| gain_step_max | at most 10 dB | 8.47 dB | rf | schematic |
| phase_spread | at most 20 deg | 8.29 deg | rf | schematic |
| phase_spread_mismatch | at most 20 deg, 10 samples | 8.54 deg (worst sample) | rf | schematic |
| idd_max | at most 9 mA | 4.12 mA | tran | schematic |
| stability_k | at least 1 | 6.21 | rf | schematic |
| stability_delta | at most 1 | 0.958 | rf | schematic |
| mode_settle | at most 20 ns | 4.98 ns | tran | schematic |
| main_function | at most 2 dB | 0.40 dB | tran | schematic |
| main_function_typical | at most 20 deg | 2.80 deg | tran | schematic |
| vdda_drop | at most 50 mV | 27.9 mV | decap | schematic |
| vdda_decap | at least 50 pF | 60.8 pF | decap | schematic |
| model_agreement | at most 1 dB | not built | model | open |
| logic_bench | 0 failures | not built | logic | open |
| logic_route | 0 violations | not built | flow | open |
| logic_slack_slow | at least 0 ns | not built | flow | open |
| logic_slack_fast | at least 0 ns | not built | flow | open |
| nf_typical_stretch (stretch) | at most 3 dB | 3.13 dB, missed | rf | schematic |
| phase_untrimmed_stretch (stretch) | at most 30 deg | 7.31 deg | rf | schematic |

The worst corner of each binding row is in doc/datasheet.md. All of them hold at every corner on the schematic.

## Sign-off

The project is judged by `signoff`, a tool that the project needs and that is installed on the machine. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the list in signoff/pending, which CI prints.

## Set-up

You need the SKY130 kit under `$PDK_ROOT`, ngspice, xschem, Yosys with read_slang, Icarus Verilog, `signoff`, and the Python packages pinned in requirements.txt (`python3 -m pip install -r requirements.txt`).

```
make sim     # rf and tran benches at the typical corner, with their figures
make test    # unit tests of the trim, the measurements, the schematics and the logic
```

`make netlists` has xschem write spice/NAME.spice from the drawn schematic xschem/NAME.sch, which is the leaf's only source, `make ctrl` synthesises lna_ctrl, and `make check` rebuilds both and compares them with the committed files. `make signoff` runs the whole sign-off, as CI does in `.ci/run`.

## Trim

`python3 -m arophase.trim TABLE` reads a tester table (CSV with the header `mode,bias,cap,freq_ghz,s21_db,phase_deg`, taken at 27 C and 1.8 V at 2.40, 2.45 and 2.50 GHz) and prints the BIAS and CAP codes. BIAS is the lowest code whose max-mode |S21| at 2.45 GHz is at least 16 dB, else 7. The CAP codes are the combination of all 512 with the smallest worst-frequency phase spread, with ties going to lower codes. Phase is compared as the angle of S21 of a mode times the conjugate of S21 of max mode, so the wrap at plus and minus 180 degrees never enters. A missing mode, code or frequency, a value that is not a finite number, a repeated key, or a row off the grid stops the trim with a message that names the row.

More is in doc/datasheet.md (figures and plots), doc/review.md (the plan's review findings and their runs), doc/design_review.rst (later review cases) and doc/design-notes.md (design failures and their fixes).
