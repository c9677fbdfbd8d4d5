* Supply filter
.subckt lna_decap VDDA VDDF VSS
XRF1 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; R_f is 60 segments, 3.1 ohm, 45 mV at 9 mA with the high corner ends. The kit drops m= on its resistors, so each segment is its own device
XRF2 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF3 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF4 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF5 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF6 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF7 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF8 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF9 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF10 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF11 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF12 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF13 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF14 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF15 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF16 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF17 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF18 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF19 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF20 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF21 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF22 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF23 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF24 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF25 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF26 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF27 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF28 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF29 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF30 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF31 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF32 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF33 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF34 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF35 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF36 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF37 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF38 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF39 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF40 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF41 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF42 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF43 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF44 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF45 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF46 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF47 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF48 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF49 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF50 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF51 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF52 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF53 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF54 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF55 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF56 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF57 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF58 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF59 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XRF60 VDDA VDDF VSS sky130_fd_pr__res_high_po_5p73 L=2 mult=1 ; parallel segment
XCF VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=48 ; 53 pF at the low corner's 1.778 fF/um2
.ends
