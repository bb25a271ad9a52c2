* Fixture for the benches with a DC trim search
.include ip/joitrim_analog.spice
.include tb/code_source.inc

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

* trim as a number, each bit decoded to a logic level
vtrim trim_n 0 0
btrim0 t0_s 0 v = {vdd} * (floor(v(trim_n) / 1 + 0.5e-3) - 2 * floor(v(trim_n) / 2 + 0.5e-3))
btrim1 t1_s 0 v = {vdd} * (floor(v(trim_n) / 2 + 0.5e-3) - 2 * floor(v(trim_n) / 4 + 0.5e-3))
btrim2 t2_s 0 v = {vdd} * (floor(v(trim_n) / 4 + 0.5e-3) - 2 * floor(v(trim_n) / 8 + 0.5e-3))
btrim3 t3_s 0 v = {vdd} * (floor(v(trim_n) / 8 + 0.5e-3) - 2 * floor(v(trim_n) / 16 + 0.5e-3))
btrim4 t4_s 0 v = {vdd} * (floor(v(trim_n) / 16 + 0.5e-3) - 2 * floor(v(trim_n) / 32 + 0.5e-3))
btrim5 t5_s 0 v = {vdd} * (floor(v(trim_n) / 32 + 0.5e-3) - 2 * floor(v(trim_n) / 64 + 0.5e-3))

rrun run_s run 1k
rclk clk_s clk 1k
rt0 t0_s t0 1k
rt1 t1_s t1 1k
rt2 t2_s t2 1k
rt3 t3_s t3 1k
rt4 t4_s t4 1k
rt5 t5_s t5 1k

xip out out calref t0 t1 t2 t3 t4 t5 c0 c1 c2 c3 c4 c5 clk run cmp bias_ok vddh vdd 0 joitrim_analog
ccmp cmp 0 5f
cok bias_ok 0 5f
