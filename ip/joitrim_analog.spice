* joitrim_analog: analog top with estimated wire loads and array wiring

* Regulation loop: the array, its wiring, the drivers, the cascode and the amplifier.
* The sense line reaches the amplifier through sense_out and sense_in, which the top joins,
* so the loop bench can open it.
.subckt joitrim_loop out vref sense_out sense_in iamp ilim t code0 code1 code2 code3 code4 code5
+ run_b vddh vdd vss

xdrv code0 code1 code2 code3 code4 code5 g0 g1 g2 g3 g4 g5 vdd vss code_driver
xarr d0 d1 d2 d3 d4 d5 s0 s1 s2 s3 s4 s5 g0 g1 g2 g3 g4 g5 t srep vdd vss unit_array

* Star straps, widths scaled with bit weight so every branch drops 0.25% at full scale.
* Values are estimated from the planned 8x8 floorplan (Metal2, about 60 um per branch).
xwd0 d0 xc Rparasitic r=32
xwd1 d1 xc Rparasitic r=16
xwd2 d2 xc Rparasitic r=8
xwd3 d3 xc Rparasitic r=4
xwd4 d4 xc Rparasitic r=2
xwd5 d5 xc Rparasitic r=1
xws0 s0 sstar Rparasitic r=32
xws1 s1 sstar Rparasitic r=16
xws2 s2 sstar Rparasitic r=8
xws3 s3 sstar Rparasitic r=4
xws4 s4 sstar Rparasitic r=2
xws5 s5 sstar Rparasitic r=1
xwsr srep sstar Rparasitic r=32

* shared source return and the force strap to the cascode
xwgnd sstar vss Rparasitic r=1
xwforce x xc Rparasitic r=0.5

* Kelvin sense from the centroid
xwsense xc sense_out Rparasitic r=20

xcas out x cg run_b ilim vddh vss cascode
xamp vref sense_in cg iamp vddh vss reg_amp

* wire loads
xcw1 cg vss cparasitic c=100f
xcw2 xc vss cparasitic c=150f
xcw3 sense_out vss cparasitic c=30f
xcw4 t vss cparasitic c=20f
xcw5 out vss cparasitic c=200f

.ends joitrim_loop


.subckt joitrim_analog out sense calref trim0 trim1 trim2 trim3 trim4 trim5
+ code0 code1 code2 code3 code4 code5 cmp_clk run cmp bias_ok vddh vdd vss

xloop out vref xs xs iamp ilim t code0 code1 code2 code3 code4 code5 run_b vddh vdd vss joitrim_loop
xbias t iamp ilim calref ok_h vddh vss bias_gen
xladder t vref trim0 trim1 trim2 trim3 trim4 trim5 vdd vss trim_ladder

xshift_clk cmp_clk clk_h clk_hb vdd vddh vss level_up
xshift_run run run_h run_b vdd vddh vss level_up
xcomp sense calref clk_h clk_hb cmp_h vddh vss cal_comp
xdown_cmp cmp_h cmp vdd vss level_down
xdown_ok ok_h bias_ok vdd vss level_down

* wire loads
xcw1 vref vss cparasitic c=20f
xcw2 sense vss cparasitic c=50f
xcw3 calref vss cparasitic c=50f
xcw4 clk_h vss cparasitic c=20f
xcw5 clk_hb vss cparasitic c=20f
xcw6 run_b vss cparasitic c=20f
xcw7 cmp_h vss cparasitic c=10f
xcw8 ok_h vss cparasitic c=10f

.ends joitrim_analog
