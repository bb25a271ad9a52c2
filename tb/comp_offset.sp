* Calibration comparator input offset at 1.3 V common mode, clocked by bench sources
.param cm=1.3

vh vddh 0 {vddh}

* clock at vddh levels through 1 kohm with 1.5 ns edges: clkb low evaluates for 200 ns,
* then resets for 500 ns as at the 1 MHz cmp_clk
vclkb clkb_s 0 pulse({vddh} 0 40n 1.5n 1.5n 200n 700n)
vclk clk_s 0 pulse(0 {vddh} 40n 1.5n 1.5n 200n 700n)
rclkb clkb_s clkb 1k
rclk clk_s clk 1k

* calref behind 100 ohm at the common mode, sense behind 2 kohm above it
vref ref_s 0 {cm}
rref ref_s calref 100
vsense sense_s ref_s dc 0.05
rsense sense_s sense 2k

xcmp sense calref clk clkb cmp vddh 0 cal_comp

* one gate of level_down on cmp
cload cmp 0 5f

* wire loads as in the analog top
xcw1 sense 0 cparasitic c=50f
xcw2 calref 0 cparasitic c=50f
xcw3 clk 0 cparasitic c=20f
xcw4 clkb 0 cparasitic c=20f
xcw5 cmp 0 cparasitic c=10f

.control
set num_threads=1

* At reltol 1e-4 about one run in thirty stopped with "timestep too small" when cmp
* flipped late in a decision. reltol 1e-5 ran every sample through, and trtol 10 saves
* steps there while moving no trip point by more than 0.12 mV (trtol 20 stopped once).
option method=gear reltol=1e-5 trtol=10
save v(cmp)
let top = @vh[dc]

* The comparator is clocked without a break, and the transient stops at the end of each
* evaluation to read cmp and set the overdrive (sense minus calref) of the next decision.
* cmp is 1 below the trip point, and the latch's state before a decision shifts the trip
* point a little, so we keep one bracket for each state (inputs that gave 1 below, inputs
* that gave 0 above) and bisect the bracket of the state the comparator is in, until both
* are 0.25 mV wide. The two trip points lie well within 2 mV of each other, so a result
* in one state also bounds the other's bracket to 2 mV beyond it. The first decision, and
* any whose state's bracket is already closed, sets the state with 50 mV instead.
let low = vector(2)
let high = vector(2)
let ones = vector(2)
let zeros = vector(2)
let low[0] = -16m
let low[1] = -16m
let high[0] = 16m
let high[1] = 16m
let ones[0] = 0
let ones[1] = 0
let zeros[0] = 0
let zeros[1] = 0
let state = -1
let trial = 50m
let decision = 0
let searching = 1
let failed = 0
while decision < 40 & searching > 0
  let finish = 40n + 700n * decision + 180n
  delete all
  stop when time > $&finish
  if decision = 0
    tran 50n 30u
  else
    resume
  end

  * an undecided latch fails the row
  let level = v(cmp)[length(v(cmp)) - 1] / top
  if level < 0.9 & level > 0.1
    let failed = 1
  end
  let result = level gt 0.5

  * narrow this state's bracket, and bound the other's
  if state >= 0 & abs(trial) < 40m
    let other = 1 - state
    if result
      let low[state] = trial
      let ones[state] = ones[state] + 1
      if low[other] < trial - 2m
        let low[other] = trial - 2m
      end
    else
      let high[state] = trial
      let zeros[state] = zeros[state] + 1
      if high[other] > trial + 2m
        let high[other] = trial + 2m
      end
    end
    echo "trial $&state $&trial $&level"
  end
  let state = result
  let decision = decision + 1

  * next overdrive
  let searching = 0
  if high[0] - low[0] > 0.26m | high[1] - low[1] > 0.26m
    let searching = 1
  end
  if high[state] - low[state] > 0.26m
    let trial = (low[state] + high[state]) / 2
  else
    let trial = 50m - 100m * (1 - state)
  end
  alter @vsense[dc] = trial
end

* the trip point farther from zero; a bracket that closed on one answer only has its trip
* point outside the +-16 mV searched, and a search that did not end fails the row
let offset = 0
let side = 0
while side < 2
  let trip = (low[side] + high[side]) / 2
  if ones[side] = 0
    let trip = -99m
  end
  if zeros[side] = 0
    let trip = 99m
  end
  if abs(trip) > abs(offset)
    let offset = trip
  end
  let side = side + 1
end
if failed > 0 | searching > 0
  let offset = 99m
end
let offset_mv = offset * 1e3
echo "decisions $&decision"
echo "offset_mv = $&offset_mv"
.endc
.end
