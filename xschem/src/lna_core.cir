* Cascode common-source core
.subckt lna_core GATE SRC D VG VCAS VSS
XM1 M1D GATE SRC VSS sky130_fd_pr__nfet_01v8 W=200 L=0.15 nf=80 ; gm near 60 mS at 6.5 mA, 2.5 um fingers contacted at both ends keep the gate under 1 ohm
XM2 D VCAS M1D VSS sky130_fd_pr__nfet_01v8 W=150 L=0.15 nf=30 ; cascode, Cgs at M1D kept under M1's Cgd Miller limit
XCEX GATE SRC sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 ; Cex, sets omega_T Ls to 50 ohm with M1's Cgs
XRB VG GATE VSS sky130_fd_pr__res_high_po_0p69 L=9.4 mult=1 ; R_b 5 kohm, halves its noise against 2.5 kohm and still settles in 10 ns
.ends
