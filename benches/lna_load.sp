* lna_load impedance step bench

* Load bank off (LOAD_ONB to VDDF) and on (LOAD_ONB to VSS), through 200 ohm
XOFF D_OFF ONB_OFF VDDF_OFF VSS_DIE lna_load
XON D_ON ONB_ON VDDF_ON VSS_DIE lna_load
LGND VSS_DIE 0 0.1n
VDDF VDDF 0 {vdd}
RONB_OFF VDDF ONB_OFF 200
RONB_ON 0 ONB_ON 200

* Wiring of the drawn block in the bank's path, from layout/lna_load.tcl, lumped
* at the VDDF pin because D, the bank, NL and the switch form one series loop.
* Values are at tt from sky130A.tech (mcon 9.3, via1 4.5, via2 and via3 3.41
* ohm per cut, metal1 and metal2 0.125, metal3 and metal4 0.047 ohm/sq), with
* cut counts from the built GDS. The switch's diffusion licons (585 ohm a cut,
* 14 on a 5 um finger, 209 ohm um a row) are left out, because the pfet
* model's rdsw (547.9 ohm um at tt for the switch's bin, source and drain
* together, wr = 1, read with showmod) already holds both rows.
* Switch strips, 14 mcons and 6 via1 each. The 10 drain strips carry a tenth
* of the current each (weight 0.1), the 11 source strips a tenth or a
* twentieth (weight 9 x 0.01 + 2 x 0.0025 = 0.095):
*   drain: 9.3 / 14 + 0.4 (metal1) + 4.5 / 6 + 0.125 x 1.9 / 0.29 = 2.63
*   source: the same with 2.2 um of metal2 to the bus = 2.73
*   0.1 x 2.63 + 0.095 x 2.73 = 0.52 (mcons 0.129, via1 0.146, metal 0.245)
* VDDF bus, metal2 and metal3 1.65 um tall, 81 via2: 0.06 (vias 0.042)
* NL, 255 via1 and 288 mcon on the bank's ends, metal2 to the outer ends: 0.07
*   (mcons 0.032, via1 0.018)
* D, 255 via1, 176 via2 and via3, 288 mcon, metal4 bar: 0.12 (mcons 0.032,
*   vias 0.057)
* total 0.77 ohm at tt: mcons 0.193, vias 0.263, metal 0.314. Each part follows
* the corner through the kit's sw_rcl1, sw_rcvia and metal1 sheet, with tc1
* 1.5e-3 for the cuts (between the kit's mcon and via values) and the kit's
* 3.18e-3 for metal.
RWIREC_OFF VDDF VDDF_OFF1 {0.193*sw_rcl1/9.3+0.263*sw_rcvia/4.5} tc1=1.5e-3
RWIREM_OFF VDDF_OFF1 VDDF_OFF {0.314*sw_sky130_fd_pr__res_generic_m1_rs/0.124} tc1=3.2e-3
RWIREC_ON VDDF VDDF_ON1 {0.193*sw_rcl1/9.3+0.263*sw_rcvia/4.5} tc1=1.5e-3
RWIREM_ON VDDF_ON1 VDDF_ON {0.314*sw_sky130_fd_pr__res_generic_m1_rs/0.124} tc1=3.2e-3

* Load inductor, 4 nH with Q 8 at 2.44 GHz: 2 pi x 2.44G x 4n / 8 = 7.665 ohm
LLOAD_OFF VDDF TANK_OFF 4n
RLOAD_OFF TANK_OFF D_OFF 7.665
LLOAD_ON VDDF TANK_ON 4n
RLOAD_ON TANK_ON D_ON 7.665

* Output network, Co into 50 ohm
XCO_OFF D_OFF Y_OFF sky130_fd_pr__cap_mim_m3_1 W=18 L=18 MF=1 m=1
ROUT_OFF Y_OFF 0 50
XCO_ON D_ON Y_ON sky130_fd_pr__cap_mim_m3_1 W=18 L=18 MF=1 m=1
ROUT_ON Y_ON 0 50

* Unit current probes, so v(D) reads Z_D
IZ_OFF 0 D_OFF dc 0 ac 1
IZ_ON 0 D_ON dc 0 ac 1

.control
set num_threads=1
op
let gl_on_v = v(xon.gl)
let gl_off_v = v(xoff.gl)
print gl_on_v gl_off_v
ac lin 401 1.44e9 3.44e9
meas ac z_off_ohm find vm(d_off) at=2.44e9
meas ac z_on_ohm find vm(d_on) at=2.44e9
meas ac f_res_hz when vp(d_off)=0
let step_db = 20 * log10(z_off_ohm / z_on_ohm)
let f_res_ghz = f_res_hz / 1e9
print z_off_ohm z_on_ohm step_db f_res_ghz
.endc
.end
