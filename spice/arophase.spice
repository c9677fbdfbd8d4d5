* Arophase top level

* Lumped inductor, series loss set at 2.44 GHz
.subckt lumped_l A B l=1n q=8
L1 A M {l}
R1 M B {6.2831853*2.44e9*l/q}
.ends

.subckt arophase RFIN LGA GATE SRC RFOUT VDDA VSS IREF MODE[1] MODE[0]
+ CAP1[2] CAP1[1] CAP1[0] CAP2[2] CAP2[1] CAP2[0] CAP3[2] CAP3[1] CAP3[0]
+ BIAS[2] BIAS[1] BIAS[0]

* mode decode
XCTRL MODE[1] MODE[0] CAP1[2] CAP1[1] CAP1[0] CAP2[2] CAP2[1] CAP2[0] CAP3[2] CAP3[1] CAP3[0]
+ IN_BYP IN_PAD MAX_CAP EN1[2] EN1[1] EN1[0] EN2[2] EN2[1] EN2[0] EN3[2] EN3[1] EN3[0]
+ LOAD_ONB OUT_BYP OUT_PAD OUT_CX VDDF VSS lna_ctrl

* signal path in the three groups that the model is fitted from
XIN RFIN LGA IN_BYP IN_PAD MAX_CAP EN1[2] EN1[1] EN1[0] EN2[2] EN2[1] EN2[0] EN3[2] EN3[1] EN3[0] VSS
+ arophase_in
XAMP GATE SRC D VDDA VDDF VSS IREF BIAS[2] BIAS[1] BIAS[0] LOAD_ONB arophase_amp
XOUT D RFOUT OUT_BYP OUT_PAD OUT_CX VSS arophase_out
.ends

* Input side: bypass, pad, Cb and the three banks
.subckt arophase_in RFIN LGA IN_BYP IN_PAD MAX_CAP EN1[2] EN1[1] EN1[0] EN2[2] EN2[1] EN2[0]
+ EN3[2] EN3[1] EN3[0] VSS
XINPUT RFIN X LGA IN_BYP IN_PAD MAX_CAP EN1[2] EN1[1] EN1[0] EN2[2] EN2[1] EN2[0] EN3[2] EN3[1] EN3[0] VSS lna_input

* wire loads, 0.15 fF/um
CWX X VSS 15f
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
.subckt arophase_amp GATE SRC D VDDA VDDF VSS IREF BIAS[2] BIAS[1] BIAS[0] LOAD_ONB

* supply filter
XDECAP VDDA_BUS VDDF_BUS VSS lna_decap

* supply buses of the drawn lna_decap, spread over the 52 R_f segments, each part
* at its own corner (arithmetic in benches/decap.sp: 0.073 ohm of VDDA strip and
* vias, 0.040 ohm of VDDF plane and stacks at tt)
RBUSA VDDA VDDA_BUS {0.0696*sw_sky130_fd_pr__res_generic_m3_rs/0.046 + 0.0019*sw_rcl1/9.3 +
+ 0.0007*sw_rcvia/4.5 + 0.0009*sw_rcvia2/3.41} tc1=3.424e-3
RBUSF VDDF_BUS VDDF {0.0320*sw_sky130_fd_pr__res_generic_m5_rs/0.0275 + 0.0019*sw_rcl1/9.3 +
+ 0.0010*sw_rcvia/4.5 + 0.0025*sw_rcvia2/3.41 + 0.0024*sw_rcvia4/3.41} tc1=3.5e-3

XCORE GATE_M1 SRC_M1 D_M2 VG VCAS VSS lna_core

* RF wiring of the drawn lna_core, tt sheet and contact values of sky130A.tech
* (arithmetic in benches/lna_core.sp): gate fingers contacted at both ends 0.84,
* necks, licons, bars and straps 0.83; SRC licons 0.65 and metal 0.13; D licons
* 0.88 and metal 0.22. The kit's high values give 2.14, 1.28 and 1.82 ohm.
RGATE GATE GATE_M1 1.67
RSRC SRC_M1 SRC 0.78
RD D_M2 D 1.10
XLS SRC VSS lumped_l l=0.3n q=8
XLLOAD VDDF D lumped_l l=4n q=8
XLOAD D LOAD_ONB VDDF_LOAD VSS lna_load

* bank path of the drawn lna_load, lumped at its VDDF pin (arithmetic in
* benches/lna_load.sp): the switch's diffusion licons 8.15, metal and vias 0.75
* ohm at tt; the kit's high values give 13.4 and its low values 5.2 ohm
RLOADW VDDF_LOAD VDDF 8.9

* bias
XBIAS IREF BIAS[2] BIAS[1] BIAS[0] VG VCAS VDDF VSS lna_bias

* wire loads between blocks, 0.15 fF/um
CWGATE GATE VSS 8f
CWSRC SRC VSS 8f
CWD D VSS 15f
CWVG VG VSS 30f
CWVCAS VCAS VSS 30f
CWVDDF VDDF VSS 60f
CWLOADONB LOAD_ONB VSS 40f

* trim pins to the bias block, 100 um
CWBIAS2 BIAS[2] VSS 15f
CWBIAS1 BIAS[1] VSS 15f
CWBIAS0 BIAS[0] VSS 15f
.ends

* Output side: coupling, Co_x and the output pad
.subckt arophase_out D RFOUT OUT_BYP OUT_PAD OUT_CX VSS
XOUTPUT D RFOUT OUT_BYP OUT_PAD OUT_CX VSS lna_output

* control routes
CWOUTBYP OUT_BYP VSS 45f
CWOUTPAD OUT_PAD VSS 45f
CWOUTCX OUT_CX VSS 45f
.ends
