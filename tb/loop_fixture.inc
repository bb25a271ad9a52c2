* Fixture of the regulation loop benches: loop opened at the sense line, Vref from the ladder
.include ip/joitrim_analog.spice
.include tb/decoder.inc

* KLU, as in the fixtures, for the extracted blocks
.options klu

vh vddh 0 {vddh}
vd vdd 0 {vdd}

* output into the electrode's 1 kohm, its capacitor charged to 0.5 V as in mid-phase
vout outs 0 {vddh-0.5}
rout outs out 1k

* Vref from the ladder, at the trim found below
xbias t iamp ilim calref vdd ok head vok vddh 0 bias_gen
vcal calref_s 0 {vddh-2.000}
rref calref_s calref 100
xladder t vref t0 t1 t2 t3 t4 t5 vdd 0 trim_ladder
vtrim trim_n 0 {loop_trim}
xtrim trim_n t0 t1 t2 t3 t4 t5 decoder level={vdd}

vrun run_s 0 {vddh}
rrun run_s run_h 1k
vcode code_n 0 63
xcode code_n c0 c1 c2 c3 c4 c5 decoder level={vdd}

* probe: closed at DC through 1 GH, driven at AC through 1 F
xloop out vref sense_out sense_in iamp ilim t c0 c1 c2 c3 c4 c5 run_h ok vddh vdd 0 joitrim_loop
lprobe sense_out sense_in 1g
cprobe sense_in inj 1
vinj inj 0 dc 0 ac 1
