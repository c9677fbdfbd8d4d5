v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_output: output DC block, Co_x and pad} -200 -700 0 0 0.6 0.6 {}
T {D reaches Y through Co, with Co_x switched in beside it. Y reaches RFOUT through the
bypass switch or the 8 dB pi pad. Every switch gate is fed through 10 kohm.} -200 -640 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 0 0 1 {name=p1 lab=D}
C {devices/opin.sym} 2420 0 0 0 {name=p2 lab=RFOUT}
C {devices/ipin.sym} -150 -480 0 0 {name=p3 lab=OUT_BYP}
C {devices/ipin.sym} -150 -440 0 0 {name=p4 lab=OUT_PAD}
C {devices/ipin.sym} -150 -400 0 0 {name=p5 lab=OUT_CX}
C {devices/iopin.sym} -150 -360 0 1 {name=p6 lab=VSS}
N -200 0 0 0 {lab=D}
N 0 0 270 0 {lab=D}
N 0 0 0 -300 {lab=D}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 1 0 {name=CO
model=cap_mim_m3_1
W=18
L=18
MF=1
spiceprefix=X}
T {Co, L-match with L_load, 50 ohm
seen as about 250 ohm at D} 350 20 0 0 0.25 0.25 {}
N 330 0 720 0 {lab=Y}
N 0 -300 100 -300 {lab=D}
C {sky130_fd_pr/cap_mim_m3_1.sym} 130 -300 1 0 {name=CCX
model=cap_mim_m3_1
W=8.5
L=8.5
MF=1
spiceprefix=X}
T {Co_x, re-centres the match
in the load-bank modes} 170 -370 0 0 0.25 0.25 {}
N 160 -300 260 -300 {lab=NCX}
N 260 -300 530 -300 {lab=NCX}
C {devices/lab_pin.sym} 260 -300 0 0 {name=l1 sig_type=std_logic lab=NCX}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 -240 2 1 {name=RCX
L=42
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 260 -300 260 -270 {lab=NCX}
N 260 -210 260 -190 {lab=VSS}
C {devices/gnd.sym} 260 -190 0 0 {name=l2 lab=VSS global=false}
C {devices/lab_pin.sym} 240 -240 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {bleed, 40 kohm} 380 -245 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -320 1 0 {name=SCX
W=24
L=0.15
nf=6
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
N 560 -300 560 -210 {lab=VSS}
C {devices/gnd.sym} 560 -210 0 0 {name=l4 lab=VSS global=false}
T {Co_x switch,
150 um per pF} 600 -280 0 0 0.25 0.25 {}
N 590 -300 720 -300 {lab=Y}
N 720 -300 720 -150 {lab=Y}
N 720 -150 720 0 {lab=Y}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l30 sig_type=std_logic lab=Y}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 -420 2 1 {name=RGCX
L=9.6
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 560 -390 560 -360 {lab=GCX}
N 560 -360 560 -340 {lab=GCX}
C {devices/lab_pin.sym} 560 -360 0 1 {name=l5 sig_type=std_logic lab=GCX}
N 560 -450 560 -470 {lab=OUT_CX}
C {devices/lab_pin.sym} 560 -470 0 1 {name=l6 sig_type=std_logic lab=OUT_CX}
C {devices/lab_pin.sym} 540 -420 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {10 kohm feed, the gate
follows the channel at RF} 680 -445 0 0 0.25 0.25 {}
N 720 0 820 0 {lab=Y}
N 820 0 1020 0 {lab=Y}
N 1020 0 1240 0 {lab=Y}
N 1020 0 1020 250 {lab=Y}
C {sky130_fd_pr/nfet_01v8.sym} 1270 -20 3 1 {name=SOBYP
W=120
L=0.15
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
model=nfet_01v8
spiceprefix=X}
N 1270 0 1270 90 {lab=VSS}
C {devices/gnd.sym} 1270 90 0 0 {name=l9 lab=VSS global=false}
T {output bypass,
6.4 ohm on} 1310 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1270 -120 2 1 {name=RGOBYP
L=9.6
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1270 -90 1270 -60 {lab=GOBYP}
N 1270 -60 1270 -40 {lab=GOBYP}
C {devices/lab_pin.sym} 1270 -60 0 1 {name=l10 sig_type=std_logic lab=GOBYP}
N 1270 -150 1270 -170 {lab=OUT_BYP}
C {devices/lab_pin.sym} 1270 -170 0 1 {name=l11 sig_type=std_logic lab=OUT_BYP}
C {devices/lab_pin.sym} 1250 -120 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {10 kohm feed, the gate
follows the channel at RF} 1390 -145 0 0 0.25 0.25 {}
N 1300 0 1720 0 {lab=RFOUT}
N 1020 250 1170 250 {lab=Y}
C {sky130_fd_pr/nfet_01v8.sym} 1200 230 3 1 {name=SQ2
W=80
L=0.15
nf=16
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
N 1200 250 1200 340 {lab=VSS}
C {devices/gnd.sym} 1200 340 0 0 {name=l13 lab=VSS global=false}
N 1200 210 1200 190 {lab=OUT_PAD}
C {devices/lab_pin.sym} 1200 190 0 1 {name=l14 sig_type=std_logic lab=OUT_PAD}
T {pad series switch,
10 ohm of the 60} 1235 275 0 0 0.25 0.25 {}
N 1230 250 1330 250 {lab=Q2}
N 1330 250 1440 250 {lab=Q2}
C {devices/lab_pin.sym} 1330 250 0 0 {name=l15 sig_type=std_logic lab=Q2}
C {sky130_fd_pr/res_high_po_5p73.sym} 1470 250 1 1 {name=RQ2[3:0]
L=2.2
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 1470 270 1470 290 {lab=VSS}
C {devices/gnd.sym} 1470 290 0 0 {name=l16 lab=VSS global=false}
T {pad series, 50 ohm
in 4 segments} 1490 275 0 0 0.25 0.25 {}
N 1500 250 1720 250 {lab=RFOUT}
N 1720 0 1720 250 {lab=RFOUT}
C {sky130_fd_pr/res_high_po_5p73.sym} 1020 410 2 1 {name=RQ1[1:0]
L=1.8
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 1020 250 1020 380 {lab=Y}
C {devices/lab_pin.sym} 1000 410 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {pad shunt, 88 ohm in 2 segments,
set 0.8 dB heavy for the step at D} 1140 385 0 0 0.25 0.25 {}
N 1020 440 1020 460 {lab=Q1}
N 1020 460 1020 480 {lab=Q1}
C {devices/lab_pin.sym} 1020 460 0 0 {name=l18 sig_type=std_logic lab=Q1}
C {sky130_fd_pr/nfet_01v8.sym} 1000 510 0 0 {name=SQ1
W=40
L=0.15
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
C {devices/lab_pin.sym} 980 510 0 0 {name=l19 sig_type=std_logic lab=OUT_PAD}
N 1020 510 1100 510 {lab=VSS}
C {devices/lab_pin.sym} 1100 510 0 1 {name=l20 sig_type=std_logic lab=VSS}
N 1020 540 1020 580 {lab=VSS}
C {devices/gnd.sym} 1020 580 0 0 {name=l21 lab=VSS global=false}
T {pad shunt switch,
19 ohm of the 107} 1050 535 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1720 410 2 1 {name=RQ3[1:0]
L=1.8
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 1720 250 1720 380 {lab=RFOUT}
C {devices/lab_pin.sym} 1700 410 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {pad shunt, 88 ohm in 2 segments,
set 0.8 dB heavy for the step at D} 1840 385 0 0 0.25 0.25 {}
N 1720 440 1720 460 {lab=Q3}
N 1720 460 1720 480 {lab=Q3}
C {devices/lab_pin.sym} 1720 460 0 0 {name=l23 sig_type=std_logic lab=Q3}
C {sky130_fd_pr/nfet_01v8.sym} 1700 510 0 0 {name=SQ3
W=40
L=0.15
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
C {devices/lab_pin.sym} 1680 510 0 0 {name=l24 sig_type=std_logic lab=OUT_PAD}
N 1720 510 1800 510 {lab=VSS}
C {devices/lab_pin.sym} 1800 510 0 1 {name=l25 sig_type=std_logic lab=VSS}
N 1720 540 1720 580 {lab=VSS}
C {devices/gnd.sym} 1720 580 0 0 {name=l26 lab=VSS global=false}
T {pad shunt switch,
19 ohm of the 107} 1750 535 0 0 0.25 0.25 {}
N 1720 0 1870 0 {lab=RFOUT}
N 1870 0 2220 0 {lab=RFOUT}
N 2220 0 2420 0 {lab=RFOUT}
C {sky130_fd_pr/res_high_po_0p35.sym} 1870 80 2 1 {name=RDC
L=9.6
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1870 0 1870 50 {lab=RFOUT}
N 1870 110 1870 140 {lab=VSS}
C {devices/gnd.sym} 1870 140 0 0 {name=l27 lab=VSS global=false}
C {devices/lab_pin.sym} 1850 80 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {10 kohm, holds an AC-coupled
RFOUT at 0 V} 1990 55 0 0 0.25 0.25 {}
