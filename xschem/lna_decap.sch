v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_decap: supply filter} 0 -300 0 0 0.6 0.6 {}
T {R_f from VDDA to VDDF, and MIM decoupling from VDDF to VSS.
Both are instance arrays of the kit's unit devices.} 0 -240 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 0 0 1 {name=p1 lab=VDDA}
C {devices/iopin.sym} 1700 0 0 0 {name=p2 lab=VDDF}
C {devices/iopin.sym} 0 200 0 1 {name=p3 lab=VSS}
N 0 0 170 0 {lab=VDDA}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 0 1 1 {name=RF[51:0]
L=2
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 200 20 200 40 {lab=VSS}
C {devices/gnd.sym} 200 40 0 0 {name=l1 lab=VSS global=false}
T {R_f, 52 segments, 3.6 ohm at tt. With the buses it
drops 39 mV at 9 mA at ss_hot, 6 mV under the block's
45 mV. The kit drops m= on its resistors, so each
segment is its own device.} 240 50 0 0 0.25 0.25 {}
N 230 0 700 0 {lab=VDDF}
N 700 0 1700 0 {lab=VDDF}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 80 0 0 {name=CF[47:0]
model=cap_mim_m3_1
W=25
L=25
MF=1
spiceprefix=X}
N 700 0 700 50 {lab=VDDF}
N 700 110 700 140 {lab=VSS}
C {devices/gnd.sym} 700 140 0 0 {name=l2 lab=VSS global=false}
T {53 pF in 48 units at the low
corner's 1.778 fF/um2. VSS returns on
two pins of its own, and their down-
bonds in series with 60 pF resonate
near 2.44 GHz, so VDDF stays quiet
against the board. No MOS units, which
would pull that resonance below the band.} 850 55 0 0 0.25 0.25 {}
