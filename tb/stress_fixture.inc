* Fixture for the stress transients: trim 63, code from the parameter code_n
.include ip/joitrim_analog.spice

.param code_n=63
vh vddh 0 {vddh}
vd vdd_s 0 {vdd}
rd vdd_s vdd 0.1
vcal calref 0 {vddh-2.000}

vrun run_s 0 {vdd}
vclk clk_s 0 0
vtrim trim_s 0 {vdd}
vc0 c0_s 0 {vdd*(floor(code_n/1)-2*floor(code_n/2))}
vc1 c1_s 0 {vdd*(floor(code_n/2)-2*floor(code_n/4))}
vc2 c2_s 0 {vdd*(floor(code_n/4)-2*floor(code_n/8))}
vc3 c3_s 0 {vdd*(floor(code_n/8)-2*floor(code_n/16))}
vc4 c4_s 0 {vdd*(floor(code_n/16)-2*floor(code_n/32))}
vc5 c5_s 0 {vdd*(floor(code_n/32)-2*floor(code_n/64))}
rrun run_s run 1k
rclk clk_s clk 1k
rtrim trim_s trim 1k
rc0 c0_s c0 1k
rc1 c1_s c1 1k
rc2 c2_s c2 1k
rc3 c3_s c3 1k
rc4 c4_s c4 1k
rc5 c5_s c5 1k

xip out sense calref trim trim trim trim trim trim c0 c1 c2 c3 c4 c5 clk run cmp bias_ok vddh vdd 0 joitrim_analog
rsense vddh sense 2.00k
ccmp cmp 0 5f
cok bias_ok 0 5f

* matrix switch between out and the electrode, gate drive floating on out
.subckt matrix_switch drain source control
xsw drain gate source source sg13_hv_nmos w=200u l=0.45u ng=20
egate gate source control 0 1
.ends matrix_switch
