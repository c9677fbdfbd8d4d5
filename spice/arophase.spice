* Arophase top level

* Lumped inductor, series loss set at 2.44 GHz
.subckt lumped_l A B l=1n q=8
L1 A M {l}
R1 M B {6.2831853*2.44e9*l/q}
.ends

.subckt arophase RFIN LGA GATE SRC RFOUT VDDA VSS VSSC VSSO VSSF1 VSSF2 IREF MODE[1] MODE[0]
+ CAP1[2] CAP1[1] CAP1[0] CAP2[2] CAP2[1] CAP2[0] CAP3[2] CAP3[1] CAP3[0]
+ BIAS[2] BIAS[1] BIAS[0]

* mode decode
XCTRL MODE[1] MODE[0] CAP1[2] CAP1[1] CAP1[0] CAP2[2] CAP2[1] CAP2[0] CAP3[2] CAP3[1] CAP3[0]
+ IN_BYP IN_PAD MAX_CAP EN1[2] EN1[1] EN1[0] EN2[2] EN2[1] EN2[0] EN3[2] EN3[1] EN3[0]
+ LOAD_ONB OUT_BYP OUT_PAD OUT_CX VDDF VSS lna_ctrl

* signal path in the three groups that the model is fitted from
XIN RFIN LGA IN_BYP IN_PAD MAX_CAP EN1[2] EN1[1] EN1[0] EN2[2] EN2[1] EN2[0] EN3[2] EN3[1] EN3[0] VSS
+ arophase_in
XAMP GATE SRC D VDDA VDDF VSSC VSSO VSSF1 VSSF2 IREF BIAS[2] BIAS[1] BIAS[0] LOAD_ONB arophase_amp
XOUT D RFOUT OUT_BYP OUT_PAD OUT_CX VSSO arophase_out
.ends

* Input side: bypass, pad, Cb and the three banks
.subckt arophase_in RFIN LGA IN_BYP IN_PAD MAX_CAP EN1[2] EN1[1] EN1[0] EN2[2] EN2[1] EN2[0]
+ EN3[2] EN3[1] EN3[0] VSS
XINPUT RFIN_IN X LGA_IN IN_BYP IN_PAD MAX_CAP EN1[2] EN1[1] EN1[0] EN2[2] EN2[1] EN2[0] EN3[2] EN3[1] EN3[0] VSS
+ lna_input

* bypass path of the drawn lna_input, RFIN to X, lumped at its RFIN pin
* (arithmetic in doc/layout.md): half of SBYP's diffusion licons 0.93, its
* mcons 0.093 and via1 0.105, the RFIN bar's via2 and via3 0.13, and strip,
* bar and trunk metal 0.311 ohm at tt. In the pad modes it stands in series
* with the pad, whose own legs (4.9 to 5.9 ohm drawn) stay inside the block.
RINC RFIN RFIN1 {0.93*sw_rcn/182+0.093*sw_rcl1/9.3+0.105*sw_rcvia/4.5+0.13*sw_rcvia2/3.41} tc1=1.5e-3
RINM RFIN1 RFIN_IN {0.311*sw_sky130_fd_pr__res_generic_m1_rs/0.124} tc1=3.2e-3

* Cb's plates, the X bus to the LGA pin, metal3 to metal5: 0.49 ohm at tt.
* The C_max and bank bit paths (3.4 ohm, and 3.9, 10.7 and 16.8 ohm for bits
* 2, 1 and 0) end on inner nodes of the extracted block and are not placed.
* In series with their capacitors beside Cb they add at most 1.3 ohm to the
* loop (bit 2, 3.9 x (61 / 106)^2).
RLGAW LGA_IN LGA {0.49*sw_sky130_fd_pr__res_generic_m4_rs/0.046} tc1=3.2e-3

* route from the LGA pad, 0.15 fF/um
CWLGA LGA VSS 15f

* control routes, 150 to 300 um from lna_ctrl to the switches
CWINBYP IN_BYP VSS 30f
CWINPAD IN_PAD VSS 30f
CWMAXCAP MAX_CAP VSS 30f
CWEN12 EN1[2] VSS 30f
CWEN11 EN1[1] VSS 30f
CWEN10 EN1[0] VSS 30f
CWEN22 EN2[2] VSS 30f
CWEN21 EN2[1] VSS 30f
CWEN20 EN2[0] VSS 30f
CWEN32 EN3[2] VSS 30f
CWEN31 EN3[1] VSS 30f
CWEN30 EN3[0] VSS 30f
.ends

* Amplifier: core with its load, bias and supply filter
.subckt arophase_amp GATE SRC D VDDA VDDF VSSC VSSO VSSF1 VSSF2 IREF BIAS[2] BIAS[1] BIAS[0] LOAD_ONB

* Each stage returns on its own ground pins, so that no RF current shares a
* down-bond with another stage's: the core, its bias and Ls on VSSC, the tank
* and the output network on VSSO, and the supply filter on VSSF1 and VSSF2.
* The filter's ripple current, about the VDDA pin's ripple over R_f, lifts
* its own pins only. The MIM in series with those pins' down-bonds resonates
* near 2.44 GHz, so VDDF stays quiet against the board, and with it the
* tank's reference. Keep large capacitance off VDDF to VSSO: it would take
* a share of that current through VSSO's down-bonds, which the tank and the
* output network follow.

* supply filter
XDECAP VDDA_BUS VDDF_BUS VSSF lna_decap

* Return of the MIM bottom plates to the VSSF1 and VSSF2 pads beyond the
* array's top corners (estimates; the top level is not drawn). A strip of
* length l and width w in mm: 0.2 l (ln(2 l / w) + 0.5 + 0.2235 w / l) nH.
*   metal3 plane from the array's centroid to its top edge, 232 x 79 um:
*     0.2 x 0.079 x (-0.384 + 0.5 + 0.656) = 0.0122 nH, 0.046 x 79 / 232 = 0.0157 ohm
*   each strap to its pad, metal3 and metal4, 40 x 40 um:
*     0.2 x 0.04 x (0.693 + 0.5 + 0.224) = 0.0113 nH, 0.023 ohm
* With the board's 0.1 nH a pin the return is 0.068 nH, which the 57 to
* 72 pF on VDDF, MIM and wiring (ff_cold to the slow corners), tunes to 2.56
* to 2.28 GHz.
LFPLANE VSSF VSSF0 0.0122n
RFPLANE VSSF0 VSSFM {0.0157*sw_sky130_fd_pr__res_generic_m3_rs/0.046} tc1=3.424e-3
LFSTRAP1 VSSFM VSSF1A 0.0113n
RFSTRAP1 VSSF1A VSSF1 {0.023*sw_sky130_fd_pr__res_generic_m3_rs/0.046} tc1=3.424e-3
LFSTRAP2 VSSFM VSSF2A 0.0113n
RFSTRAP2 VSSF2A VSSF2 {0.023*sw_sky130_fd_pr__res_generic_m3_rs/0.046} tc1=3.424e-3

* supply buses of the drawn lna_decap, spread over the 52 R_f segments, each part
* at its own corner (arithmetic in benches/decap.sp: 0.073 ohm of VDDA strip and
* vias, 0.040 ohm of VDDF plane and stacks at tt)
RBUSA VDDA VDDA_BUS {0.0696*sw_sky130_fd_pr__res_generic_m3_rs/0.046 + 0.0019*sw_rcl1/9.3 +
+ 0.0007*sw_rcvia/4.5 + 0.0009*sw_rcvia2/3.41} tc1=3.424e-3
RBUSF VDDF_BUS VDDF {0.0320*sw_sky130_fd_pr__res_generic_m5_rs/0.0275 + 0.0019*sw_rcl1/9.3 +
+ 0.0010*sw_rcvia/4.5 + 0.0025*sw_rcvia2/3.41 + 0.0024*sw_rcvia4/3.41} tc1=3.5e-3

XCORE GATE_M1 SRC_M1 D_M2 VG VCAS VSSC lna_core

* RF wiring of the drawn lna_core (arithmetic in benches/lna_core.sp). Each
* part is its tt value scaled by the kit's corner parameter, with the kit's
* temperature coefficient. The nfet model's rdsw (66 ohm um at tt for M1's and
* M2's bin, source and drain together) holds one of the two drawn rows of
* diffusion licons (66 ohm um each), so half of each row stays in SRC and D.
* gate: poly fingers and necks 0.988, poly licons 0.379 and mcons 0.021,
* metal1 bars and straps 0.199 and the metal4 link 0.085
RGATEP GATE GATE1 {0.988*sw_rp1/48.2} tc1=8.916e-4
RGATEC GATE1 GATE2 {0.379*sw_rcp1/145+0.021*sw_rcl1/9.3} tc1=1.249e-3
RGATEM GATE2 GATE_M1 {0.199*sw_sky130_fd_pr__res_generic_m1_rs/0.124+0.085*sw_sky130_fd_pr__res_generic_m4_rs/0.046} tc1=3.2e-3
* SRC: half the licons 0.326, mcons 0.033, via1 0.037, via2 to via4 0.016, metal 0.038
RSRCC SRC_M1 SRC1 {0.326*sw_rcn/182+0.033*sw_rcl1/9.3+0.037*sw_rcvia/4.5+0.016*sw_rcvia2/3.41} tc1=1.5e-3
RSRCM SRC1 SRC {0.038*sw_sky130_fd_pr__res_generic_m1_rs/0.124} tc1=3.2e-3
* D: half the licons 0.441, mcons 0.044, via1 0.043, via2 to via4 0.068, metal 0.064
RDC D_M2 D1 {0.441*sw_rcn/182+0.044*sw_rcl1/9.3+0.043*sw_rcvia/4.5+0.068*sw_rcvia2/3.41} tc1=1.5e-3
RDM D1 D {0.064*sw_sky130_fd_pr__res_generic_m1_rs/0.124} tc1=3.2e-3

* Ls sits in a 100 x 100 um area below lna_core's SRC bus and returns to the
* VSSC pad, so that the tank, pad and decap currents never flow in the input
* loop. Estimated route inductance, a strip of length l and width w
* in mm: 0.2 l (ln(2 l / w) + 0.5 + 0.2235 w / l) nH.
*   SRC bus to Ls, metal5 40 x 20 um: 0.2 x 0.04 x (1.324 + 0.5 + 0.119) = 0.0155 nH,
*     0.0285 x 40 / 20 = 0.057 ohm
*   Ls to the VSSC pad, metal5 60 x 20 um: 0.2 x 0.06 x (1.729 + 0.5 + 0.079) = 0.0277 nH,
*     0.0285 x 60 / 20 = 0.086 ohm
* Ls is 0.10 nH, so with the pin's 0.1 nH of down-bonds on the board the
* degeneration is near 0.24 nH. A smaller Ls raises the gain that the top
* BIAS codes reach, which a slow part needs when VSSC's down-bonds run high.
LSRCW SRC LSA 0.0155n
RSRCW LSA LSB {0.057*sw_sky130_fd_pr__res_generic_m5_rs/0.0275} tc1=3.5e-3
XLS LSB LSC lumped_l l=0.10n q=8
LLSRET LSC LSD 0.0277n
RLSRET LSD VSSC {0.086*sw_sky130_fd_pr__res_generic_m5_rs/0.0275} tc1=3.5e-3
XLLOAD VDDF D lumped_l l=4n q=8
XLOAD D LOAD_ONB VDDF_LOAD VSSO lna_load

* bank path of the drawn lna_load, lumped at its VDDF pin (arithmetic in
* benches/lna_load.sp): mcons 0.193, vias 0.263 and metal 0.314 ohm at tt,
* without the switch's diffusion licons, which the pfet model's rdsw
* (547.9 ohm um at tt, against 209 ohm um a drawn row) holds.
* Mixed cuts take tc1 = 1.5e-3, between the kit's mcon and via values.
RLOADWC VDDF_LOAD VDDF_LOAD1 {0.193*sw_rcl1/9.3+0.263*sw_rcvia/4.5} tc1=1.5e-3
RLOADWM VDDF_LOAD1 VDDF {0.314*sw_sky130_fd_pr__res_generic_m1_rs/0.124} tc1=3.2e-3

* bias
XBIAS IREF BIAS[2] BIAS[1] BIAS[0] VG VCAS VDDF VSSC lna_bias

* wire loads between blocks, 0.15 fF/um
CWGATE GATE VSSC 8f
CWSRC SRC VSSC 8f
CWLSB LSB VSSC 6f
CWLSD LSD VSSC 8f
CWD D VSSO 15f
CWVG VG VSSC 30f
CWVCAS VCAS VSSC 30f
CWVDDF VDDF VSSO 60f
CWLOADONB LOAD_ONB VSSO 40f

* trim pins to the bias block, 100 um
CWBIAS2 BIAS[2] VSSC 15f
CWBIAS1 BIAS[1] VSSC 15f
CWBIAS0 BIAS[0] VSSC 15f
.ends

* Output side: coupling, Co_x and the output pad
.subckt arophase_out D RFOUT OUT_BYP OUT_PAD OUT_CX VSS
XOUTPUT D RFOUT_OUT OUT_BYP OUT_PAD OUT_CX VSS lna_output

* bypass path of the drawn lna_output, Y to RFOUT, lumped at its RFOUT pin
* (arithmetic in doc/layout.md): half of SOBYP's diffusion licons 1.06, its
* mcons 0.106 and via1 0.12 over 12 drain and 13 source strips, Y bar vias
* 0.22, and strip, band and bar metal 0.46 ohm at tt. In mode 3 it stands
* for the pad's series leg (2.9 ohm drawn), and the shunt legs' 6.1 ohm
* each stays inside the extracted block.
ROUTC RFOUT_OUT RFOUT1 {1.06*sw_rcn/182+0.106*sw_rcl1/9.3+0.12*sw_rcvia/4.5+0.22*sw_rcvia2/3.41} tc1=1.5e-3
ROUTM RFOUT1 RFOUT {0.46*sw_sky130_fd_pr__res_generic_m1_rs/0.124} tc1=3.2e-3

* control routes
CWOUTBYP OUT_BYP VSS 45f
CWOUTPAD OUT_PAD VSS 45f
CWOUTCX OUT_CX VSS 45f
.ends
