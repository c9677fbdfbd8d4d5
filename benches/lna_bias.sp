* lna_bias bench: M1 current at BIAS 0 and 7

* bias block loaded by the core, as in the macro, both on VSSC, which reaches
* the board through 0.1 nH of down-bonds
XBIAS IREF BIAS2 BIAS1 BIAS0 VG VCAS VDDF VSSC lna_bias
XCORE GATE SRC_M1 D_M2 VG VCAS VSSC lna_core
LGNDC VSSC 0 0.1n

* estimated SRC and D wiring of the drawn lna_core (arithmetic in benches/lna_core.sp)
RSRCC SRC_M1 SRC1 {0.326*sw_rcn/182+0.033*sw_rcl1/9.3+0.037*sw_rcvia/4.5+0.016*sw_rcvia2/3.41} tc1=1.5e-3
RSRCM SRC1 SRC {0.038*sw_sky130_fd_pr__res_generic_m1_rs/0.124} tc1=3.2e-3
RDC D_M2 D1 {0.441*sw_rcn/182+0.044*sw_rcl1/9.3+0.043*sw_rcvia/4.5+0.068*sw_rcvia2/3.41} tc1=1.5e-3
RDM D1 DP {0.064*sw_sky130_fd_pr__res_generic_m1_rs/0.124} tc1=3.2e-3

* Ls path to the VSSC pad as in the macro (arithmetic in spice/arophase.spice),
* and the load inductor, each inductor with a series loss of omega L / Q at
* 2.44 GHz and Q 8: 2 pi x 2.44 GHz x 0.10 nH / 8 = 0.192 ohm,
* 2 pi x 2.44 GHz x 4 nH / 8 = 7.665 ohm
LSRCW SRC LSA 0.0155n
RSRCW LSA LSB 0.057
LS LSB LSC 0.10n
RLS LSC LSD 0.192
LLSRET LSD LSE 0.0277n
RLSRET LSE VSSC 0.086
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

* AC test currents into VG and VCAS for the filters' time constants
IACG 0 VG dc 0 ac 0
IACC 0 VCAS dc 0 ac 0

* keep device currents for benches/lna_bias_ratio.py, which finds the replica by its nets
.options savecurrents

* After each operating point, show writes every MOS's vds and vdsat for
* benches/lna_bias_margin.py, which finds the devices by their nets. It counts
* every current source, mirror, cascode and generator of lna_bias and M1.
* A trim switch that is on works in triode by design, and a leg whose switch
* is off carries no current, so both are left out, as are the dummies.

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
show m : id vds vdsat > show7.txt

* Time constants of the VG and VCAS filters, 1 / (2 pi f) at the -3 dB point
* of the impedance to VSS, taken against its value at 100 kHz. Each ac run
* is a plot of its own, so each result is kept in a variable.
alter iacg ac = 1
ac dec 50 1e5 1e10
let zg7 = mag(v(vg)) / mag(v(vg)[0])
meas ac fg7 when zg7 = 0.7071
let tau = 1e9 / (2 * pi * fg7)
set vg_tau7 = "$&tau"
alter iacg ac = 0
alter iacc ac = 1
ac dec 50 1e5 1e10
let zc7 = mag(v(vcas)) / mag(v(vcas)[0])
meas ac fc7 when zc7 = 0.7071
let tau = 1e9 / (2 * pi * fc7)
set vcas_tau7 = "$&tau"
alter iacc ac = 0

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
show m : id vds vdsat > show0.txt

alter iacg ac = 1
ac dec 50 1e5 1e10
let zg0 = mag(v(vg)) / mag(v(vg)[0])
meas ac fg0 when zg0 = 0.7071
let tau = 1e9 / (2 * pi * fg0)
set vg_tau0 = "$&tau"
alter iacg ac = 0
alter iacc ac = 1
ac dec 50 1e5 1e10
let zc0 = mag(v(vcas)) / mag(v(vcas)[0])
meas ac fc0 when zc0 = 0.7071
let tau = 1e9 / (2 * pi * fc0)
set vcas_tau0 = "$&tau"

* Keep the slower code of each
let vg_tau_ns = $vg_tau7
if $vg_tau0 > $vg_tau7
  let vg_tau_ns = $vg_tau0
end
let vcas_tau_ns = $vcas_tau7
if $vcas_tau0 > $vcas_tau7
  let vcas_tau_ns = $vcas_tau0
end
print vg_tau_ns vcas_tau_ns
.endc
.end
