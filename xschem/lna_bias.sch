v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_bias: cascode bias with current trim} 0 -620 0 0 0.6 0.6 {}
T {IREF is mirrored into PD by a base leg of 4 units and three switched trim legs of 1, 2 and 4 units.
MP folds the sum up to VDDF, and MQ copies it into the M1 replica (VG). MR2 copies M2 above the replica,
so the replica's drain sits near M1's. A fixed leg of 2 units feeds MPC, and MQC drives 125 uA into MC1
over R_CM, which set VCAS against VSS at every code. Both outputs are RC filtered to VSS.} 0 -560 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 60 0 0 {name=p1 lab=IREF}
C {devices/ipin.sym} 0 -300 0 0 {name=p2 lab=BIAS[2:0]}
C {devices/opin.sym} 3150 -150 0 0 {name=p3 lab=VG}
C {devices/opin.sym} 2400 -150 0 0 {name=p4 lab=VCAS}
C {devices/iopin.sym} 0 -420 0 1 {name=p5 lab=VDDF}
C {devices/iopin.sym} 0 300 0 1 {name=p6 lab=VSS}
N 0 -420 1370 -420 {lab=VDDF}
N 1370 -420 1670 -420 {lab=VDDF}
N 1670 -420 1970 -420 {lab=VDDF}
N 1970 -420 2670 -420 {lab=VDDF}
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
W=96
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
3.0 to 8.25 mA in M1.
8 units of 12 / 1 keep V_SG
low, so PD leaves the legs
0.15 V of margin at ss_cold} 1400 -275 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1650 150 0 0 {name=MBC[1:0]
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
C {devices/lab_pin.sym} 1630 150 0 0 {name=l26 sig_type=std_logic lab=IREF}
N 1670 150 1750 150 {lab=VSS}
C {devices/lab_pin.sym} 1750 150 0 1 {name=l27 sig_type=std_logic lab=VSS}
N 1670 180 1670 210 {lab=VSS}
C {devices/gnd.sym} 1670 210 0 0 {name=l28 lab=VSS global=false}
T {fixed leg, 2 units, 25 uA
at every code, as two devices
like MT1} 1700 175 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1650 -300 0 0 {name=MPC
W=32
L=0.5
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
N 1670 -300 1750 -300 {lab=VDDF}
C {devices/lab_pin.sym} 1750 -300 0 1 {name=l29 sig_type=std_logic lab=VDDF}
N 1670 -270 1670 -200 {lab=PC}
N 1670 -200 1670 120 {lab=PC}
N 1630 -300 1610 -300 {lab=PC}
N 1610 -300 1610 -200 {lab=PC}
N 1610 -200 1670 -200 {lab=PC}
C {devices/lab_pin.sym} 1670 -50 0 1 {name=l30 sig_type=std_logic lab=PC}
T {diode of the cascode
branch, 4 fingers of
8 / 0.5 um} 1700 -275 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1950 -300 0 0 {name=MQC
W=160
L=0.5
nf=20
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
N 1970 -330 1970 -420 {lab=VDDF}
C {devices/lab_pin.sym} 1930 -300 0 0 {name=l31 sig_type=std_logic lab=PC}
N 1970 -300 2050 -300 {lab=VDDF}
C {devices/lab_pin.sym} 2050 -300 0 1 {name=l32 sig_type=std_logic lab=VDDF}
T {5 x MPC, 125 uA, so VCAS's
source stays under 4.5 kohm
for its filter. V_DSAT of
0.13 V lets VCAS reach
1.44 V at 1.62 V} 2000 -275 0 0 0.25 0.25 {}
N 1970 -270 1970 -150 {lab=VCR}
N 1970 -150 1970 -20 {lab=VCR}
N 1970 -20 1970 20 {lab=VCR}
C {devices/lab_pin.sym} 1970 -150 0 0 {name=l33 sig_type=std_logic lab=VCR}
C {sky130_fd_pr/nfet_01v8.sym} 1950 50 0 0 {name=MC1
W=4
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
N 1930 50 1910 50 {lab=VCR}
N 1910 50 1910 -20 {lab=VCR}
N 1910 -20 1970 -20 {lab=VCR}
N 1970 50 2050 50 {lab=VSS}
C {devices/lab_pin.sym} 2050 50 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {VCAS generator, V_GS over
R_CM: 1.21 to 1.37 V. The
drop on R_CM lets the diode
sit near its zero-TC point} 2100 30 0 0 0.25 0.25 {}
N 1970 80 1970 110 {lab=VCM}
C {devices/lab_pin.sym} 1970 95 0 1 {name=l35 sig_type=std_logic lab=VCM}
C {sky130_fd_pr/res_high_po_0p69.sym} 1970 140 2 0 {name=RCM
L=1.8
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1990 140 0 1 {name=l36 sig_type=std_logic lab=VSS}
N 1970 170 1970 190 {lab=VSS}
C {devices/gnd.sym} 1970 190 0 0 {name=l37 lab=VSS global=false}
T {R_CM, 1.4 kohm} 2010 150 0 0 0.25 0.25 {}
N 1970 -150 2140 -150 {lab=VCR}
C {sky130_fd_pr/res_high_po_0p69.sym} 2170 -150 1 1 {name=RC
L=1
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 2170 -130 2170 -110 {lab=VSS}
C {devices/gnd.sym} 2170 -110 0 0 {name=l38 lab=VSS global=false}
T {VCAS filter,
1 kohm} 2200 -125 0 0 0.25 0.25 {}
N 2200 -150 2300 -150 {lab=VCAS}
N 2300 -150 2400 -150 {lab=VCAS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -80 0 0 {name=CC
model=cap_mim_m3_1
W=16
L=16
MF=1
spiceprefix=X}
N 2300 -150 2300 -110 {lab=VCAS}
N 2300 -50 2300 -20 {lab=VSS}
C {devices/gnd.sym} 2300 -20 0 0 {name=l39 lab=VSS global=false}
T {VCAS filter, 0.5 pF,
with lna_core's bypass
tau 4 to 7.2 ns} 2320 -105 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2650 -300 0 0 {name=MQ
W=288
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
N 2670 -330 2670 -420 {lab=VDDF}
C {devices/lab_pin.sym} 2630 -300 0 0 {name=l40 sig_type=std_logic lab=PD}
N 2670 -300 2750 -300 {lab=VDDF}
C {devices/lab_pin.sym} 2750 -300 0 1 {name=l41 sig_type=std_logic lab=VDDF}
T {24 / 8, 300 uA into the
replica at code 4} 2700 -275 0 0 0.25 0.25 {}
N 2670 -270 2670 -150 {lab=VGR}
N 2670 -150 2670 -80 {lab=VGR}
C {sky130_fd_pr/nfet_01v8.sym} 2650 -50 0 0 {name=MR2
W=15
L=0.15
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=2.23
sb=2.23
sd=0.33
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2630 -50 0 0 {name=l42 sig_type=std_logic lab=VCR}
N 2670 -50 2750 -50 {lab=VSS}
C {devices/lab_pin.sym} 2750 -50 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {replica of M2, 6 fingers of
2.5 um: holds the replica's V_DS
within 55 mV of M1's. Fingers 5
to 10 of 14: sa = sb = 0.31 +
4 x 0.48 um, sd = 0.33 um as
drawn give M2's mean stress} 2770 -75 0 0 0.25 0.25 {}
N 2670 -20 2670 20 {lab=VRD}
C {devices/lab_pin.sym} 2670 0 0 1 {name=l44 sig_type=std_logic lab=VRD}
C {devices/lab_pin.sym} 2670 -150 0 0 {name=l45 sig_type=std_logic lab=VGR}
C {sky130_fd_pr/nfet_01v8.sym} 2650 50 0 0 {name=MR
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
sa=6.55
sb=6.55
sd=0.33
model=nfet_01v8
spiceprefix=X}
N 2630 50 2590 50 {lab=VGR}
N 2590 50 2590 -150 {lab=VGR}
N 2590 -150 2670 -150 {lab=VGR}
N 2670 50 2750 50 {lab=VSS}
C {devices/lab_pin.sym} 2750 50 0 1 {name=l46 sig_type=std_logic lab=VSS}
N 2670 80 2670 110 {lab=VSS}
C {devices/gnd.sym} 2670 110 0 0 {name=l47 lab=VSS global=false}
T {four fingers of M1, 20 x
mirror. Fingers 14 to 17 of
30: sa = sb = 0.31 + 13 x
0.48 um, sd = 0.33 um as
drawn give M1's mean stress} 2770 85 0 0 0.25 0.25 {}
N 2670 -150 2870 -150 {lab=VGR}
C {sky130_fd_pr/res_high_po_0p69.sym} 2900 -150 1 1 {name=RG
L=1
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 2900 -130 2900 -110 {lab=VSS}
C {devices/gnd.sym} 2900 -110 0 0 {name=l48 lab=VSS global=false}
T {VG filter,
1 kohm} 2930 -125 0 0 0.25 0.25 {}
N 2930 -150 3050 -150 {lab=VG}
N 3050 -150 3150 -150 {lab=VG}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3050 -80 0 0 {name=CG
model=cap_mim_m3_1
W=22
L=22
MF=2
spiceprefix=X}
N 3050 -150 3050 -110 {lab=VG}
N 3050 -50 3050 -20 {lab=VSS}
C {devices/gnd.sym} 3050 -20 0 0 {name=l49 lab=VSS global=false}
T {VG filter, 2 pF,
tau 3 to 5.5 ns} 3070 -105 0 0 0.25 0.25 {}
