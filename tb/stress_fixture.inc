* Fixture for the stress transients: trim 63, code from the parameter code_n
.include ip/joitrim_analog.spice
.include tb/decoder.inc

* KLU solves the extracted blocks several times faster than the sparse solver (8 against
* more than 28 minutes for the coverage sweep at tt).
.options klu

.param code_n=63
vh vddh 0 {vddh}
vd vdd_s 0 {vdd}
rd vdd_s vdd 0.1
vcal calref_s 0 {vddh-2.000}
rref calref_s calref 100

vrun run_s 0 {vdd}
vclk clk_s 0 0
vtrim trim_s 0 {vdd}
rrun run_s run 1k
rclk clk_s clk 1k
rtrim trim_s trim 1k
vcode code_n 0 {code_n}
xcode code_n c0 c1 c2 c3 c4 c5 decoder level={vdd}

xip out sense calref trim trim trim trim trim trim c0 c1 c2 c3 c4 c5 clk run cmp bias_ok head_ok vdd_ok run_ok
+ vddh vdd 0 joitrim_analog
rsense vddh sense 2.00k
ccmp cmp 0 5f
cok bias_ok 0 5f
chead head_ok 0 5f
cvok vdd_ok 0 5f
crun run_ok 0 5f

* matrix switch between out and the electrode, gate drive floating on out
.subckt matrix_switch drain source control
xsw drain gate source source sg13_hv_nmos w=200u l=0.45u ng=20
egate gate source control 0 1
.ends matrix_switch
