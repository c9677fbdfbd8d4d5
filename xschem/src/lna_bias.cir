* Cascode bias with current trim
.subckt lna_bias IREF BIAS[2] BIAS[1] BIAS[0] VG VCAS VDDF VSS
XMA IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=1 nf=12 ; reference, 12 units of IREF / 12
XMB PD IREF VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=8 ; base leg, 8 units
XMT0 T0 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ; trim leg, 1 unit
XMT1A T1 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ; trim leg, 2 units as two devices, the kit's W=4 nf=2 bin fails its parameter check
XMT1B T1 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ; trim leg, second unit
XMT2 T2 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=4 ; trim leg, 4 units
XST0 PD BIAS[0] T0 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ; trim switch
XST1 PD BIAS[1] T1 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ; trim switch
XST2 PD BIAS[2] T2 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ; trim switch
XMP PD PD VDDF VDDF sky130_fd_pr__pfet_01v8 W=32 L=1 nf=8 ; sums (8 + BIAS) / 12 of IREF
XMQ VGR PD VDDF VDDF sky130_fd_pr__pfet_01v8 W=52 L=1 nf=13 ; 13 / 8, 162 uA into the replica at code 4
XMQC VCR PD VDDF VDDF sky130_fd_pr__pfet_01v8 W=16 L=1 nf=4 ; 4 / 8, 50 uA into the cascode stack
XMR VGR VGR VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=2 ; two fingers of M1, 40 x mirror
XMC1 VCR VCR VCM VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ; upper cascode diode
XMC2 VCM VCM VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ; lower cascode diode
XRG VGR VG VSS sky130_fd_pr__res_high_po_0p35 L=20 mult=1 ; VG filter, 20 kohm
XCG VG VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=2 ; VG filter, 2 pF, 4 MHz
XRC VCR VCAS VSS sky130_fd_pr__res_high_po_0p35 L=20 mult=1 ; VCAS filter, 20 kohm
XCC VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=2 ; VCAS filter, 2 pF, AC ground for M2
.ends
