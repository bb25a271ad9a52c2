* Joitrim level_up switching delay, drawn block loaded as in the analog top
vh vddh 0 {vddh}
vd vdd 0 {vdd}

* cmp_clk from the controller through 1 kohm with 1 ns edges, rising at 50 ns and falling at 300 ns
vin in_s 0 pulse(0 {vdd} 50n 1n 1n 249n 500n)
rin in_s in 1k
cin in 0 5f

xdut in out outb vdd vddh 0 level_up

* outb is the comparator's clkb: its tail and four reset gates, sized as in ip/cal_comp.spice.
* No device of the comparator takes clk, so out carries only its wire.
xtail vddh outb vddh vddh sg13_hv_pmos w=1u l=8u
xreset1 0 outb 0 0 sg13_hv_nmos w=1u l=0.45u
xreset2 0 outb 0 0 sg13_hv_nmos w=1u l=0.45u
xreset3 0 outb 0 0 sg13_hv_nmos w=1u l=0.45u
xreset4 0 outb 0 0 sg13_hv_nmos w=1u l=0.45u
xwire_out out 0 cparasitic c=20f
xwire_outb outb 0 cparasitic c=20f

.control
op
let half_in = v(vdd) / 2
let half_out = v(vddh) / 2
set half_in = $&half_in half_out = $&half_out

save v(in) v(out) v(outb)
tran 0.1n 550n 0 0.1n

* A missed edge keeps its 1 s, so the figure fails instead of going missing.
let out_rise = 1
let out_fall = 1
let outb_fall = 1
let outb_rise = 1
meas tran out_rise trig v(in) val=$half_in rise=1 targ v(out) val=$half_out rise=1
meas tran out_fall trig v(in) val=$half_in fall=1 targ v(out) val=$half_out fall=1
meas tran outb_fall trig v(in) val=$half_in rise=1 targ v(outb) val=$half_out fall=1
meas tran outb_rise trig v(in) val=$half_in fall=1 targ v(outb) val=$half_out rise=1
compose edges values $&out_rise $&out_fall $&outb_fall $&outb_rise
let delay = vecmax(edges) * 1e9
echo "delay_ns = $&delay"
.endc
.end
