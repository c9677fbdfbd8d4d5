* lna_decap supply filter bench
XDUT VDDA_PIN VDDF_PIN 0 lna_decap
VSUP VDDA 0 dc {vdd}

* Bus wiring of the drawn block, from layout/lna_decap.tcl at the high corner
* of sky130A.tech (met2 0.145, met3 and met4 0.056, met5 0.036 ohm/sq; per cut
* mcon 23, via1 15, via2 and via3 8, via4 0.891 ohm). Each half of the array
* carries 4.5 mA and taps it evenly from x = 7.7 to 94.6 um, so its mean drop
* is r * (7.7 + 86.9 / 3) = r * 36.7 um for r ohm per um of bus, and the two
* halves in parallel give r * 18.3 um.
* VDDA: met2 to met4 stack 7.6 um wide, 0.0235 ohm/sq, r = 0.00309 ohm/um.
*   feeder 11 um: 11 / 7.6 * 0.0235 = 0.034; strip 0.00309 * 18.3 = 0.057;
*   96 mcon on each of 60 pads 0.004; 7488 via1, 8246 via2 and via3 0.004
*   total 0.099, taken as 0.10 ohm
* VDDF: met5 plane, counted only over the 14 um height of the resistor rows,
*   r = 0.036 / 14 = 0.00257 ohm/um, 0.00257 * 18.3 = 0.047;
*   stack on each of 60 pads (96 mcon, 85 via1, 52 via2, 52 via3, 3 via4)
*   1.02 / 60 = 0.017; total 0.064, taken as 0.065 ohm
RBUSA VDDA VDDA_PIN 0.10
RBUSF VDDF_PIN VDDF 0.065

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
