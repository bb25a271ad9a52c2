* Joitrim calibration comparator: input offset and decision time, clocked through level_up
.param cm=1.3

vh vddh 0 {vddh}
vd vdd 0 {vdd}

* cmp_clk at 1 MHz through 1 kohm, rising at 0.5 us and 1.5 us
vclk clk_s 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
rclk clk_s cmp_clk 1k
cclk cmp_clk 0 5f
xup cmp_clk clk clkb vdd vddh 0 level_up

* calref behind 100 ohm at the common mode, sense behind 2 kohm above it
vref ref_s 0 {cm}
rref ref_s calref 100
vsense sense_s ref_s pwl(0 0 1u 0 1.01u 0)
rsense sense_s sense 2k

xcmp sense calref clk clkb cmp vddh 0 cal_comp

* read back into one lv gate of the controller
xdown cmp cmp_lv vdd 0 level_down
xloadp cmp_lvb cmp_lv vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xloadn cmp_lvb cmp_lv 0 0 sg13_lv_nmos w=0.3u l=0.13u
cload cmp_lv 0 5f

* wire loads as in the analog top
xcw1 sense 0 cparasitic c=50f
xcw2 calref 0 cparasitic c=50f
xcw3 clk 0 cparasitic c=20f
xcw4 clkb 0 cparasitic c=20f
xcw5 cmp 0 cparasitic c=10f

.control
set num_threads=1

* At reltol 1e-4 about one transient in a hundred stopped with "timestep too small"
* while the latch regenerated, so the comparator runs at 1e-5.
option method=gear reltol=1e-5
save v(clkb) v(cmp)
shell rm -f comparator_trials.txt comparator_decision.txt
let half = @vh[dc] / 2

* Each trial runs two decisions from a fresh start. The first, at 0.5 us, puts
* cmp in a known state with 50 mV of overdrive, and the second, at 1.5 us, sees
* the trial's overdrive (sense minus calref). The latch's state shifts the trip
* point a little, so we search it from either state.
let reach = 0.024
foreach start 0.05 -0.05
  let low = -reach
  let high = reach
  let step = 0
  while step < 12
    if step = 0
      let trial = low
    else
      if step = 1
        let trial = high
      else
        let trial = (low + high) / 2
      end
    end
    alter @vsense[pwl] = [ 0 $start 1u $start 1.01u $&trial ]
    tran 5n 2u
    meas tran level find v(cmp) at=1.95u
    let share = level / @vh[dc]
    echo "$start $&trial $&share" >> comparator_trials.txt
    if step > 1
      if level > half
        let low = trial
      else
        let high = trial
      end
    end
    let step = step + 1
  end

  * decision at 1 mV beyond the trip point, towards the other state
  if $start > 0
    let trial = (low + high) / 2 - 1m
  else
    let trial = (low + high) / 2 + 1m
  end
  alter @vsense[pwl] = [ 0 $start 1u $start 1.01u $&trial ]
  tran 5n 2u
  meas tran level find v(cmp) at=1.95u
  let share = level / @vh[dc]
  meas tran delay trig v(clkb) val=$&half fall=2 targ v(cmp) val=$&half cross=1 td=1.4u
  echo "$start $&trial $&share $&delay" >> comparator_decision.txt
end
.endc
.end
