* lna_core gain bench

* core under test, with the estimated series resistance of its RF wiring,
* its VSS on the macro's VSSC, which reaches the board through 0.1 nH of
* down-bonds
XDUT GATE_CORE SRC_CORE D_CORE VG VCAS VSSC lna_core
LGNDC VSSC 0 0.1n

* Sheet and contact resistances are the tt values of sky130A.tech: poly 48.2
* ohm/sq, licon 152 ohm on poly and 185 ohm on n+ diffusion, mcon 9.3 ohm,
* via1 4.5 ohm, via2 and via3 3.41 ohm, via4 0.38 ohm, metal1 and metal2
* 0.125 ohm/sq, metal3 and metal4 0.047 ohm/sq, metal5 0.0285 ohm/sq. Cut
* counts are those of the built GDS. The nfet model's rdsw (66.0 ohm um at tt
* for M1's and M2's bin, source and drain together, wr = 1, read with
* showmod) holds one row of diffusion licons (185 / 7 cuts on a 2.5 um finger
* is 66 ohm um), and a finger has two rows, so half of the licons on SRC and
* D stay in the estimate, scaled by the kit's sw_rcn. Each part
* follows the corner through the kit's own parameter (sw_rp1, sw_rcp1,
* sw_rcl1, sw_rcvia, sw_rcvia2 and the metal sheets) and its temperature
* coefficient.

* Gate, from the GATE pin to the 80 fingers of M1
*   fingers, contacted at both ends: 48.2 x 2.5 / 0.15 / 12 / 80 = 0.837
*   necks, 0.075 um of 0.15 um poly at each end: 48.2 x 0.5 / 2 / 80 = 0.151
*   licon rows of 114 cuts, the outer row behind 0.34 um of bar poly (0.428):
*     (152 / 114 || (152 / 114 + 0.428)) / 2 bars = 0.379
*   mcon, 434 cuts: 9.3 / 434 = 0.021
*   metal1 bars, 1.2 um tall, 39.7 um between straps, fed from both ends:
*     0.125 x 39.7 / 1.2 / 12 / 2 bars = 0.172
*   straps, metal1 to metal4 in parallel (0.0171 ohm/sq), 2 um wide, each
*     carrying half the current 5.2 um to the lower bar and a quarter 4.0 um on:
*     2 x (0.25 x 0.0171 x 5.2 / 2 + 0.0625 x 0.0171 x 4.0 / 2) = 0.027
*   metal4 link, 5.5 um tall, 19.85 um from the pin to each strap:
*     0.047 x 19.85 / 5.5 / 2 = 0.085
*   total 1.67 ohm
RGATEP G G1 {0.988*sw_rp1/48.2} tc1=8.916e-4
RGATEC G1 G2 {0.379*sw_rcp1/145+0.021*sw_rcl1/9.3} tc1=1.249e-3
RGATEM G2 GATE_CORE {0.199*sw_sky130_fd_pr__res_generic_m1_rs/0.124+0.085*sw_sky130_fd_pr__res_generic_m4_rs/0.046} tc1=3.2e-3

* SRC, from M1's 41 source strips (39 carry two fingers, 2 carry one, so a
* strip resistance R counts as R x 0.0247) to the metal5 plate
*   licon, 7 cuts a strip, half of it: 185 / 7 x 0.0247 / 2 = 0.326
*   mcon, 7, and via1, 3 a strip: 9.3 / 7 x 0.0247 = 0.033, 4.5 / 3 x 0.0247 = 0.037
*   metal1 in the strip (about 0.25), and 2.2 um of metal2 strip to the bus:
*     (0.25 + 0.125 x 2.2 / 0.29) x 0.0247 = 0.029
*   bus: 873 via2, 864 via3, 48 via4: 0.004 + 0.004 + 0.008 = 0.016
*   metal2 to metal5 in parallel (0.0107 ohm/sq), 38.9 x 4 um, collected at
*     its centre: 0.0107 x 19.45 / 4 / 3 / 2 = 0.009
*   total 0.46 ohm (cuts 0.412, metal 0.038)
RSRCC SRC_CORE SRC1 {0.326*sw_rcn/182+0.033*sw_rcl1/9.3+0.037*sw_rcvia/4.5+0.016*sw_rcvia2/3.41} tc1=1.5e-3
RSRCM SRC1 SRC {0.038*sw_sky130_fd_pr__res_generic_m1_rs/0.124} tc1=3.2e-3

* D, from M2's 15 drain strips, each carrying 1/15 of the current, to the
* metal5 bus
*   licon, 14 cuts a strip, half of it: 185 / 14 / 15 / 2 = 0.441
*   mcon, 14, and via1, 7 a strip: 9.3 / 14 / 15 = 0.044, 4.5 / 7 / 15 = 0.043
*   metal1 in the strip (about 0.4), and 2.4 um of 0.6 um metal2 to the bus:
*     (0.4 + 0.125 x 2.4 / 0.6) / 15 = 0.060
*   bus: 259 via2, 259 via3, 9 via4: 0.013 + 0.013 + 0.042 = 0.068
*   bus metal, 15 x 3 um, collected at its centre: 0.0107 x 7.5 / 3 / 3 / 2 = 0.004
*   total 0.66 ohm (cuts 0.596, metal 0.064)
RDC D_CORE D1 {0.441*sw_rcn/182+0.044*sw_rcl1/9.3+0.043*sw_rcvia/4.5+0.068*sw_rcvia2/3.41} tc1=1.5e-3
RDM D1 D {0.064*sw_sky130_fd_pr__res_generic_m1_rs/0.124} tc1=3.2e-3

* M1D lies inside the cell, so its estimate cannot be placed here: 1.0 ohm
* (half of the licons, 185 / 7 / 40 / 2 = 0.331 on M1's 40 drain strips and
* 185 / 14 x 0.0644 / 2 = 0.426 on M2's 16 source strips, plus 0.25 of mcon,
* via1, metal2 strips and bus), in series with the 20 ohm that M2's source
* presents.

* input through 50 ohm and a DC block
VIN IN 0 dc 0 ac 1
RIN IN INS 50
XCB INS G sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1

* degeneration as in the macro: route to Ls 0.0155 nH and 0.057 ohm, Ls
* 0.10 nH with Q 8 at 2.44 GHz (0.192 ohm), and return to the VSSC pad
* 0.0277 nH and 0.086 ohm (arithmetic in spice/arophase.spice), with the
* current probe at the pad
LSRCW SRC LSA 0.0155n
RSRCW LSA LSB 0.057
LS LSB LSC 0.10n
RLS LSC LSD 0.192
LLSRET LSD LSE 0.0277n
RLSRET LSE SRCP 0.086
VIS SRCP VSSC 0

* load tank, 4 nH with Q 8, the MIM tank capacitor, and Co into 50 ohm
VDDF VDDF 0 {vdd}
LLOAD VDDF TANK 4n
RLOAD TANK D 7.665
XCT D 0 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
XCO D Y sky130_fd_pr__cap_mim_m3_1 W=18 L=18 MF=1 m=1
RLOADOUT Y 0 50

* VG from the bias block's replica: four M1 fingers under a copy of M2 (VCR
* on its gate), carrying M1's mid-code 6.5 mA over 20, through the VG filter.
* The replica carries no sa, sb or sd, as the extracted M1 of the sign-off
* run carries none; with --schematic M1's stress is on and its current reads
* 4 to 13% high here.
IREP VDDF VGR dc 325u
XMR2 VGR VCR VRD 0 sky130_fd_pr__nfet_01v8 L=0.15 W=15 nf=6 ad=2.175 as=2.9 pd=16.74 ps=22.32 nrd=0.019 nrs=0.019 sa=0 sb=0 sd=0 mult=1 m=1
XMR VRD VGR 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XRG VGR VG 0 sky130_fd_pr__res_high_po_0p69 L=1 mult=1 m=1
XCG VG 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=2 m=2

* VCAS from the bias block's generator: 25 uA folded by MPC into 125 uA from
* MQC, through MC1 over R_CM to VSS, and the VCAS filter
IREF PC 0 dc 25u
XMPC PC PC VDDF VDDF sky130_fd_pr__pfet_01v8 L=0.5 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0 mult=1 m=1
XMQC VCR PC VDDF VDDF sky130_fd_pr__pfet_01v8 L=0.5 W=160 nf=20 ad=23.2 as=25.52 pd=165.8 ps=182.38 nrd=0.0018 nrs=0.0018 sa=0 sb=0 sd=0 mult=1 m=1
XMC1 VCR VCR VCM 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XRCM VCM 0 0 sky130_fd_pr__res_high_po_0p69 L=1.8 mult=1 m=1
XRC VCR VCAS 0 sky130_fd_pr__res_high_po_0p69 L=1 mult=1 m=1
XCC VCAS 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 m=1

.control
set num_threads=1
op
let id_ma = i(vis) * 1000
let vg_v = v(vg)
let vcas_v = v(vcas)
let m1d_v = v(xdut.m1d)
print id_ma vg_v vcas_v m1d_v
ac lin 1 2.44e9 2.44e9
let gain_db = vdb(d) - vdb(g)
print gain_db
.endc
.end
