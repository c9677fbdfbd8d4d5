* lna_input pad attenuation and bank phase bench

* Bypass (mode 0 without C_max) and pad (modes 1 to 3) between 50 ohm ports
* at RFIN and X. LGA returns through 10 kohm, so the loop capacitors hang on X
* nearly open.
XP0 RFIN0 X0 LGA0 HI 0 0 0 0 0 0 0 0 0 0 0 VSS_DIE lna_input
XP1 RFIN1 X1 LGA1 0 HI 0 0 0 0 0 0 0 0 0 0 VSS_DIE lna_input
VIN0 SRC0 0 dc 0 ac 1
RIN0 SRC0 RFIN0 50
ROUT0 X0 0 50
RLGA0 LGA0 0 10k
VIN1 SRC1 0 dc 0 ac 1
RIN1 SRC1 RFIN1 50
ROUT1 X1 0 50
RLGA1 LGA1 0 10k

* One copy a bank, behind the pad, in a loop that stands for the macro's
* input at max-mode resonance: LGA runs through Lg (8.4 nH, Q 30) to the
* core's input, 0.71 pF in series with 50 ohm, which with max mode's 1.75 pF
* of drawn Cb and C_max tunes to 2.44 GHz. Each bank's enables come from VE.
XB1 RFIN_B1 X_B1 LGA_B1 0 HI 0 E12 E11 E10 0 0 0 0 0 0 VSS_DIE lna_input
XB2 RFIN_B2 X_B2 LGA_B2 0 HI 0 0 0 0 E22 E21 E20 0 0 0 VSS_DIE lna_input
XB3 RFIN_B3 X_B3 LGA_B3 0 HI 0 0 0 0 0 0 0 E32 E31 E30 VSS_DIE lna_input
VE12 E12 0 0
VE11 E11 0 0
VE10 E10 0 0
VE22 E22 0 0
VE21 E21 0 0
VE20 E20 0 0
VE32 E32 0 0
VE31 E31 0 0
VE30 E30 0 0
.subckt input_loop RFIN LGA GR
VIN SRC 0 dc 0 ac 1
RIN SRC RFIN 50
LG LGA LG1 8.4n
RLG LG1 GC 4.29
CG GC GR 0.71p
RG GR 0 50
.ends
XL1 RFIN_B1 LGA_B1 GR1 input_loop
XL2 RFIN_B2 LGA_B2 GR2 input_loop
XL3 RFIN_B3 LGA_B3 GR3 input_loop

* DC paths for the loops' LGA nodes, which only capacitors reach
RDCL1 LGA_B1 0 1G
RDCL2 LGA_B2 0 1G
RDCL3 LGA_B3 0 1G

* Controls and ground
VON HI 0 {vdd}
LGND VSS_DIE 0 0.1n

.control
set num_threads=1
op
let vhi = v(hi)
set hi = "$&vhi"

* Step every bank through its eight codes, keeping each phase at the core's
* input and the largest step between neighbouring codes
set code = 0
set step1 = 0
set step2 = 0
set step3 = 0
set falls1 = 1
set falls2 = 1
set falls3 = 1
set prev1 = 0
set prev2 = 0
set prev3 = 0
repeat 8
  let b2 = $hi * floor($code / 4)
  let b1 = $hi * (floor($code / 2) - 2 * floor($code / 4))
  let b0 = $hi * ($code - 2 * floor($code / 2))
  alter @ve12[dc] = b2
  alter @ve11[dc] = b1
  alter @ve10[dc] = b0
  alter @ve22[dc] = b2
  alter @ve21[dc] = b1
  alter @ve20[dc] = b0
  alter @ve32[dc] = b2
  alter @ve31[dc] = b1
  alter @ve30[dc] = b0
  ac lin 1 2.44e9 2.44e9
  let p1 = 180 / pi * ph(v(gr1))
  let p2 = 180 / pi * ph(v(gr2))
  let p3 = 180 / pi * ph(v(gr3))
  print p1 p2 p3
  if $code = 0
    let s21_byp_db = 20 * log10(2 * mag(v(x0)))
    let s21_pad_db = 20 * log10(2 * mag(v(x1)))
    set byp = "$&s21_byp_db"
    set pad = "$&s21_pad_db"
    set first1 = "$&p1"
    set first2 = "$&p2"
    set first3 = "$&p3"
  else
    let d1 = p1 - $prev1
    let d2 = p2 - $prev2
    let d3 = p3 - $prev3
    if abs(d1) > $step1
      let a = abs(d1)
      set step1 = "$&a"
    end
    if abs(d2) > $step2
      let a = abs(d2)
      set step2 = "$&a"
    end
    if abs(d3) > $step3
      let a = abs(d3)
      set step3 = "$&a"
    end
    if d1 >= 0
      set falls1 = 0
    end
    if d2 >= 0
      set falls2 = 0
    end
    if d3 >= 0
      set falls3 = 0
    end
  end
  set prev1 = "$&p1"
  set prev2 = "$&p2"
  set prev3 = "$&p3"
  let next = $code + 1
  set code = "$&next"
end

* Figures
let s21_byp_db = $byp
let s21_pad_db = $pad
let pad_atten_db = s21_byp_db - s21_pad_db
let bank1_reach_deg = $first1 - $prev1
let bank2_reach_deg = $first2 - $prev2
let bank3_reach_deg = $first3 - $prev3
let bank1_step_max_deg = $step1
let bank2_step_max_deg = $step2
let bank3_step_max_deg = $step3
let bank_step_max_deg = bank1_step_max_deg
if bank2_step_max_deg > bank_step_max_deg
  let bank_step_max_deg = bank2_step_max_deg
end
if bank3_step_max_deg > bank_step_max_deg
  let bank_step_max_deg = bank3_step_max_deg
end
let bank_falls = $falls1 * $falls2 * $falls3
print s21_byp_db s21_pad_db pad_atten_db
print bank1_reach_deg bank2_reach_deg bank3_reach_deg
print bank1_step_max_deg bank2_step_max_deg bank3_step_max_deg bank_step_max_deg bank_falls
.endc
.end
