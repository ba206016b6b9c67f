Trim arrays, capacitance at every code

.include ../circuits/cap_trim_real_pole.spice
.include ../circuits/cap_trim_low_q_c1.spice
.include ../circuits/cap_trim_low_q_c2.spice
.include ../circuits/cap_trim_high_q_c1.spice
.include ../circuits/cap_trim_high_q_c2.spice

.option method=gear reltol=1e-4

Vsup vdd 0 {vdd}

* plates at the filter's common mode, B driven, each A held by its own source
Vb b 0 dc 1.4 ac 1
Va1 a1 0 1.4
Va2 a2 0 1.4
Va3 a3 0 1.4
Va4 a4 0 1.4
Va5 a5 0 1.4

* trim drives: a 0 or 1 V bit, scaled to the supply, and its complement
Vbit3 bit3 0 0
Vbit2 bit2 0 0
Vbit1 bit1 0 0
Vbit0 bit0 0 0
Et3 t3 0 bit3 0 {vdd}
Et2 t2 0 bit2 0 {vdd}
Et1 t1 0 bit1 0 {vdd}
Et0 t0 0 bit0 0 {vdd}
Etb3 tb3 0 vdd t3 1
Etb2 tb2 0 vdd t2 1
Etb1 tb1 0 vdd t1 1
Etb0 tb0 0 vdd t0 1

X1 a1 b t3 t2 t1 t0 tb3 tb2 tb1 tb0 vdd 0 cap_trim_real_pole
X2 a2 b t3 t2 t1 t0 tb3 tb2 tb1 tb0 vdd 0 cap_trim_low_q_c1
X3 a3 b t3 t2 t1 t0 tb3 tb2 tb1 tb0 vdd 0 cap_trim_low_q_c2
X4 a4 b t3 t2 t1 t0 tb3 tb2 tb1 tb0 vdd 0 cap_trim_high_q_c1
X5 a5 b t3 t2 t1 t0 tb3 tb2 tb1 tb0 vdd 0 cap_trim_high_q_c2

.control
* step every code, and print each array's capacitance from B to A in fF
let code = 0
while code < 16
  let b3 = floor(code / 8)
  let b2 = floor(code / 4) - 2 * b3
  let b1 = floor(code / 2) - 4 * b3 - 2 * b2
  let b0 = code - 8 * b3 - 4 * b2 - 2 * b1
  alter vbit3 dc = $&b3
  alter vbit2 dc = $&b2
  alter vbit1 dc = $&b1
  alter vbit0 dc = $&b0
  ac lin 1 1e6 1e6
  let scale = 1e15 / (2 * pi * 1e6)
  let c1 = imag(i(va1)) * scale
  let c2 = imag(i(va2)) * scale
  let c3 = imag(i(va3)) * scale
  let c4 = imag(i(va4)) * scale
  let c5 = imag(i(va5)) * scale
  echo "array real_pole code $&code $&c1"
  echo "array low_q_c1 code $&code $&c2"
  echo "array low_q_c2 code $&code $&c3"
  echo "array high_q_c1 code $&code $&c4"
  echo "array high_q_c2 code $&code $&c5"
  let code = code + 1
end
.endc
.end
