v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_input: input pad, bypass and phase banks} -300 -760 0 0 0.6 0.6 {}
T {RFIN reaches X through the bypass switch or the 8 dB pi pad. X reaches LGA through Cb,
C_max and three 3-bit banks, one per attenuated mode. Each bit row is drawn once for the
three banks as an instance list. Every switch gate is fed through 10 kohm. Every MIM has its
top plate on LGA, the loop's high-impedance node, and its bottom plate, with its capacitance
to the substrate, on X or on its switch node, which the source's 50 ohm holds.} -300 -700 0 0 0.3 0.3 {}
C {devices/ipin.sym} -250 -200 0 0 {name=p1 lab=RFIN}
C {devices/iopin.sym} 1540 1240 0 1 {name=p2 lab=X}
C {devices/iopin.sym} 2750 -200 0 0 {name=p3 lab=LGA}
C {devices/ipin.sym} -250 -560 0 0 {name=p4 lab=IN_BYP}
C {devices/ipin.sym} -250 -520 0 0 {name=p5 lab=IN_PAD}
C {devices/ipin.sym} -250 -480 0 0 {name=p6 lab=MAX_CAP}
C {devices/ipin.sym} -250 -440 0 0 {name=p7 lab=EN1[2:0]}
C {devices/ipin.sym} -250 -400 0 0 {name=p8 lab=EN2[2:0]}
C {devices/ipin.sym} -250 -360 0 0 {name=p9 lab=EN3[2:0]}
C {devices/iopin.sym} -250 -320 0 1 {name=p10 lab=VSS}
N -250 -200 -100 -200 {lab=RFIN}
N -100 -200 300 -200 {lab=RFIN}
N 300 -200 500 -200 {lab=RFIN}
N 500 -200 730 -200 {lab=RFIN}
N 500 -200 500 0 {lab=RFIN}
C {sky130_fd_pr/res_high_po_0p35.sym} -100 -120 2 1 {name=RDC
L=9.6
model=res_high_po_0p35
spiceprefix=X
mult=1}
N -100 -200 -100 -150 {lab=RFIN}
N -100 -90 -100 -60 {lab=VSS}
C {devices/gnd.sym} -100 -60 0 0 {name=l1 lab=VSS global=false}
C {devices/lab_pin.sym} -120 -120 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {10 kohm, holds an AC-coupled
RFIN at 0 V} 20 -145 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 -220 3 1 {name=SBYP
W=140
L=0.15
nf=28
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
N 790 -200 1600 -200 {lab=X}
N 760 -200 760 -110 {lab=VSS}
C {devices/gnd.sym} 760 -110 0 0 {name=l4 lab=VSS global=false}
T {bypass, 5.6 ohm on; 140 um, because its
junctions at RFIN and X narrow the match} 810 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 760 -320 2 1 {name=RGBYP
L=9.6
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 760 -290 760 -260 {lab=GBYP}
N 760 -260 760 -240 {lab=GBYP}
C {devices/lab_pin.sym} 760 -260 0 1 {name=l5 sig_type=std_logic lab=GBYP}
N 760 -350 760 -370 {lab=IN_BYP}
C {devices/lab_pin.sym} 760 -370 1 0 {name=l6 sig_type=std_logic lab=IN_BYP}
C {devices/lab_pin.sym} 740 -320 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {10 kohm feed, the gate follows
the channel at RF} 880 -345 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 -20 3 1 {name=SP2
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
N 500 0 650 0 {lab=RFIN}
N 680 0 680 90 {lab=VSS}
C {devices/gnd.sym} 680 90 0 0 {name=l8 lab=VSS global=false}
N 680 -40 680 -60 {lab=IN_PAD}
C {devices/lab_pin.sym} 680 -60 1 0 {name=l9 sig_type=std_logic lab=IN_PAD}
T {pad series switch,
19 ohm of the 53} 720 -65 0 0 0.25 0.25 {}
N 710 0 770 0 {lab=P2}
N 770 0 870 0 {lab=P2}
C {devices/lab_pin.sym} 770 0 0 0 {name=l10 sig_type=std_logic lab=P2}
C {sky130_fd_pr/res_high_po_5p73.sym} 900 0 1 1 {name=RP2[3:0]
L=1.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 900 20 900 40 {lab=VSS}
C {devices/gnd.sym} 900 40 0 0 {name=l11 lab=VSS global=false}
T {pad series, 36 ohm
in 4 segments} 920 25 0 0 0.25 0.25 {}
N 930 0 1100 0 {lab=X}
N 1100 0 1400 0 {lab=X}
N 1400 0 1600 0 {lab=X}
C {sky130_fd_pr/res_high_po_5p73.sym} 500 160 2 1 {name=RP1[1:0]
L=2.0
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 500 0 500 130 {lab=RFIN}
C {devices/lab_pin.sym} 480 160 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {pad shunt, 94 ohm
in 2 segments} 620 135 0 0 0.25 0.25 {}
N 500 190 500 210 {lab=P1}
N 500 210 500 230 {lab=P1}
C {devices/lab_pin.sym} 500 210 0 0 {name=l13 sig_type=std_logic lab=P1}
C {sky130_fd_pr/nfet_01v8.sym} 480 260 0 0 {name=SP1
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
C {devices/lab_pin.sym} 460 260 0 0 {name=l14 sig_type=std_logic lab=IN_PAD}
N 500 260 580 260 {lab=VSS}
C {devices/lab_pin.sym} 580 260 0 1 {name=l15 sig_type=std_logic lab=VSS}
N 500 290 500 330 {lab=VSS}
C {devices/gnd.sym} 500 330 0 0 {name=l16 lab=VSS global=false}
T {pad shunt switch,
19 ohm of the 116} 530 285 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1100 160 2 1 {name=RP3[1:0]
L=2.0
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 1100 0 1100 130 {lab=X}
C {devices/lab_pin.sym} 1080 160 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {pad shunt, 94 ohm
in 2 segments} 1220 135 0 0 0.25 0.25 {}
N 1100 190 1100 210 {lab=P3}
N 1100 210 1100 230 {lab=P3}
C {devices/lab_pin.sym} 1100 210 0 0 {name=l18 sig_type=std_logic lab=P3}
C {sky130_fd_pr/nfet_01v8.sym} 1080 260 0 0 {name=SP3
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
C {devices/lab_pin.sym} 1060 260 0 0 {name=l19 sig_type=std_logic lab=IN_PAD}
N 1100 260 1180 260 {lab=VSS}
C {devices/lab_pin.sym} 1180 260 0 1 {name=l20 sig_type=std_logic lab=VSS}
N 1100 290 1100 330 {lab=VSS}
C {devices/gnd.sym} 1100 330 0 0 {name=l21 lab=VSS global=false}
T {pad shunt switch,
19 ohm of the 116} 1130 285 0 0 0.25 0.25 {}
N 1600 -200 1600 0 {lab=X}
N 1600 0 1600 100 {lab=X}
N 1600 100 1600 440 {lab=X}
N 1600 440 1600 780 {lab=X}
N 1600 780 1600 1120 {lab=X}
N 1600 1120 1600 1240 {lab=X}
N 1600 1240 1540 1240 {lab=X}
N 2550 -200 2550 100 {lab=LGA}
N 2550 100 2550 440 {lab=LGA}
N 2550 440 2550 780 {lab=LGA}
N 2550 780 2550 1120 {lab=LGA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 -200 1 0 {name=CB
model=cap_mim_m3_1
W=23
L=23
MF=1
spiceprefix=X}
N 1600 -200 2220 -200 {lab=X}
N 2280 -200 2550 -200 {lab=LGA}
N 2550 -200 2650 -200 {lab=LGA}
N 2650 -200 2750 -200 {lab=LGA}
T {Cb, 1.06 pF, the loop at code 0:
each bank reaches +12 deg at tt} 2300 -185 0 0 0.25 0.25 {}
T {C_max} 2580 90 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 80 3 1 {name=SMAX
W=60
L=0.15
nf=12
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
N 1600 100 1720 100 {lab=X}
N 1750 100 1750 190 {lab=VSS}
C {devices/gnd.sym} 1750 190 0 0 {name=l24 lab=VSS global=false}
T {C_max switch, 13 ohm, adds
about 1.7 ohm to the loop} 1790 120 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1750 -20 2 1 {name=RGMAX
L=9.6
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1750 10 1750 40 {lab=GMAX}
N 1750 40 1750 60 {lab=GMAX}
C {devices/lab_pin.sym} 1750 40 0 1 {name=l25 sig_type=std_logic lab=GMAX}
N 1750 -50 1750 -70 {lab=MAX_CAP}
C {devices/lab_pin.sym} 1750 -70 0 1 {name=l26 sig_type=std_logic lab=MAX_CAP}
C {devices/lab_pin.sym} 1730 -20 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {10 kohm feed, the gate
follows the channel at RF} 1870 -45 0 0 0.25 0.25 {}
N 1780 100 2000 100 {lab=NMAX}
N 2000 100 2220 100 {lab=NMAX}
C {devices/lab_pin.sym} 2000 100 0 0 {name=l28 sig_type=std_logic lab=NMAX}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 160 2 1 {name=RMAX
L=42
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 2000 100 2000 130 {lab=NMAX}
N 2000 190 2000 210 {lab=VSS}
C {devices/gnd.sym} 2000 210 0 0 {name=l29 lab=VSS global=false}
C {devices/lab_pin.sym} 1980 160 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {bleed, 40 kohm} 2120 155 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 100 1 0 {name=CMAX
model=cap_mim_m3_1
W=17.5
L=17.5
MF=1
spiceprefix=X}
N 2280 100 2550 100 {lab=LGA}
T {C_max, 0.61 pF: max mode at 1.67 pF,
where S11 holds Lg 5 % off at every corner} 2300 60 0 0 0.25 0.25 {}
T {Bit 0 of banks 3, 2, 1} 2580 430 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 420 3 1 {name=S30,S20,S10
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
N 1600 440 1720 440 {lab=X}
N 1750 440 1750 530 {lab=VSS}
C {devices/gnd.sym} 1750 530 0 0 {name=l31 lab=VSS global=false}
T {30 um per pF, keeps
the junctions at X small} 1790 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1750 320 2 1 {name=RG30,RG20,RG10
L=9.6
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1750 350 1750 380 {lab=G30,G20,G10}
N 1750 380 1750 400 {lab=G30,G20,G10}
C {devices/lab_pin.sym} 1750 380 0 1 {name=l32 sig_type=std_logic lab=G30,G20,G10}
N 1750 290 1750 270 {lab=EN3[0],EN2[0],EN1[0]}
C {devices/lab_pin.sym} 1750 270 0 1 {name=l33 sig_type=std_logic lab=EN3[0],EN2[0],EN1[0]}
C {devices/lab_pin.sym} 1730 320 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {10 kohm feed, the gate
follows the channel at RF} 1870 295 0 0 0.25 0.25 {}
N 1780 440 2000 440 {lab=N30,N20,N10}
N 2000 440 2220 440 {lab=N30,N20,N10}
C {devices/lab_pin.sym} 2000 440 0 0 {name=l35 sig_type=std_logic lab=N30,N20,N10}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 500 2 1 {name=R30,R20,R10
L=42
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 2000 440 2000 470 {lab=N30,N20,N10}
N 2000 530 2000 550 {lab=VSS}
C {devices/gnd.sym} 2000 550 0 0 {name=l36 lab=VSS global=false}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {bleed, 40 kohm} 2120 495 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 440 1 0 {name=C30,C20,C10
model=cap_mim_m3_1
W=5.84
L=5.84
MF=3
spiceprefix=X}
N 2280 440 2550 440 {lab=LGA}
T {LSB, 0.21 pF: 3 units of 5.84 um,
so that the bits keep their ratio} 2300 400 0 0 0.25 0.25 {}
T {Bit 1 of banks 3, 2, 1} 2580 770 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 760 3 1 {name=S31,S21,S11
W=16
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
N 1600 780 1720 780 {lab=X}
N 1750 780 1750 870 {lab=VSS}
C {devices/gnd.sym} 1750 870 0 0 {name=l38 lab=VSS global=false}
T {30 um per pF, keeps
the junctions at X small} 1790 800 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1750 660 2 1 {name=RG31,RG21,RG11
L=9.6
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1750 690 1750 720 {lab=G31,G21,G11}
N 1750 720 1750 740 {lab=G31,G21,G11}
C {devices/lab_pin.sym} 1750 720 0 1 {name=l39 sig_type=std_logic lab=G31,G21,G11}
N 1750 630 1750 610 {lab=EN3[1],EN2[1],EN1[1]}
C {devices/lab_pin.sym} 1750 610 0 1 {name=l40 sig_type=std_logic lab=EN3[1],EN2[1],EN1[1]}
C {devices/lab_pin.sym} 1730 660 0 0 {name=l41 sig_type=std_logic lab=VSS}
T {10 kohm feed, the gate
follows the channel at RF} 1870 635 0 0 0.25 0.25 {}
N 1780 780 2000 780 {lab=N31,N21,N11}
N 2000 780 2220 780 {lab=N31,N21,N11}
C {devices/lab_pin.sym} 2000 780 0 0 {name=l42 sig_type=std_logic lab=N31,N21,N11}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 840 2 1 {name=R31,R21,R11
L=42
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 2000 780 2000 810 {lab=N31,N21,N11}
N 2000 870 2000 890 {lab=VSS}
C {devices/gnd.sym} 2000 890 0 0 {name=l43 lab=VSS global=false}
C {devices/lab_pin.sym} 1980 840 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {bleed, 40 kohm} 2120 835 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 780 1 0 {name=C31,C21,C11
model=cap_mim_m3_1
W=5.84
L=5.84
MF=7
spiceprefix=X}
N 2280 780 2550 780 {lab=LGA}
T {0.50 pF: 7 units} 2300 740 0 0 0.25 0.25 {}
T {Bit 2 of banks 3, 2, 1} 2580 1110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 1100 3 1 {name=S32,S22,S12
W=44
L=0.15
nf=11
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
N 1600 1120 1720 1120 {lab=X}
N 1750 1120 1750 1210 {lab=VSS}
C {devices/gnd.sym} 1750 1210 0 0 {name=l45 lab=VSS global=false}
T {30 um per pF, keeps
the junctions at X small} 1790 1140 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1750 1000 2 1 {name=RG32,RG22,RG12
L=9.6
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1750 1030 1750 1060 {lab=G32,G22,G12}
N 1750 1060 1750 1080 {lab=G32,G22,G12}
C {devices/lab_pin.sym} 1750 1060 0 1 {name=l46 sig_type=std_logic lab=G32,G22,G12}
N 1750 970 1750 950 {lab=EN3[2],EN2[2],EN1[2]}
C {devices/lab_pin.sym} 1750 950 0 1 {name=l47 sig_type=std_logic lab=EN3[2],EN2[2],EN1[2]}
C {devices/lab_pin.sym} 1730 1000 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {10 kohm feed, the gate
follows the channel at RF} 1870 975 0 0 0.25 0.25 {}
N 1780 1120 2000 1120 {lab=N32,N22,N12}
N 2000 1120 2220 1120 {lab=N32,N22,N12}
C {devices/lab_pin.sym} 2000 1120 0 0 {name=l49 sig_type=std_logic lab=N32,N22,N12}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 1180 2 1 {name=R32,R22,R12
L=42
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 2000 1120 2000 1150 {lab=N32,N22,N12}
N 2000 1210 2000 1230 {lab=VSS}
C {devices/gnd.sym} 2000 1230 0 0 {name=l50 lab=VSS global=false}
C {devices/lab_pin.sym} 1980 1180 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {bleed, 40 kohm} 2120 1175 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 1120 1 0 {name=C32,C22,C12
model=cap_mim_m3_1
W=5.84
L=5.84
MF=20
spiceprefix=X}
N 2280 1120 2550 1120 {lab=LGA}
T {MSB, 1.43 pF: 20 units, weights set
for the evenest phase steps} 2300 1080 0 0 0.25 0.25 {}
