* Tank capacitor and switched load resistor
.subckt lna_load D LOAD_ONB VDDF VSS
XCT D VSS sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 ; tank, tunes L_load to 2.44 GHz with the core and output
XRLA D NL VSS sky130_fd_pr__res_high_po_5p73 L=2.3 mult=1 ; 68 ohm in three segments, with the switch lowers Z_D by 8 dB, centred between ss_hot and ff_cold
XRLB D NL VSS sky130_fd_pr__res_high_po_5p73 L=2.3 mult=1 ; parallel segment
XRLC D NL VSS sky130_fd_pr__res_high_po_5p73 L=2.3 mult=1 ; parallel segment
XSL NL GL VDDF VDDF sky130_fd_pr__pfet_01v8 W=100 L=0.15 nf=20 ; returns the bank to VDDF, 33 ohm on, no DC
XRGL LOAD_ONB GL VSS sky130_fd_pr__res_high_po_0p35 L=9.6 mult=1 ; 10 kohm gate feed, lets the gate follow the channel at RF
.ends
