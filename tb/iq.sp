* Joitrim quiescent current: full scale on the calibration resistor, comparator clocked at 1 MHz
.include tb/dc_fixture.inc

.control
let vlogic = @vd[dc]
.include tb/trim_search.inc

alter rcal = 2.00k
alter rforce = 1e12
alter @vclk[pulse] = [ 0 $&vlogic 0.5u 1n 1n 0.5u 1u ]
save i(vh) i(vd)
option reltol=1e-3
tran 5n 12u 0 10n
meas tran ih_avg avg i(vh) from=2u to=12u
meas tran il_avg avg i(vd) from=2u to=12u
let iq = -(ih_avg + il_avg) * 1e6
echo "iq_ua = $&iq"
.endc
.end
