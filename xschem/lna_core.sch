v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_core: cascode common-source core} 0 -360 0 0 0.6 0.6 {}
T {M1 is the common-source device, M2 its cascode. R_b feeds VG to the gate.
Ls is placed in the top level, between SRC and VSS.} 0 -300 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 200 0 0 {name=p1 lab=GATE}
C {devices/iopin.sym} 1100 340 0 0 {name=p2 lab=SRC}
C {devices/opin.sym} 1100 -100 0 0 {name=p3 lab=D}
C {devices/ipin.sym} 0 80 0 0 {name=p4 lab=VG}
C {devices/ipin.sym} 0 0 0 0 {name=p5 lab=VCAS}
C {devices/iopin.sym} 0 420 0 1 {name=p6 lab=VSS}
N 0 200 300 200 {lab=GATE}
N 300 200 500 200 {lab=GATE}
N 500 200 780 200 {lab=GATE}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M1
W=200
L=0.15
nf=80
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0.31
sb=0.31
sd=0.33
model=nfet_01v8
spiceprefix=X}
N 820 200 900 200 {lab=VSS}
C {devices/lab_pin.sym} 900 200 0 1 {name=l1 sig_type=std_logic lab=VSS}
T {gm near 60 mS at 6.5 mA. 2.5 um fingers contacted
at both ends keep the gate under 1 ohm. sa, sb, sd as
drawn (0.31 um end diffusion, 0.33 um between fingers)
turn on the kit's diffusion stress, matched in MR} 850 225 0 0 0.25 0.25 {}
N 820 230 820 340 {lab=SRC}
N 500 340 820 340 {lab=SRC}
N 820 340 1100 340 {lab=SRC}
N 820 30 820 100 {lab=M1D}
N 820 100 820 170 {lab=M1D}
C {devices/lab_pin.sym} 820 100 0 1 {name=l2 sig_type=std_logic lab=M1D}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M2
W=150
L=0.15
nf=30
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0.31
sb=0.31
sd=0.33
model=nfet_01v8
spiceprefix=X}
N 0 0 650 0 {lab=VCAS}
N 650 0 780 0 {lab=VCAS}
N 820 0 900 0 {lab=VSS}
C {devices/lab_pin.sym} 900 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {cascode, its Cgs at M1D kept
under M1's Cgd Miller limit.
sa, sb, sd as drawn, matched in MR2} 850 25 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 60 0 0 {name=CBYP
model=cap_mim_m3_1
W=10
L=9
MF=2
spiceprefix=X}
N 650 0 650 30 {lab=VCAS}
N 650 90 650 110 {lab=VSS}
C {devices/gnd.sym} 650 110 0 0 {name=l5 lab=VSS global=false}
T {VCAS bypass, 0.37 pF, two
10 x 9 um MIMs beside M2} 470 125 0 0 0.25 0.25 {}
N 820 -30 820 -100 {lab=D}
N 820 -100 1100 -100 {lab=D}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 270 0 0 {name=CEX
model=cap_mim_m3_1
W=8
L=8
MF=1
spiceprefix=X}
N 500 200 500 240 {lab=GATE}
N 500 300 500 340 {lab=SRC}
T {Cex, sets omega_T Ls to 50 ohm with
M1's Cgs and the drawn 40 fF GATE to SRC} 620 250 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 110 2 1 {name=RB
L=9.4
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 0 80 300 80 {lab=VG}
N 300 140 300 200 {lab=GATE}
C {devices/lab_pin.sym} 280 110 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {R_b 10 kohm, 0.35 um wide on the drawn
length: F - 1 share 0.05, settles in 5 ns} 420 85 0 0 0.25 0.25 {}
