v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_load: tank capacitor and switched load resistor} 0 -400 0 0 0.6 0.6 {}
T {L_load is placed in the top level, from VDDF to D.
LOAD_ONB low switches the resistor bank in across it.} 0 -340 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 250 0 1 {name=p1 lab=D}
C {devices/ipin.sym} 0 0 0 0 {name=p2 lab=LOAD_ONB}
C {devices/iopin.sym} 0 -100 0 1 {name=p3 lab=VDDF}
C {devices/iopin.sym} 0 440 0 1 {name=p4 lab=VSS}
N 0 -100 420 -100 {lab=VDDF}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=SL
W=100
L=0.15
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
N 420 -30 420 -100 {lab=VDDF}
N 420 0 500 0 {lab=VDDF}
C {devices/lab_pin.sym} 500 0 0 1 {name=l1 sig_type=std_logic lab=VDDF}
T {returns the bank to VDDF,
33 ohm on, no DC} 450 25 0 0 0.25 0.25 {}
N 0 0 220 0 {lab=LOAD_ONB}
C {sky130_fd_pr/res_high_po_0p35.sym} 250 0 1 1 {name=RGL
L=9.6
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 250 20 250 40 {lab=VSS}
C {devices/gnd.sym} 250 40 0 0 {name=l2 lab=VSS global=false}
T {10 kohm feed, the gate
follows the channel at RF} 40 45 0 0 0.25 0.25 {}
N 280 0 330 0 {lab=GL}
N 330 0 380 0 {lab=GL}
C {devices/lab_pin.sym} 330 0 0 0 {name=l3 sig_type=std_logic lab=GL}
N 420 30 420 70 {lab=NL}
N 420 70 420 110 {lab=NL}
C {devices/lab_pin.sym} 420 70 0 1 {name=l4 sig_type=std_logic lab=NL}
C {sky130_fd_pr/res_high_po_5p73.sym} 420 140 0 0 {name=RL[2:0]
L=2.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 140 0 0 {name=l5 sig_type=std_logic lab=VSS}
T {about 78 ohm in 3 segments at tt. With the
switch it lowers Z_D by 8 dB, centred
between ss_cold and ff_cold.} 540 115 0 0 0.25 0.25 {}
N 0 250 420 250 {lab=D}
N 420 170 420 250 {lab=D}
N 420 250 600 250 {lab=D}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 320 0 0 {name=CT
model=cap_mim_m3_1
W=12
L=12
MF=1
spiceprefix=X}
N 600 250 600 290 {lab=D}
N 600 350 600 380 {lab=VSS}
C {devices/gnd.sym} 600 380 0 0 {name=l6 lab=VSS global=false}
T {tank, tunes L_load to 2.44 GHz with
the extracted core, switch and output} 720 295 0 0 0.25 0.25 {}
