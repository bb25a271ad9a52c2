* reg_amp loop bench: loop gain at codes 1 and 63, code and Vref steps, open-loop slew
.include ip/reg_amp.spice

* Three copies of the regulation loop: one opened at inn for AC, one closed for the
* steps, one driven open-loop for slew and swing. Each has its own vddh source.

* loop probe, opened at inn
vh_ac vddh_ac 0 {vddh}
ib_ac ibias_ac 0 5u
vref_ac ref_ac 0 0.2
rref_ac ref_ac inp_ac 60k
cref_ac inp_ac 0 4p
xamp_ac inp_ac inn_ac out_ac ibias_ac vddh_ac 0 reg_amp
cw_ac out_ac 0 100f
vd_ac drain_ac 0 1.0
xcas_ac drain_ac out_ac x_ac 0 sg13_hv_nmos w=200u l=0.45u ng=20
rdac_ac x_ac 0 12.6k
cx_ac x_ac 0 0.5p
lprobe x_ac inn_ac 1g
cprobe inn_ac inj 1
vinj inj 0 dc 0 ac 1

* closed loop, code 0 to 63 at 1 us, Vref 0.2 to 0.15 V at 6 us and to 0.25 V at 12 us
vh_st vddh_st 0 {vddh}
ib_st ibias_st 0 5u
vref_st ref_st 0 pwl(0 0.2 6u 0.2 6.0001u 0.15 12u 0.15 12.0001u 0.25)
rref_st ref_st inp_st 60k
cref_st inp_st 0 4p
xamp_st inp_st x_st out_st ibias_st vddh_st 0 reg_amp
cw_st out_st 0 100f
vd_st drain_st 0 1.0
xcas_st drain_st out_st x_st 0 sg13_hv_nmos w=200u l=0.45u ng=20
cx_st x_st 0 0.5p
* The DAC is a conductance stepped from 1 nS (code 0) to 5 mS (code 63) in 100 ps.
vgdac gdac 0 pwl(0 1e-9 1u 1e-9 1.0001u 5e-3)
bdac x_st 0 i=v(x_st)*v(gdac)

* open loop at code 1, inn 200 mV either side of inp through 1k
vh_ol vddh_ol 0 {vddh}
ib_ol ibias_ol 0 5u
vref_ol ref_ol 0 0.2
rref_ol ref_ol inp_ol 60k
cref_ol inp_ol 0 4p
vn_ol drive_ol 0 pwl(0 0.4 2u 0.4 2.0001u 0.0 6u 0.0 6.0001u 0.4)
rn_ol drive_ol inn_ol 1k
xamp_ol inp_ol inn_ol out_ol ibias_ol vddh_ol 0 reg_amp
cw_ol out_ol 0 100f
vd_ol drain_ol 0 1.0
xcas_ol drain_ol out_ol x_ol 0 sg13_hv_nmos w=200u l=0.45u ng=20
rdac_ol x_ol 0 12.6k
cx_ol x_ol 0 0.5p

.control
set num_threads=1
option method=gear reltol=1e-4

* supply current, bias branches included
op
let iq_ua = -i(vh_ac)*1e6
echo "iq_ua = $&iq_ua"

* loop gain at code 1 and code 63
ac dec 40 1 1g
let tloop = -v(x_ac)/v(inn_ac)
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
meas ac a0_code1_db find vdb(out_ac) at=1
meas ac t0_code1_db find tdb at=1
meas ac ugb_code1_hz when tdb=0
meas ac ph_code1 find tph when tdb=0
let pm_code1_deg = 180 + ph_code1
let ugb_code1_mhz = ugb_code1_hz/1e6
set pm1 = $&pm_code1_deg
set ugb1 = $&ugb_code1_mhz
set a01 = $&a0_code1_db
alter rdac_ac = 200
ac dec 40 1 1g
let tloop = -v(x_ac)/v(inn_ac)
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
meas ac a0_code63_db find vdb(out_ac) at=1
meas ac t0_code63_db find tdb at=1
meas ac ugb_code63_hz when tdb=0
meas ac ph_code63 find tph when tdb=0
let pm_code63_deg = 180 + ph_code63
let ugb_code63_mhz = ugb_code63_hz/1e6
let pm_deg = min($pm1, pm_code63_deg)
let a0_db = min($a01, a0_code63_db)
echo "pm_code1_deg = $pm1"
echo "pm_code63_deg = $&pm_code63_deg"
echo "pm_deg = $&pm_deg"
echo "ugb_code1_mhz = $ugb1"
echo "ugb_code63_mhz = $&ugb_code63_mhz"
echo "a0_db = $&a0_db"

* steps and slew
tran 1n 18u 0 2n
let isink = -i(vd_st)
meas tran i63 find isink at=5.9u
let band = abs(isink - i63)/i63
meas tran t_code_in when band=0.01 cross=last from=1u to=5.9u
let settle_us = (t_code_in - 1u)*1e6
echo "settle_us = $&settle_us"
meas tran x_peak max v(x_st) from=1u to=5.9u
meas tran i_low find isink at=11.9u
meas tran i_high find isink at=17.9u
let band_ref = abs(isink - i_high)/(i_high - i_low)
meas tran t_ref_in when band_ref=0.01 cross=last from=12u to=17.9u
let vref_settle_us = (t_ref_in - 12u)*1e6
echo "vref_settle_us = $&vref_settle_us"
meas tran out_low min v(out_ol) from=0 to=2u
meas tran out_high max v(out_ol) from=2u to=6u
meas tran t_rise_a when v(out_ol)=0.6 rise=1
meas tran t_rise_b when v(out_ol)=1.6 rise=1
meas tran t_fall_a when v(out_ol)=1.6 fall=1
meas tran t_fall_b when v(out_ol)=0.6 fall=1
let slew_rise_v_us = 1/(t_rise_b - t_rise_a)/1e6
let slew_fall_v_us = 1/(t_fall_b - t_fall_a)/1e6
echo "slew_rise_v_us = $&slew_rise_v_us"
echo "slew_fall_v_us = $&slew_fall_v_us"
.endc

.end
