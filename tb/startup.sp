* Joitrim bias start-up: vddh ramp, bias current into node T
.include ip/joitrim_analog.spice

* KLU, as in the fixtures, for the extracted blocks
.options klu

.param ramp_us=1
vh vddh 0 pwl(0 0 {ramp_us*1u} {vddh})
vd vdd 0 {vdd}
vcal calref_s 0 pwl(0 0 {ramp_us*1u} {vddh-2.000})
rref calref_s calref 100
xcw calref 0 cparasitic c=50f $ the calref wire, as joitrim_analog loads it

* loads: the ladder and replica on T, the amplifier's bias input on iamp
xbias i0 iamp ilim calref vdd ok head vok vddh 0 bias_gen
rlim ilim 0 100k
vi0 i0 t 0
xladder t vref 0 0 0 0 0 vdd vdd 0 trim_ladder
xarr 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 t 0 vdd 0 unit_array
xamp vref vref cg iamp vddh 0 reg_amp
ccg cg 0 1p
cok ok 0 10f
chead head 0 10f
cvok vok 0 10f

* The step limit follows the ramp, so the 1 ms run does not crawl at 20 ns steps. The
* settling figure is read to the step limit (0.1 us at most).
.tran 10n {ramp_us*1u+60u} 0 {max(20n, ramp_us*0.1n)} uic

.control
set num_threads=1
option method=gear maxord=1 reltol=1e-4 abstol=1e-10
save i(vi0) v(ok) v(vddh) v(vref)
run
let ibias = i(vi0)
let ok_v = v(ok)
let vddh_v = v(vddh)
let vref_v = v(vref)
wrdata startup.txt ibias ok_v vddh_v vref_v
.endc
.end
