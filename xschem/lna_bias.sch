v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_bias: cascode bias with current trim} 0 -620 0 0 0.6 0.6 {}
T {IREF is mirrored into PD by a base leg of 4 units and three switched trim legs of 1, 2 and 4 units.
MP folds the sum up to VDDF, and MQ and MQC copy it into the M1 replica (VG) and the cascode stack (VCAS).
MR2 copies M2 above the replica, so the replica's drain sits near M1's.
Both outputs are RC filtered.} 0 -560 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 60 0 0 {name=p1 lab=IREF}
C {devices/ipin.sym} 0 -300 0 0 {name=p2 lab=BIAS[2:0]}
C {devices/opin.sym} 2850 -150 0 0 {name=p3 lab=VG}
C {devices/opin.sym} 2100 -150 0 0 {name=p4 lab=VCAS}
C {devices/iopin.sym} 0 -420 0 1 {name=p5 lab=VDDF}
C {devices/iopin.sym} 0 300 0 1 {name=p6 lab=VSS}
N 0 -420 1370 -420 {lab=VDDF}
N 1370 -420 1670 -420 {lab=VDDF}
N 1670 -420 2370 -420 {lab=VDDF}
N 0 60 60 60 {lab=IREF}
N 60 60 120 60 {lab=IREF}
N 120 60 120 120 {lab=IREF}
N 60 60 60 150 {lab=IREF}
N 60 150 80 150 {lab=IREF}
C {sky130_fd_pr/nfet_01v8.sym} 100 150 0 0 {name=MA
W=16
L=1
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
N 120 150 200 150 {lab=VSS}
C {devices/lab_pin.sym} 200 150 0 1 {name=l1 sig_type=std_logic lab=VSS}
N 120 180 120 210 {lab=VSS}
C {devices/gnd.sym} 120 210 0 0 {name=l2 lab=VSS global=false}
T {reference, 8 units
of IREF / 8} 150 175 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 150 0 0 {name=MB
W=8
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 330 150 0 0 {name=l3 sig_type=std_logic lab=IREF}
N 370 150 450 150 {lab=VSS}
C {devices/lab_pin.sym} 450 150 0 1 {name=l4 sig_type=std_logic lab=VSS}
N 370 180 370 210 {lab=VSS}
C {devices/gnd.sym} 370 210 0 0 {name=l5 lab=VSS global=false}
T {base leg,
4 units} 400 175 0 0 0.25 0.25 {}
N 370 120 370 -100 {lab=PD}
N 370 -100 620 -100 {lab=PD}
N 620 -100 870 -100 {lab=PD}
N 870 -100 1120 -100 {lab=PD}
N 1120 -100 1370 -100 {lab=PD}
C {devices/lab_pin.sym} 1370 -100 0 0 {name=l6 sig_type=std_logic lab=PD}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=ST0
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
N 620 -30 620 -100 {lab=PD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l7 sig_type=std_logic lab=BIAS[0]}
N 620 0 700 0 {lab=VSS}
C {devices/lab_pin.sym} 700 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {trim switch} 650 25 0 0 0.25 0.25 {}
N 620 30 620 75 {lab=T0}
N 620 75 620 120 {lab=T0}
C {devices/lab_pin.sym} 620 75 0 1 {name=l9 sig_type=std_logic lab=T0}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=MT0
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 580 150 0 0 {name=l10 sig_type=std_logic lab=IREF}
N 620 150 700 150 {lab=VSS}
C {devices/lab_pin.sym} 700 150 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 620 180 620 210 {lab=VSS}
C {devices/gnd.sym} 620 210 0 0 {name=l12 lab=VSS global=false}
T {trim leg,
1 unit} 650 175 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 850 0 0 0 {name=ST1
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
N 870 -30 870 -100 {lab=PD}
C {devices/lab_pin.sym} 830 0 0 0 {name=l13 sig_type=std_logic lab=BIAS[1]}
N 870 0 950 0 {lab=VSS}
C {devices/lab_pin.sym} 950 0 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {trim switch} 900 25 0 0 0.25 0.25 {}
N 870 30 870 75 {lab=T1}
N 870 75 870 120 {lab=T1}
C {devices/lab_pin.sym} 870 75 0 1 {name=l15 sig_type=std_logic lab=T1}
C {sky130_fd_pr/nfet_01v8.sym} 850 150 0 0 {name=MT1[1:0]
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 830 150 0 0 {name=l16 sig_type=std_logic lab=IREF}
N 870 150 950 150 {lab=VSS}
C {devices/lab_pin.sym} 950 150 0 1 {name=l17 sig_type=std_logic lab=VSS}
N 870 180 870 210 {lab=VSS}
C {devices/gnd.sym} 870 210 0 0 {name=l18 lab=VSS global=false}
T {trim leg, 2 units as two devices,
the kit's W=4 nf=2 bin fails
its parameter check} 900 175 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=ST2
W=8
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
N 1120 -30 1120 -100 {lab=PD}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l19 sig_type=std_logic lab=BIAS[2]}
N 1120 0 1200 0 {lab=VSS}
C {devices/lab_pin.sym} 1200 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {trim switch} 1150 25 0 0 0.25 0.25 {}
N 1120 30 1120 75 {lab=T2}
N 1120 75 1120 120 {lab=T2}
C {devices/lab_pin.sym} 1120 75 0 1 {name=l21 sig_type=std_logic lab=T2}
C {sky130_fd_pr/nfet_01v8.sym} 1100 150 0 0 {name=MT2
W=8
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1080 150 0 0 {name=l22 sig_type=std_logic lab=IREF}
N 1120 150 1200 150 {lab=VSS}
C {devices/lab_pin.sym} 1200 150 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 1120 180 1120 210 {lab=VSS}
C {devices/gnd.sym} 1120 210 0 0 {name=l24 lab=VSS global=false}
T {trim leg,
4 units} 1150 175 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 -300 0 0 {name=MP
W=32
L=1
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
N 1370 -330 1370 -420 {lab=VDDF}
N 1370 -300 1450 -300 {lab=VDDF}
C {devices/lab_pin.sym} 1450 -300 0 1 {name=l25 sig_type=std_logic lab=VDDF}
N 1370 -270 1370 -200 {lab=PD}
N 1370 -200 1370 -100 {lab=PD}
N 1330 -300 1310 -300 {lab=PD}
N 1310 -300 1310 -200 {lab=PD}
N 1310 -200 1370 -200 {lab=PD}
T {sums (4 + BIAS) / 8 of IREF,
3.0 to 8.25 mA in M1} 1400 -275 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1650 -300 0 0 {name=MQC
W=16
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
N 1670 -330 1670 -420 {lab=VDDF}
C {devices/lab_pin.sym} 1630 -300 0 0 {name=l26 sig_type=std_logic lab=PD}
N 1670 -300 1750 -300 {lab=VDDF}
C {devices/lab_pin.sym} 1750 -300 0 1 {name=l27 sig_type=std_logic lab=VDDF}
T {4 / 8, 50 uA into
the cascode stack} 1700 -275 0 0 0.25 0.25 {}
N 1670 -270 1670 -150 {lab=VCR}
N 1670 -150 1670 -20 {lab=VCR}
N 1670 -20 1670 20 {lab=VCR}
C {devices/lab_pin.sym} 1670 -150 0 0 {name=l28 sig_type=std_logic lab=VCR}
C {sky130_fd_pr/nfet_01v8.sym} 1650 50 0 0 {name=MC1
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
N 1630 50 1610 50 {lab=VCR}
N 1610 50 1610 -20 {lab=VCR}
N 1610 -20 1670 -20 {lab=VCR}
N 1670 50 1750 50 {lab=VSS}
C {devices/lab_pin.sym} 1750 50 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {upper cascode diode} 1700 75 0 0 0.25 0.25 {}
N 1670 80 1670 130 {lab=VCM}
N 1670 130 1670 170 {lab=VCM}
C {devices/lab_pin.sym} 1670 130 0 1 {name=l30 sig_type=std_logic lab=VCM}
C {sky130_fd_pr/nfet_01v8.sym} 1650 200 0 0 {name=MC2
W=8
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
N 1630 200 1610 200 {lab=VCM}
N 1610 200 1610 130 {lab=VCM}
N 1610 130 1670 130 {lab=VCM}
N 1670 200 1750 200 {lab=VSS}
C {devices/lab_pin.sym} 1750 200 0 1 {name=l31 sig_type=std_logic lab=VSS}
N 1670 230 1670 260 {lab=VSS}
C {devices/gnd.sym} 1670 260 0 0 {name=l32 lab=VSS global=false}
T {lower cascode diode} 1700 225 0 0 0.25 0.25 {}
N 1670 -150 1840 -150 {lab=VCR}
C {sky130_fd_pr/res_high_po_0p35.sym} 1870 -150 1 1 {name=RC
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1870 -130 1870 -110 {lab=VSS}
C {devices/gnd.sym} 1870 -110 0 0 {name=l33 lab=VSS global=false}
T {VCAS filter,
20 kohm} 1900 -125 0 0 0.25 0.25 {}
N 1900 -150 2000 -150 {lab=VCAS}
N 2000 -150 2100 -150 {lab=VCAS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -80 0 0 {name=CC
model=cap_mim_m3_1
W=22
L=22
MF=2
spiceprefix=X}
N 2000 -150 2000 -110 {lab=VCAS}
N 2000 -50 2000 -20 {lab=VSS}
C {devices/gnd.sym} 2000 -20 0 0 {name=l34 lab=VSS global=false}
T {VCAS filter, 2 pF,
AC ground for M2} 2120 -105 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2350 -300 0 0 {name=MQ
W=96
L=1
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
N 2370 -330 2370 -420 {lab=VDDF}
C {devices/lab_pin.sym} 2330 -300 0 0 {name=l35 sig_type=std_logic lab=PD}
N 2370 -300 2450 -300 {lab=VDDF}
C {devices/lab_pin.sym} 2450 -300 0 1 {name=l36 sig_type=std_logic lab=VDDF}
T {24 / 8, 300 uA into the
replica at code 4} 2400 -275 0 0 0.25 0.25 {}
N 2370 -270 2370 -150 {lab=VGR}
N 2370 -150 2370 -80 {lab=VGR}
C {sky130_fd_pr/nfet_01v8.sym} 2350 -50 0 0 {name=MR2
W=7.5
L=0.15
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2330 -50 0 0 {name=l42 sig_type=std_logic lab=VCR}
N 2370 -50 2450 -50 {lab=VSS}
C {devices/lab_pin.sym} 2450 -50 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {replica of M2 at M2's current
density, holds the replica's
V_DS at M1's} 2470 -75 0 0 0.25 0.25 {}
N 2370 -20 2370 20 {lab=VRD}
C {devices/lab_pin.sym} 2370 0 0 1 {name=l44 sig_type=std_logic lab=VRD}
C {devices/lab_pin.sym} 2370 -150 0 0 {name=l37 sig_type=std_logic lab=VGR}
C {sky130_fd_pr/nfet_01v8.sym} 2350 50 0 0 {name=MR
W=10
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
N 2330 50 2290 50 {lab=VGR}
N 2290 50 2290 -150 {lab=VGR}
N 2290 -150 2370 -150 {lab=VGR}
N 2370 50 2450 50 {lab=VSS}
C {devices/lab_pin.sym} 2450 50 0 1 {name=l38 sig_type=std_logic lab=VSS}
N 2370 80 2370 110 {lab=VSS}
C {devices/gnd.sym} 2370 110 0 0 {name=l39 lab=VSS global=false}
T {four fingers of M1, 20 x mirror.
At W = 10 um its current per finger
is M1's within 1.5% at tt, ss and ff} 2400 75 0 0 0.25 0.25 {}
N 2370 -150 2570 -150 {lab=VGR}
C {sky130_fd_pr/res_high_po_0p35.sym} 2600 -150 1 1 {name=RG
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 2600 -130 2600 -110 {lab=VSS}
C {devices/gnd.sym} 2600 -110 0 0 {name=l40 lab=VSS global=false}
T {VG filter,
20 kohm} 2630 -125 0 0 0.25 0.25 {}
N 2630 -150 2750 -150 {lab=VG}
N 2750 -150 2850 -150 {lab=VG}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2750 -80 0 0 {name=CG
model=cap_mim_m3_1
W=22
L=22
MF=2
spiceprefix=X}
N 2750 -150 2750 -110 {lab=VG}
N 2750 -50 2750 -20 {lab=VSS}
C {devices/gnd.sym} 2750 -20 0 0 {name=l41 lab=VSS global=false}
T {VG filter, 2 pF,
4 MHz} 2870 -105 0 0 0.25 0.25 {}
