* lna_bias bench: M1 current at BIAS 0 and 7

* bias block loaded by the core, as in the macro
XBIAS IREF BIAS2 BIAS1 BIAS0 VG VCAS VDDF 0 lna_bias
XCORE GATE SRC_M1 D_M2 VG VCAS 0 lna_core

* estimated SRC and D wiring of the drawn lna_core (arithmetic in benches/lna_core.sp)
RSRC SRC_M1 SRC 0.78
RD D_M2 DP 1.10

* Ls and the load inductor, each with a series loss of omega L / Q at 2.44 GHz and Q 8:
* 2 pi x 2.44 GHz x 0.3 nH / 8 = 0.575 ohm, 2 pi x 2.44 GHz x 4 nH / 8 = 7.665 ohm
LS SRC SRCL 0.3n
RLS SRCL 0 0.575
LLOAD VDDF TANK 4n
RLOAD TANK D 7.665
VID D DP 0

* supply, reference current and trim pins, each pin through 200 ohm
VDDF VDDF 0 {vdd}
IIREF 0 IREF dc 100u
VB2 B2 0 dc {vdd}
VB1 B1 0 dc {vdd}
VB0 B0 0 dc {vdd}
RB2 B2 BIAS2 200
RB1 B1 BIAS1 200
RB0 B0 BIAS0 200

* keep device currents for benches/lna_bias_ratio.py, which finds the replica by its nets
.options savecurrents

.control
set num_threads=1
set filetype=ascii

* Run code 7, then code 0. Each run checks that BIAS0 reached its level, so
* a failed operating point cannot pass off the previous one.
op
if v(bias0) < 0.9 * v(vddf)
  echo "error: code 7 operating point not reached"
  let stop = missing_code7
end
let id_code7_ma = i(vid) * 1000
let bias_code7_ma = (-i(vddf) - i(vid)) * 1000
print id_code7_ma bias_code7_ma
write code7.raw

alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = 0
op
if v(bias0) > 0.01
  echo "error: code 0 operating point not reached"
  let stop = missing_code0
end
let id_code0_ma = i(vid) * 1000
print id_code0_ma
write code0.raw
.endc
.end
