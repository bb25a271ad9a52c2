* joitrim_loop: unit array, drivers, cascode and amplifier
.include unit_array_wiring.spice
.include cascode_wiring.spice

* The sense line reaches the amplifier through sense_out and sense_in, which the top joins,
* so the loop bench can open it.
.subckt joitrim_loop out vref sense_out sense_in iamp ilim t code0 code1 code2 code3 code4 code5
+ run ok vddh vdd vss

xdrv code0 code1 code2 code3 code4 code5 g0 g1 g2 g3 g4 g5 vdd vss code_driver
xarr d0 d1 d2 d3 d4 d5 s0 s1 s2 s3 s4 s5 g0 g1 g2 g3 g4 g5 t srep vdd vss unit_array

* drawn straps of the array and its star join, force and Kelvin sense
xwire d0 d1 d2 d3 d4 d5 s0 s1 s2 s3 s4 s5 srep x sense_out vss unit_array_wiring

xcas guard_drain cascode_source cg run ok ilim vddh vss cascode

* drawn straps of the cascode's 1 mA path
xcaswire out guard_drain cascode_source x cascode_wiring

xamp vref sense_in cg iamp vddh vss reg_amp

* Wire loads outside the array and the cascode, whose own wiring is extracted. They stay
* because the routes they stand for are not drawn yet: the amplifier's output to the
* cascode gate, the force strap and star join, the sense line, node T, and out to the pad.
xcw1 cg vss cparasitic c=100f
xcw2 x vss cparasitic c=20f
xcw3 sense_out vss cparasitic c=30f
xcw4 t vss cparasitic c=20f
xcw5 out vss cparasitic c=200f

.ends joitrim_loop
