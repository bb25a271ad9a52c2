* joitrim_analog: analog top with estimated wire loads
.include joitrim_loop.spice

.subckt joitrim_analog out sense calref trim0 trim1 trim2 trim3 trim4 trim5
+ code0 code1 code2 code3 code4 code5 cmp_clk run cmp bias_ok head_ok vdd_ok run_ok vddh vdd vss

xloop out vref xs xs iamp ilim t code0 code1 code2 code3 code4 code5 run_h ok_h vddh vdd vss joitrim_loop
xbias t iamp ilim calref vdd ok_h head_h vok_h vddh vss bias_gen
xladder t vref trim0 trim1 trim2 trim3 trim4 trim5 vdd vss trim_ladder

* level shifters
xshift_clk cmp_clk clk_h clk_hb vdd vddh vss level_up
xshift_run run run_h run_hb vdd vddh vss level_up
xcomp sense calref clk_h clk_hb cmp_h vddh vss cal_comp
xdown_cmp cmp_h cmp vdd vss level_down
xdown_ok ok_h bias_ok vdd vss level_down
xdown_head head_h head_ok vdd vss level_down
xdown_vok vok_h vdd_ok vdd vss level_down

* The run read-back is taken after the shifter, so it shows that the shifter works at
* this vdd, whatever the rail order.
xdown_run run_h run_ok vdd vss level_down

* wire loads
xcw1 vref vss cparasitic c=20f
xcw2 sense vss cparasitic c=50f
xcw3 calref vss cparasitic c=50f
xcw4 clk_h vss cparasitic c=20f
xcw5 clk_hb vss cparasitic c=20f
xcw6 run_h vss cparasitic c=20f
xcw7 cmp_h vss cparasitic c=10f
xcw8 ok_h vss cparasitic c=10f
xcw9 head_h vss cparasitic c=10f
xcw10 vok_h vss cparasitic c=10f

.ends joitrim_analog
