* Joitrim calibration steps: sense after the trim steps of a range check and search, code 63
.include tb/dc_fixture.inc

.control
set num_threads=1
option method=gear reltol=1e-4

* DC values of sense at each trim of the sequence, the settling targets
let final63 = 0
let final0 = 0
let final32 = 0
let final33 = 0
let final16 = 0
let threshold = 0
alter vtrim dc = 63
op
let final63 = v(out)
alter vtrim dc = 0
op
let final0 = v(out)
alter vtrim dc = 32
op
let final32 = v(out)
alter vtrim dc = 33
op
let final33 = v(out)
alter vtrim dc = 16
op
let final16 = v(out)
let threshold = v(calref)
wrdata calstep_final.txt final63 final0 final32 final33 final16 threshold

* The range check (trim 63, then 0, 1 us each) and the first search trials (32, 33, 16,
* 3 us each), from code 0 as the settle wait leaves it: code 63 and trim 63 together at 1 us.
alter @vcode[pwl] = [ 0 0 1u 0 1.001u 63 ]
alter @vtrim[pwl] = [ 0 63 2u 63 2.001u 0 3u 0 3.001u 32 6u 32 6.001u 33 9u 33 9.001u 16 ]
save v(out)
tran 2n 12u 0 5n
let sense = v(out)
wrdata calstep.txt sense
.endc
.end
