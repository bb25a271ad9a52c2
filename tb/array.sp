* Unit array bit weights with every drain at 0.2 V through its drawn strap
.include ip/unit_array_wiring.spice

* cascode source and node T at 0.2 V, every code bit on
vforce x 0 0.2
vcore vdd 0 {vdd}
vcode code 0 {vdd}
vtop t 0 0.2

xwiring dw0 dw1 dw2 dw3 dw4 dw5 s0 s1 s2 s3 s4 s5 srep x sense 0 unit_array_wiring

* one ammeter a bit
vbit0 dw0 d0 0
vbit1 dw1 d1 0
vbit2 dw2 d2 0
vbit3 dw3 d3 0
vbit4 dw4 d4 0
vbit5 dw5 d5 0

xdut d0 d1 d2 d3 d4 d5 s0 s1 s2 s3 s4 s5 code code code code code code t srep vdd 0 unit_array

.control
op

* bit errors in LSB of the end-point full scale
let lsb = (i(vbit0) + i(vbit1) + i(vbit2) + i(vbit3) + i(vbit4) + i(vbit5)) / 63
let error0 = i(vbit0) / lsb - 1
let error1 = i(vbit1) / lsb - 2
let error2 = i(vbit2) / lsb - 4
let error3 = i(vbit3) / lsb - 8
let error4 = i(vbit4) / lsb - 16
let error5 = i(vbit5) / lsb - 32
compose errors values 0 0 0 0 0 0
let errors[0] = abs(error0)
let errors[1] = abs(error1)
let errors[2] = abs(error2)
let errors[3] = abs(error3)
let errors[4] = abs(error4)
let errors[5] = abs(error5)
let worst = vecmax(errors)
let full_scale = 1e3 * lsb * 63
echo "full_scale_ma = $&full_scale"
echo "bit0_error_lsb = $&error0"
echo "bit1_error_lsb = $&error1"
echo "bit2_error_lsb = $&error2"
echo "bit3_error_lsb = $&error3"
echo "bit4_error_lsb = $&error4"
echo "bit5_error_lsb = $&error5"
echo "bit_error_lsb = $&worst"
.endc
.end
