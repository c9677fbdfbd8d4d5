* lna_core gain bench

* core under test, with the estimated series resistance of its RF wiring
XDUT GATE_CORE SRC_CORE D_CORE VG VCAS 0 lna_core

* Sheet and contact resistances are the tt values of sky130A.tech: poly 48.2
* ohm/sq, licon 152 ohm on poly and 185 ohm on n+ diffusion, mcon 9.3 ohm,
* via1 4.5 ohm, via2 and via3 3.41 ohm, via4 0.38 ohm, metal1 and metal2
* 0.125 ohm/sq, metal3 and metal4 0.047 ohm/sq, metal5 0.0285 ohm/sq. Cut
* counts are those of the built GDS. The diffusion licons are counted on top
* of the model's rdsw, as Magic's resistance extraction would count them.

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
RGATE G GATE_CORE 1.67

* SRC, from M1's 41 source strips (39 carry two fingers, 2 carry one, so a
* strip resistance R counts as R x 0.0247) to the metal5 plate
*   licon, 7 cuts a strip: 185 / 7 x 0.0247 = 0.652
*   mcon, 7, and via1, 3 a strip: (9.3 / 7 + 4.5 / 3) x 0.0247 = 0.070
*   metal1 in the strip (about 0.25), and 2.2 um of metal2 strip to the bus:
*     (0.25 + 0.125 x 2.2 / 0.29) x 0.0247 = 0.029
*   bus: 873 via2, 864 via3, 48 via4: 0.004 + 0.004 + 0.008 = 0.016
*   metal2 to metal5 in parallel (0.0107 ohm/sq), 38.9 x 4 um, collected at
*     its centre: 0.0107 x 19.45 / 4 / 3 / 2 = 0.009
*   total 0.78 ohm (0.13 without the diffusion licons)
RSRC SRC_CORE SRC 0.78

* D, from M2's 15 drain strips, each carrying 1/15 of the current, to the
* metal5 bus
*   licon, 14 cuts a strip: 185 / 14 / 15 = 0.881
*   mcon, 14, and via1, 7 a strip: (9.3 / 14 + 4.5 / 7) / 15 = 0.087
*   metal1 in the strip (about 0.4), and 2.4 um of 0.6 um metal2 to the bus:
*     (0.4 + 0.125 x 2.4 / 0.6) / 15 = 0.060
*   bus: 259 via2, 259 via3, 9 via4: 0.013 + 0.013 + 0.042 = 0.068
*   bus metal, 15 x 3 um, collected at its centre: 0.0107 x 7.5 / 3 / 3 / 2 = 0.004
*   total 1.10 ohm (0.22 without the diffusion licons)
RD D_CORE D 1.10

* M1D lies inside the cell, so its estimate cannot be placed here: 1.77 ohm
* (licons 185 / 7 / 40 = 0.661 on M1's 40 drain strips and 185 / 14 x 0.0644
* = 0.851 on M2's 16 source strips, plus 0.25 of mcon, via1, metal2 strips and
* bus), in series with the 20 ohm that M2's source presents.

* input through 50 ohm and a DC block
VIN IN 0 dc 0 ac 1
RIN IN INS 50
XCB INS G sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1

* degeneration, 0.3 nH with Q 8 at 2.44 GHz, and the current probe
LS SRC SRCL 0.3n
RLS SRCL SRCP 0.575
VIS SRCP 0 0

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
