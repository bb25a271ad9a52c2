# Joitrim

Joitrim is a self-calibrating 6-bit current sink with a 1.000 mA full scale, for an
implantable neuromuscular stimulator on IHP SG13G2. Its DAC is 63 sg13_lv unit transistors
in deep triode whose gates are driven straight from the 1.2 V rail, so each conducting unit
is a switched resistor. A folded-cascode amplifier on the 3.3 V rail holds their common
drain X at Vref through an sg13_hv cascode, and an hv guard device above the cascode takes
the electrode's voltage. At every power-up a StrongARM comparator and a SystemVerilog SAR
trim Vref along a 64-tap rppd ladder until full scale matches a 2.00 kohm resistor against
a reference 2.000 V below the rail.

```
 vddh ──2.00k (bench)──┬── sense ──────────────┐
 electrode (bench) ────┤                       │  calref = vddh - 2.000 V
                      out                 ┌────┴─────┐
                 ┌─────┴──────┐  guard    │ cal_comp │ StrongARM, hv, pMOS inputs
  reg_amp ──────►│  cascode   │           └────┬─────┘
  (+) vref       │ limiter,   │  level_up ▲ run│▼ level_down (cmp, bias_ok, head_ok,
  (-) X sense    │ run and ok │     cmp_clk    │              vdd_ok, run_ok)
                 └─────┬──────┘         ┌──────┴────────┐
                       X                │ joitrim_ctrl  │ SAR, SystemVerilog
               ┌───────┴──────────┐     │ clk rst_n     │──► cal_done, cal_fail
 code_driver ─►│ unit_array 63    │     └──┬─────────┬──┘
   (1.2 V)     │ + replica, dummy │    trim[5:0]  code_dac[5:0]
               └───────┬──────────┘
                      vss
 bias_gen (Vgs/R) ──► I_0 ──► node T = ladder top ‖ replica unit ──► taps ──► vref
```

Vref tracks the units. The bias current I_0 flows into node T, the top of the ladder in
parallel with a replica unit whose gate is on vdd, so every tap is a fixed fraction of
I_0/G_replica. Supply, threshold and mobility cancel in G_unit/G_replica, and calibration
only has to cover the spread of I_0 = Vgs/R and the mismatch of the reference path.

## Results

The figures come from the `signoff run signoff/joitrim.toml` that `.ci/run` made on a
clean clone of commit 5fcb2f3 (26 of 30 rows met, the other four listed as pending), with
the unit array drawn and extracted (`build/gds/unit_array.gds`, its straps in
`ip/unit_array_wiring.spice`) and every other block simulated as its schematic with
estimated wire loads. The sign-off tool labels such rows "met on the schematic", because
not every block is drawn. Each row names its bench in `tb/`. Rows with mismatch give the
worst of 30 samples at each corner.

| row | figure | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|---|
| function_tt, function | charge error of each 100 us phase | ±2.5% | -1.03, -1.02% | -0.66, -0.65% | -0.81, -0.78% | sink |
| fs_error | full-scale error after calibration | ±2.5% | -0.91% | -0.52% | -0.78% | sink |
| calibration_time | reset release to cal_done | ≤ 100 us | 81.5 us | 81.5 us | 81.5 us | sink |
| | calibrated trim | | 33 | 36 | 30 | sink |
| dnl | largest DNL, 30 samples | ≤ 0.5 LSB | 0.085 LSB | 0.088 LSB | 0.085 LSB | linearity |
| inl | largest INL, 30 samples | ≤ 0.75 LSB | 0.055 LSB | 0.053 LSB | 0.056 LSB | linearity |
| compliance | I(0.6 V)/I(2.0 V) - 1 | ≤ 1% | 0.0061% | 0.0045% | 0.0061% | compliance |
| output_resistance | at full scale, 1.0 V | ≥ 5 Mohm | 29.3 Mohm | 28.3 Mohm | 27.7 Mohm | rout |
| phase_margin | least over codes 1 to 63 | ≥ 55 deg | 70.7 deg | 72.1 deg | 68.8 deg | loop |
| settling | code 0 to 63, within 1% | ≤ 2 us | 0.27 us | 0.27 us | 0.24 us | step |
| quiescent | vddh plus vdd, sunk current excluded | ≤ 300 uA | 164 uA | | | iq |
| bias_startup | after a 1 us and a 1 ms vddh ramp | ≤ 20 us | 0 us | 0 us | 0 us | startup |
| logic_bench, logic_reset | testbench failures, unknown outputs | 0 | 0, 0 | | | logic |
| trim_coverage | spare taps at the SAR's trim, 30 samples | ≥ 4 | 28 | 25 | 29 | trim |
| calibrated_error | full-scale error at the SAR's trim, ideal comparator, 30 samples | ±2.5% | -1.13% | -1.08% | -1.15% | trim |
| trim_sweep | spare taps, full scale at every trim | ≥ 4 | 30 | 27 | 30 | coverage |
| out_open | highest V(X), out reopened at codes 1, 4, 63 | ≤ 1.32 V | | 0.53 V | 0.63 V | stress |
| x_rating | highest V(X) over the sink bench | ≤ 1.32 V | 0.82 V | 0.73 V | 0.76 V | sink |
| vdd_absent | highest lv terminal, vdd absent | ≤ 1.32 V | 0.79 V | 0.89 V | 0.65 V | absent |
| reversal, reversal_x | guard and cascode Vds, Vdg; V(X) | ≤ 3.6 V, 1.32 V | | | 2.69 V, 0.74 V | reversal |
| dip_trim | trim change across the vddh sag | 0 | 0 | | | dip |
| dip_overcurrent | highest 1 us average above 1.000 mA | ≤ 2.5% | -0.85% | | | dip |
| dip_ready | current once cal_done is back, against before the sag | ≤ 1% | 0.0047% | | | dip |
| dip_phase2 | charge of phase 2 after the sag | ±2.5% | -1.03% | | | dip |

The drawn array alone is signed off by `signoff run signoff/unit_array.toml`: zero DRC
errors, an LVS match, and its bit-weight row (largest bit error against 2^k end-point
LSB, extracted, 30 samples) at 0.061, 0.067 and 0.058 LSB at tt, ss_cold and ff_hot, within
0.17 LSB. Its planted fault (a bit-4 unit wired to the bit-3 strap) fails LVS.

Still open and listed in `signoff/pending`: the Python model (model_agreement and the
stretch row model_yield) with its circuit fault, the controller's OpenROAD flow rows and
its logic fault, and the start-up fault, which the sign-off tool cannot count as caught
(see the design review, D3). The crossings, the rail orders and the block benches are
recorded in `doc/design_review.rst`.

## Blocks

| block | file | contents |
|---|---|---|
| unit_array | ip/unit_array.spice | 63 units (W/L 1/3.8 um, 12.6 kohm at 0.2 V), replica at the centre, dummy ring; generated by scripts/gen_unit_array.py; drawn by layout/unit_array.py |
| cascode | ip/cascode.spice | hv guard (gate on vddh), hv cascode, gate limiter referenced to X, gate and X held low unless run and the bias's ok |
| reg_amp | ip/reg_amp.spice | folded cascode, hv pMOS inputs, 1.5 pF MIM at the output |
| bias_gen | ip/bias_gen.spice | Vgs/R reference near the zero-temperature-coefficient point with start-up, I_0, amplifier and limiter bias, and the ok, headroom and vdd detectors |
| trim_ladder | ip/trim_ladder.spice | 64-tap geometric rppd string, lv switch tree, 2 pF Vref filter, node T clamp; generated by scripts/gen_trim_ladder.py |
| cal_comp | ip/cal_comp.spice | pMOS-input StrongARM on vddh with an SR latch |
| level_up | ip/level_up.spice | 1.2 V to vddh shifter, low while vdd is absent |
| level_down | ip/level_down.spice | vddh to 1.2 V buffer |
| code_driver | ip/code_driver.spice | six non-inverting drivers on vdd |
| joitrim_loop | ip/joitrim_loop.spice | regulation loop: array, drivers, drawn array wiring (ip/unit_array_wiring.spice, generated by layout/unit_array.py), cascode and amplifier |
| joitrim_analog | ip/joitrim_analog.spice | analog top with estimated wire loads |
| joitrim_ctrl | rtl/joitrim_ctrl.sv | calibration sequence, SAR and code multiplexer |

The unit array is the one block drawn so far. Its layout (61.0 by 87.7 um) has the units on
an 8 by 8 common-centroid grid inside a ring of dummies, per-bit row buses on Metal2, and
per-net trunks on Metal3 that end in pins side by side at the bottom edge, where the level
above joins each bit's drain and source at a star point. `signoff/unit_array.toml` holds
it to zero DRC errors, an LVS match and a bit-weight row on its extracted netlist, and every
bench of `signoff/joitrim.toml` simulates that extracted netlist.

![Unit array layout](doc/unit_array_layout.png)

## Calibration sequence

After rst_n rises, the controller raises run with code_dac at 0 once bias_ok and vdd_ok are
high, and waits until bias_ok, head_ok (vddh high enough to carry 1 mA through the 2.00 kohm
resistor, about 2.65 V) and vdd-good (vdd_ok, a detector on vddh that trips near 0.9 V, and
run_ok, run read back through level_up and a level_down) have held together for 40 clocks.
A range check follows: code 63 at trim 63 must give cmp 1 and at trim 0 cmp 0. The SAR
then decides one trim bit every four clocks from the MSB, and the result is the largest
trim whose full-scale current is at most 1.000 mA. Calibration takes 82 clocks from the
release of rst_n. Full scale moves about 2% per 100 mV of vdd, so when vdd is seen coming
up after vddh (vdd_ok low while bias_ok is high), the search waits until vdd-good has held
for 1024 clocks, the slowest vdd ramp allowed (1 ms).

A lost condition during the range check or the search aborts it, and a second abort, a
failed range check, or start conditions that do not come within 4096 clocks raise cal_fail
with the sink parked until rst_n. Once calibrated, the trim is held until rst_n. A loss of
bias_ok or vdd_ok parks the sink and drops cal_done, and the sink resumes at the held trim
after both have been back for 20 clocks and run_ok is seen. head_ok is ignored after
success, so calref may be withdrawn.

## Ports

| pin | direction | range | function |
|---|---|---|---|
| out | analog | 0.6 V to vddh + 1.0 V | sink output to the electrode switch matrix |
| sense | analog in | 0.8 to 1.8 V | comparator (+), Kelvin tap at the calibration resistor |
| calref | analog in | vddh - 2.000 V | comparator (-), reference |
| vddh, vdd, vss | supply | 3.0 to 3.6 V, 1.08 to 1.32 V, 0 | analog rail, core rail, ground; either rail may come up first |
| clk | in, 1.2 V | 1 MHz | calibration clock |
| rst_n | in, 1.2 V | | low: sink off; rising edge starts calibration |
| code[5:0] | in, 1.2 V | | stimulus code, used once cal_done is high |
| cal_done | out, 1.2 V | | calibrated and ready; low while the sink is parked |
| cal_fail | out, 1.2 V | | calibration failed; the sink stays parked until rst_n |
| trim[5:0] | out, 1.2 V | | calibrated trim, for test |

## Running it

The project needs the `chip` machine's tools: ngspice 45 with XSPICE d_cosim, Icarus
Verilog, KLayout's Python module (in `$PYTHON_EXE`) for the kit's device cell, Python 3
with gdstk and pytest, the IHP SG13G2 PDK under `$PDK_ROOT`, and the sign-off command
`signoff`. `signoff` is the project's sign-off: only its last line `SIGNOFF PASS` means
signed off, and `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

```
make all           # controller image, tables, unit array GDS (build/gds) and its wiring include
make sink          # the whole circuit at tt: calibration time, trim, full-scale and phase errors
make test          # the tests that CI runs: controller testbench, generated files, measurement tests
make review-ramps  # the sink with other rail orders and ramps at the three corners
make blocks        # comparator and level shifter benches at the three corners
make crossings     # each block's shortest bench at the crossings of the ranges
make layout-png    # the picture of the array layout in doc/
```

CI (`.ci/run`) installs what it uses, builds everything from source, runs `make test`, and
then `signoff run` on each configuration in `signoff/`: `joitrim.toml` (every row of the
specification and the project's own rows) and `unit_array.toml` (the drawn array). The
gm/ID, triode, bias-temperature and delay tables that the sizes come from are made by
`make tables` (into `build/tables/`). The review targets take tens of minutes to hours, and
their results are recorded in `doc/design_review.rst`.

## Documents

- `doc/design_review.rst`: the findings of the reviews of the plan and of the first cut,
  the run that covers each, and the recorded crossing and rail-order runs.
- `doc/design_notes.rst`: design failures met on the way, with cause and fix.
