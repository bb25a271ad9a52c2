* Joitrim level_down switching delay, drawn block loaded as in the analog top
vh vddh 0 {vddh}
vd vdd 0 {vdd}

* a vddh-domain flag through 1 kohm with 1 ns edges, rising at 50 ns and falling at 300 ns
vin in_s 0 pulse(0 {vddh} 50n 1n 1n 249n 500n)
rin in_s in 1k
cin in 0 5f

xdut in out vdd 0 level_down

* one lv gate of the controller and its wire
xloadp outb out vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xloadn outb out 0 0 sg13_lv_nmos w=0.3u l=0.13u
xwire out 0 cparasitic c=10f

.control
op
let half_in = v(vddh) / 2
let half_out = v(vdd) / 2
set half_in = $&half_in half_out = $&half_out

save v(in) v(out)
tran 0.1n 550n 0 0.1n

* A missed edge keeps its 1 s, so the figure fails instead of going missing.
let out_rise = 1
let out_fall = 1
meas tran out_rise trig v(in) val=$half_in rise=1 targ v(out) val=$half_out rise=1
meas tran out_fall trig v(in) val=$half_in fall=1 targ v(out) val=$half_out fall=1
compose edges values $&out_rise $&out_fall
let delay = vecmax(edges) * 1e9
echo "delay_ns = $&delay"
.endc
.end
