* Fixture for the benches with a DC trim search
.include ip/joitrim_analog.spice

* KLU solves the extracted blocks several times faster than the sparse solver (8 against
* more than 28 minutes for the coverage sweep at tt).
.options klu
.include tb/decoder.inc

vh vddh 0 {vddh}
vd vdd 0 {vdd}
vcal calref_s 0 {vddh-2.000}
rref calref_s calref 100

* calibration resistor on its own source, so the sunk current stays out of vh
vload vload 0 {vddh}
rcal vload out 2.00k
rforce out force 1e12
vforce force 0 1.0

vrun run_s 0 {vdd}
vclk clk_s 0 0
rrun run_s run 1k
rclk clk_s clk 1k

* trim and code as numbers
vtrim trim_n 0 0
xtrim trim_n t0 t1 t2 t3 t4 t5 decoder level={vdd}
vcode code_n 0 63
xcode code_n c0 c1 c2 c3 c4 c5 decoder level={vdd}

xip out out calref t0 t1 t2 t3 t4 t5 c0 c1 c2 c3 c4 c5 clk run cmp bias_ok head_ok vdd_ok run_ok
+ vddh vdd 0 joitrim_analog
ccmp cmp 0 5f
cok bias_ok 0 5f
chead head_ok 0 5f
cvok vdd_ok 0 5f
crun run_ok 0 5f
