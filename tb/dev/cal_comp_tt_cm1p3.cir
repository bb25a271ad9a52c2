* corner tt
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include /work/main/ip/cal_comp.spice
.include /work/main/ip/level_up.spice
.include /work/main/ip/level_down.spice
.temp 27
.option num_threads=1 method=gear reltol=1e-4
.param vdd_nom=1.2 vddh_nom=3.3

vh vddh 0 3.3
vd vdd 0 1.2

* clock through 1 kohm, 100 ps edges
vck ck_src 0 pulse 0 1.2 0.5u 100p 100p 0.5u 1u
rck ck_src ck 1k
xup ck clk clkb vdd vddh 0 level_up

* inputs: sense is the Kelvin tap behind 2 kohm, calref through 1 kohm
vsen sen_src 0 pwl 0.0000e+00 1.299000 1.0000e-06 1.299000 1.0001e-06 1.301000 2.0000e-06 1.301000 2.0001e-06 1.299000 3.0000e-06 1.299000 3.0001e-06 1.301000 4.0000e-06 1.301000
rsen sen_src sense 2k
vref ref_src 0 1.3
rref ref_src calref 1k
xcmp sense calref clk clkb cmp vddh 0 cal_comp

* controller input load
xdn cmp lvcmp vdd 0 level_down
cload lvcmp 0 10f
xldp lvb lvcmp vdd vdd sg13_lv_pmos w=1u l=0.13u
xldn lvb lvcmp vss 0 sg13_lv_nmos w=0.5u l=0.13u
vss vss 0 0

.control
set num_threads=1
tran 20p 4.4u
let vm = 3.3/2
let lm = 1.2/2
meas tran up_rise trig v(ck) val=0.6 rise=1 targ v(clk) val=1.65 rise=1
meas tran up_fall trig v(ck) val=0.6 fall=1 targ v(clk) val=1.65 fall=1
meas tran upb_fall trig v(ck) val=0.6 rise=1 targ v(clkb) val=1.65 fall=1
meas tran upb_rise trig v(ck) val=0.6 fall=1 targ v(clkb) val=1.65 rise=1
meas tran dec2 trig v(clk) val=1.65 rise=2 targ v(cmp) val=1.65 fall=1
meas tran dec3 trig v(clk) val=1.65 rise=3 targ v(cmp) val=1.65 rise=1 td=2u
meas tran dec4 trig v(clk) val=1.65 rise=4 targ v(cmp) val=1.65 fall=1 td=3u
meas tran dn_fall trig v(cmp) val=1.65 fall=1 targ v(lvcmp) val=0.6 fall=1
meas tran dn_rise trig v(cmp) val=1.65 rise=1 td=2u targ v(lvcmp) val=0.6 rise=1 td=2u
meas tran cmp1 find v(lvcmp) at=1.45u
meas tran cmp2 find v(lvcmp) at=2.45u
meas tran cmp3 find v(lvcmp) at=3.45u
meas tran cmp4 find v(lvcmp) at=4.35u
meas tran ih_hold avg i(vh) from=0.9u to=0.99u
meas tran ih_idle avg i(vh) from=1.3u to=1.45u
meas tran id_idle avg i(vd) from=1.3u to=1.45u
meas tran cmp_min2 min v(cmp) from=2.5u to=3.0u
meas tran cmp_max3 max v(cmp) from=3.5u to=4.0u
wrdata comp_tt_1.3_0.001_2k.txt v(clk) v(clkb) v(cmp) v(xcmp.outp) v(xcmp.outn) v(lvcmp) v(sense) v(calref) v(xcmp.p) v(xcmp.q) v(xcmp.tail)
.endc
.end
