* Joitrim regulation loop: loop gain opened at the sense line, every code 1 to 63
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
vtrim trim_n 0 0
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

.control
set num_threads=1
* Every operating point here fails Newton from the initial guess and ends in gmin stepping,
* so the first Newton run is skipped (noopiter). The operating points are the same.
option method=gear reltol=1e-4 noopiter
let code = 1
let pm = 0
let worst = 360
let worst_code = 0
let ugf = 0
let phase_unity = 0
let f_unity = 0
let trim = 0
let step = 32
let trial = 0
let gain_low = 0
let gain_min = 0
let regulated = 0
let unregulated = 0
let f_code = 0

* The largest trim whose full scale is at most 1 mA, as the SAR finds it, so the output
* stays inside its compliance at every corner.
alter vcode dc = 63
while step >= 1
  let trial = trim + step
  alter vtrim dc = $&trial
  op
  if -i(vout) <= 1m
    let trim = trial
  end
  let step = floor(step / 2)
end
alter vtrim dc = $&trim
echo "trim = $&trim"

* Each code starts unregulated. A code whose loop gain is under 40 dB at 1 kHz or never
* crosses 0 dB counts as 0 degrees of margin.
while code < 64
  alter vcode dc = $&code
  ac dec 20 1k 1g
  let gain = -v(sense_out) / v(sense_in)
  if code = 1
    wrdata loop_code1.txt gain
  end
  if code = 63
    wrdata loop_code63.txt gain
  end
  let gain_db = vdb(gain)
  let gain_low = gain_db[0]
  let gain_min = vecmin(gain_db)
  let pm = 0
  let f_code = 0
  let regulated = (gain_low ge 40) & (gain_min lt 0)
  if regulated
    meas ac f_unity when vdb(gain)=0 fall=1
    let phase = cph(gain)
    meas ac phase_unity find phase when vdb(gain)=0 fall=1
    let pm = 180 + phase_unity * 180 / pi
    let f_code = f_unity
  else
    let unregulated = unregulated + 1
    echo "unregulated code $&code: $&gain_low dB at 1 kHz, lowest gain $&gain_min dB"
  end
  if pm < worst
    let worst = pm
    let worst_code = code
    let ugf = f_code
  end
  let code = code + 1
end
echo "unregulated_codes = $&unregulated"
echo "worst_code = $&worst_code"
let ugf = ugf / 1e6
echo "ugf_mhz = $&ugf"
let pm = worst
echo "pm_deg = $&pm"
.endc
.end
