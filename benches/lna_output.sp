* lna_output pad attenuation bench

* Mode 3 (pad on, bypass off) and mode 2 (bypass on, pad off), both with Co_x
* switched in. VSS returns through 0.1 nH of down-bonds.
X3 D3 RFOUT3 BYP3 PAD3 CX3 VSS_DIE lna_output
X2 D2 RFOUT2 BYP2 PAD2 CX2 VSS_DIE lna_output
LGND VSS_DIE 0 0.1n

* Control pins, each driven through 200 ohm
VON ON 0 {vdd}
RBYP3 0 BYP3 200
RPAD3 ON PAD3 200
RCX3 ON CX3 200
RBYP2 ON BYP2 200
RPAD2 0 PAD2 200
RCX2 ON CX2 200

* 50 ohm ports at D and RFOUT
VIN3 SRC3 0 dc 0 ac 1
RIN3 SRC3 D3 50
ROUT3 RFOUT3 0 50
VIN2 SRC2 0 dc 0 ac 1
RIN2 SRC2 D2 50
ROUT2 RFOUT2 0 50

.control
set num_threads=1
op
ac lin 11 2.40e9 2.50e9

* S21 is twice the port voltage over the 1 V source
let s21_pad = 2 * mag(v(rfout3))
let s21_byp = 2 * mag(v(rfout2))
meas ac s21_pad_mag find s21_pad at=2.44e9
meas ac s21_byp_mag find s21_byp at=2.44e9
let s21_pad_db = 20 * log10(s21_pad_mag)
let s21_byp_db = 20 * log10(s21_byp_mag)
let pad_atten_db = s21_byp_db - s21_pad_db
print s21_pad_db s21_byp_db pad_atten_db
.endc
.end
