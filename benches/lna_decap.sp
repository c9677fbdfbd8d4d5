* lna_decap supply filter bench
XDUT VDDA_PIN VDDF_PIN VSSF lna_decap
* its return on the macro's pins VSSF1 and VSSF2, each of which reaches the
* board through 0.1 nH of down-bonds (the on-chip straps to them, in
* spice/arophase.spice, move neither the drop nor the 10 MHz reading)
LGNDF1 VSSF 0 0.1n
LGNDF2 VSSF 0 0.1n
VSUP VDDA 0 dc {vdd}

* Bus wiring of the drawn lna_decap (layout/lna_decap.tcl), tt values: metal2
* 0.124, metal3 and metal4 0.046, metal5 0.0275 ohm/sq; per cut mcon 9.3, via1
* 4.5, via2 and via3 3.41, via4 0.38 ohm (sky130A.tech). Each part follows its
* own corner parameter, and the metal's tc1 covers the vias too. Each half of
* R_f carries 4.5 mA and taps it evenly from x = 7.7 to 82.2 um, so its mean
* drop is r * (7.7 + 74.5 / 3) = r * 32.5 um for r ohm per um of bus, and the
* two halves in parallel give r * 16.27 um.
* VDDA: met2 to met4 stack 7.6 um wide, 0.0194 ohm/sq, r = 0.00255 ohm/um.
*   feeder 11 um 0.028 and strip 16.27 um 0.0415, metal 0.0696;
*   96 mcon on each of 52 pads 0.0019; 6668 via1 0.0007; 7200 via2 and via3 0.0009
* VDDF: met5 plane, counted only over the 14 um height of the resistor rows,
*   r = 0.0275 / 14 = 0.00196 ohm/um, 0.00196 * 16.27 = 0.0320;
*   stack on each of 52 pads (96 mcon, 85 via1, 52 via2, 52 via3, 3 via4)
*   0.408 / 52: mcon 0.0019, via1 0.0010, via2 and via3 0.0025, via4 0.0024
RBUSA VDDA VDDA_PIN {0.0696*sw_sky130_fd_pr__res_generic_m3_rs/0.046 + 0.0019*sw_rcl1/9.3 +
+ 0.0007*sw_rcvia/4.5 + 0.0009*sw_rcvia2/3.41} tc1=3.424e-3
RBUSF VDDF_PIN VDDF {0.0320*sw_sky130_fd_pr__res_generic_m5_rs/0.0275 + 0.0019*sw_rcl1/9.3 +
+ 0.0010*sw_rcvia/4.5 + 0.0025*sw_rcvia2/3.41 + 0.0024*sw_rcvia4/3.41} tc1=3.5e-3

* Load, and the capacitance probe on the block's own pin
ILOAD VDDF 0 dc 9m
IAC 0 VDDF_PIN dc 0 ac 1

.control
set num_threads=1
op
let drop_mv = (v(VDDA) - v(VDDF)) * 1000
print drop_mv
ac lin 1 10meg 10meg
let cap_pf = imag(1 / v(VDDF_PIN)) / (2 * pi * 10e6) * 1e12
print cap_pf
.endc
.end
