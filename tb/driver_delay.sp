* Joitrim code_driver switching delay, drawn block loaded by the unit array's gates
vd vdd 0 {vdd}

* all six codes from the controller through 1 kohm each with 1 ns edges, rising at 20 ns
* and falling at 120 ns
vcode code_s 0 pulse(0 {vdd} 20n 1n 1n 99n 200n)
rin0 code_s code0 1k
rin1 code_s code1 1k
rin2 code_s code2 1k
rin3 code_s code3 1k
rin4 code_s code4 1k
rin5 code_s code5 1k

xdut code0 code1 code2 code3 code4 code5 g0 g1 g2 g3 g4 g5 vdd 0 code_driver

* 2^k unit gates a bit (W/L 1/3.8 um as in ip/unit_array.spice, about 50 fF each) with
* their drains at X, and 20 fF of route a bit
vx x 0 0.2
xunit0 x g0 0 0 sg13_lv_nmos w=1u l=3.8u m=1
xunit1 x g1 0 0 sg13_lv_nmos w=1u l=3.8u m=2
xunit2 x g2 0 0 sg13_lv_nmos w=1u l=3.8u m=4
xunit3 x g3 0 0 sg13_lv_nmos w=1u l=3.8u m=8
xunit4 x g4 0 0 sg13_lv_nmos w=1u l=3.8u m=16
xunit5 x g5 0 0 sg13_lv_nmos w=1u l=3.8u m=32
xwire0 g0 0 cparasitic c=20f
xwire1 g1 0 cparasitic c=20f
xwire2 g2 0 cparasitic c=20f
xwire3 g3 0 cparasitic c=20f
xwire4 g4 0 cparasitic c=20f
xwire5 g5 0 cparasitic c=20f

.control
op
let half = v(vdd) / 2
set half = $&half

save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(g0) v(g1) v(g2) v(g3) v(g4) v(g5)
tran 0.05n 200n 0 0.05n

* A missed edge keeps its 1 s, so the figure fails instead of going missing.
let delay = 0
foreach bit 0 1 2 3 4 5
  let rise = 1
  let fall = 1
  meas tran rise trig v(code$bit) val=$half rise=1 targ v(g$bit) val=$half rise=1
  meas tran fall trig v(code$bit) val=$half fall=1 targ v(g$bit) val=$half fall=1
  let delay = max(delay, max(rise, fall) * 1e9)
  echo "g$bit rise $&rise fall $&fall"
end
echo "delay_ns = $&delay"
.endc
.end
