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

vh vddh 0 pwl 0 0 1e-06 3.3 1.5e-06 3.3
vd vdd 0 0
vin in 0 0
* level_up loaded by the comparator clock inputs
xup in clk clkb vdd vddh 0 level_up
xcmp sense calref clk clkb cmp vddh 0 cal_comp
vs sense 0 0
vr calref 0 0
xdn cmp lvcmp vdd 0 level_down
.control
set num_threads=1
tran 4.999999999999999e-10 1.5e-06
meas tran clk_max max v(clk)
meas tran clkb_end find v(clkb) at=1.49e-06
meas tran clk_end find v(clk) at=1.49e-06
meas tran i_end find i(vh) at=1.49e-06
wrdata startup_tt_1e-6.txt v(vddh) v(clk) v(clkb) v(xup.a) v(xup.b)
.endc
.end
