* Fixture for the benches with a DC trim search
.include ip/joitrim_analog.spice

vh vddh 0 {vddh}
vd vdd 0 {vdd}
vcal calref 0 {vddh-2.000}

* calibration resistor on its own source, so the sunk current stays out of vh
vload vload 0 {vddh}
rcal vload out 2.00k
rforce out force 1e12
vforce force 0 1.0

vrun run_s 0 {vdd}
vclk clk_s 0 0
vt0 t0_s 0 0
vt1 t1_s 0 0
vt2 t2_s 0 0
vt3 t3_s 0 0
vt4 t4_s 0 0
vt5 t5_s 0 0
vc0 c0_s 0 {vdd}
vc1 c1_s 0 {vdd}
vc2 c2_s 0 {vdd}
vc3 c3_s 0 {vdd}
vc4 c4_s 0 {vdd}
vc5 c5_s 0 {vdd}
rrun run_s run 1k
rclk clk_s clk 1k
rt0 t0_s t0 1k
rt1 t1_s t1 1k
rt2 t2_s t2 1k
rt3 t3_s t3 1k
rt4 t4_s t4 1k
rt5 t5_s t5 1k
rc0 c0_s c0 1k
rc1 c1_s c1 1k
rc2 c2_s c2 1k
rc3 c3_s c3 1k
rc4 c4_s c4 1k
rc5 c5_s c5 1k

xip out out calref t0 t1 t2 t3 t4 t5 c0 c1 c2 c3 c4 c5 clk run cmp bias_ok vddh vdd 0 joitrim_analog
ccmp cmp 0 5f
cok bias_ok 0 5f
