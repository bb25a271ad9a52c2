// joitrim_ctrl_tb: self-checking testbench for the calibration controller

`timescale 1ns / 1ps

module joitrim_ctrl_tb;

  localparam time PERIOD = 1000ns;
  localparam int SETTLE_CYCLES = 8;
  localparam int RANGE_DECISION_CYCLES = 2;
  localparam int SEARCH_DECISION_CYCLES = 4;
  localparam int RESUME_CYCLES = 20;
  localparam int TIMEOUT_CYCLES = 8192;
  localparam int RAMP_CYCLES = 1024;
  localparam int RANGE_CHECK_CYCLES = 2 * RANGE_DECISION_CYCLES;
  localparam int SEARCH_CYCLES = 6 * SEARCH_DECISION_CYCLES;

  // Calibration must end within 50 us of the release of rst_n at 1 MHz.
  localparam int MAX_CAL_CYCLES = 50;
  localparam int PARKED_WATCH_CYCLES = 200;
  localparam int ABORT_CYCLES = 3;

  // The controller resets trim to 0 and returns to 0 whenever it holds no result.
  localparam logic [5:0] TRIM_RESET = 6'd0;

  // Comparator models
  localparam int CMP_TRIM = 0;
  localparam int CMP_LOW = 1;
  localparam int CMP_HIGH = 2;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       bias_ok = 1'b0;
  logic       head_ok = 1'b0;
  logic       vdd_ok = 1'b0;
  logic       shifter_ok = 1'b1;
  logic       cmp = 1'b0;
  logic [5:0] code = 6'd0;
  logic       hfcs = 1'b0;
  wire        run_ok;
  logic       cal_done;
  logic       cal_fail;
  logic [5:0] trim;
  logic [5:0] code_dac;
  logic       cmp_clk;
  logic       run;
  logic       hfcs_run;

  int target = 0;
  int cmp_mode = CMP_TRIM;
  int failures = 0;
  int unknown_outputs = 0;
  int case_failures = 0;

  // Run records, cleared at each release of rst_n
  int edges = 0;
  int release_edge = 0;
  int powered_edge = 0;
  bit first_run = 1'b1;
  int good_since = 0;
  int full_clocks = 0;
  int dac_full_clocks = 0;
  int attempts = 0;
  int attempt_base = 0;
  int pulses = 0;
  int trim_stable = 0;
  logic [5:0] trim_seen = 6'd0;
  logic [5:0] held_trim = 6'd0;
  bit success_seen = 1'b0;
  bit full_now = 1'b0;
  bit full_before = 1'b0;

  joitrim_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // Analog side model. run_ok follows run while vdd is high enough for the level
  // shifter. The comparator decides 20 ns after cmp_clk rises and clears when it falls,
  // and the sink only reaches 1 mA with bias, calref headroom and the cascode enabled.
  assign #50 run_ok = run & shifter_ok;

  always @(posedge cmp_clk) begin
    #20;
    case (cmp_mode)
      CMP_LOW:  cmp = 1'b0;
      CMP_HIGH: cmp = 1'b1;
      default:  cmp = (trim > target) && bias_ok && head_ok && run_ok;
    endcase
  end

  always @(negedge cmp_clk) cmp = 1'b0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %t: %s", $realtime, what);
  endtask

  // One $isunknown per port, because Icarus 13 can report a concatenation of
  // known values as unknown.
  function automatic bit outputs_unknown();
    return $isunknown(cal_done) || $isunknown(cal_fail) || $isunknown(trim) ||
           $isunknown(code_dac) || $isunknown(cmp_clk) || $isunknown(run) ||
           $isunknown(hfcs_run);
  endfunction

  // Clock and reset records
  always @(posedge clk) edges++;

  always @(negedge rst_n) success_seen = 1'b0;

  always @(posedge cmp_clk) begin
    pulses++;
    if (success_seen)
      fail("comparator clocked after calibration");
  end

  // Before a calibration has succeeded, run rises only once the synchronisers have seen
  // bias_ok and vdd_ok, and the first time within five clocks of both and the release.
  always @(posedge run) begin
    if (!success_seen) begin
      if (!(bias_ok && vdd_ok))
        fail("run rose without bias_ok and vdd_ok");
      else if (edges - powered_edge < 2)
        fail($sformatf("run rose %0d clocks after bias_ok and vdd_ok", edges - powered_edge));
      else if (first_run && edges - (release_edge > powered_edge ? release_edge : powered_edge) > 5)
        fail($sformatf("run rose %0d clocks after the release of rst_n and %0d after bias_ok and vdd_ok",
                       edges - release_edge, edges - powered_edge));
    end
    first_run = 1'b0;
  end

  // Invariants, checked halfway between clock edges
  always @(negedge clk) begin
    if (rst_n !== 1'b0 && outputs_unknown()) begin
      unknown_outputs++;
      $display("FAIL at %t: unknown output (cal_done %b cal_fail %b trim %b code_dac %b cmp_clk %b run %b hfcs_run %b)",
               $realtime, cal_done, cal_fail, trim, code_dac, cmp_clk, run, hfcs_run);
    end

    if (!(bias_ok && head_ok && vdd_ok && run_ok)) good_since = edges;
    if (!(bias_ok && vdd_ok)) powered_edge = edges;

    if (run !== 1'b1 && code_dac !== 6'd0)
      fail($sformatf("code_dac %0d while run is low", code_dac));
    if (cal_fail === 1'b1 && (run !== 1'b0 || cal_done !== 1'b0 || cmp_clk !== 1'b0))
      fail("sink not parked after cal_fail");

    // HFCS clock only with the mode, a calibration and a nonzero code
    if (hfcs_run !== (hfcs && cal_done === 1'b1 && code !== 6'd0))
      fail($sformatf("hfcs_run %b with hfcs %b cal_done %b code %0d", hfcs_run, hfcs, cal_done, code));

    if (cal_done === 1'b1) begin
      if (code_dac !== code)
        fail($sformatf("code_dac %0d does not follow code %0d", code_dac, code));
      if (run !== 1'b1 && code !== 6'd0)
        fail($sformatf("cal_done and code %0d without run", code));
      if (!success_seen) begin
        success_seen = 1'b1;
        held_trim = trim;
      end
    end else if (code_dac !== 6'd0 && code_dac !== 6'd63) begin
      fail($sformatf("code_dac %0d without cal_done", code_dac));
    end

    if (success_seen && trim !== held_trim)
      fail($sformatf("trim moved from %0d to %0d after calibration", held_trim, trim));

    if (code_dac === 6'd63) dac_full_clocks++;

    // Full scale without cal_done is a range check or a search
    full_now = (cal_done !== 1'b1 && code_dac === 6'd63);
    if (full_now) begin
      full_clocks++;
      if (success_seen)
        fail("code_dac 63 without cal_done after calibration");
      if (!full_before) begin
        attempts++;
        attempt_base = pulses;
        if (edges - good_since < SETTLE_CYCLES)
          fail($sformatf("full scale %0d clocks after the start conditions", edges - good_since));
      end
    end
    full_before = full_now;

    // trim steady for the clocks before and through the comparator clock
    if (trim !== trim_seen) trim_stable = 0;
    else                    trim_stable++;
    trim_seen = trim;
    if (cmp_clk === 1'b1) begin
      if (!full_now || run !== 1'b1)
        fail("cmp_clk outside a range check or search");
      if (trim_stable < (dut.state == 4'd3 ? SEARCH_DECISION_CYCLES : RANGE_DECISION_CYCLES) - 1)
        fail($sformatf("trim moved %0d cycles before the comparator decision", trim_stable));
    end
  end

  // Case bookkeeping
  task automatic open_case();
    case_failures = failures;
  endtask

  task automatic close_case(input string name, input string result);
    $display("%s: %s (%s)", name, result, failures == case_failures ? "pass" : "FAIL");
  endtask

  task automatic set_conditions(input bit bias, input bit head, input bit vdd, input bit shifter);
    bias_ok = bias;
    head_ok = head;
    vdd_ok = vdd;
    shifter_ok = shifter;
  endtask

  // A fresh calibration towards target with the given start conditions
  task automatic start_with(input int value, input bit bias, input bit head, input bit vdd,
                            input bit shifter);
    target = value;
    cmp_mode = CMP_TRIM;
    set_conditions(bias, head, vdd, shifter);
    hold_reset();
    release_reset();
  endtask

  task automatic clocks(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  // Move off the clock edge before changing an input
  task automatic off_edge();
    @(negedge clk);
    #(PERIOD / 5);
  endtask

  task automatic expect_reset_state(input string when);
    if (outputs_unknown()) begin
      unknown_outputs++;
      $display("FAIL at %t: unknown output %s", $realtime, when);
    end
    if (run !== 1'b0 || code_dac !== 6'd0 || cal_done !== 1'b0 || cal_fail !== 1'b0 ||
        cmp_clk !== 1'b0 || trim !== TRIM_RESET || hfcs_run !== 1'b0)
      fail($sformatf("%s: run %b code_dac %0d cal_done %b cal_fail %b cmp_clk %b trim %0d hfcs_run %b",
                     when, run, code_dac, cal_done, cal_fail, cmp_clk, trim, hfcs_run));
  endtask

  task automatic hold_reset();
    rst_n = 1'b0;
    #(PERIOD * 3);
    expect_reset_state("in reset");
  endtask

  task automatic clear_records();
    full_clocks = 0;
    dac_full_clocks = 0;
    attempts = 0;
    pulses = 0;
  endtask

  task automatic release_reset();
    @(negedge clk);
    #(PERIOD / 4);
    clear_records();
    release_edge = edges;
    first_run = 1'b1;
    rst_n = 1'b1;
  endtask

  // Clocks from the release of rst_n until cal_done or cal_fail
  task automatic wait_for_end(input int limit, output int taken);
    while (cal_done !== 1'b1 && cal_fail !== 1'b1 && edges - release_edge < limit) begin
      @(posedge clk);
      #1;
    end
    taken = edges - release_edge;
  endtask

  // Clocks from now until a signal takes a value, at most limit
  task automatic clocks_until_dac_zero(input int limit, output int taken);
    taken = 0;
    while (code_dac !== 6'd0 && taken < limit) begin
      @(posedge clk);
      #1;
      taken++;
    end
  endtask

  task automatic clocks_until_run(input bit level, input int limit, output int taken);
    taken = 0;
    while (run !== level && taken < limit) begin
      @(posedge clk);
      #1;
      taken++;
    end
  endtask

  task automatic clocks_until_done(input bit level, input int limit, output int taken);
    taken = 0;
    while (cal_done !== level && taken < limit) begin
      @(posedge clk);
      #1;
      taken++;
    end
  endtask

  // Returns at the clock edge that ends comparator clock number count of this attempt
  task automatic await_decision(input int count);
    int guard = 0;
    while (!(cmp_clk === 1'b1 && pulses - attempt_base >= count) && guard < 500) begin
      @(posedge clk);
      #1;
      guard++;
    end
    if (guard >= 500) fail($sformatf("comparator clock %0d never came", count));
    else              @(negedge cmp_clk);
  endtask

  task automatic calibrate(input int value, output int taken);
    target = value;
    cmp_mode = CMP_TRIM;
    set_conditions(1'b1, 1'b1, 1'b1, 1'b1);
    hold_reset();
    release_reset();
    wait_for_end(MAX_CAL_CYCLES + 50, taken);
    if (cal_done !== 1'b1 || trim !== value[5:0])
      fail($sformatf("target %0d: cal_done %b cal_fail %b trim %0d", value, cal_done, cal_fail, trim));
  endtask

  task automatic check_code_follows();
    for (int value = 0; value < 64; value += 7) begin
      code = value[5:0];
      #10;
      if (code_dac !== code)
        fail($sformatf("code_dac %0d for code %0d", code_dac, code));
    end
    code = 6'd0;
  endtask

  // A failed calibration stays parked whatever the inputs do, until rst_n
  task automatic expect_parked();
    int pulses_before = pulses;
    int full_before_park = dac_full_clocks;
    if (cal_fail !== 1'b1 || cal_done !== 1'b0)
      fail($sformatf("expected cal_fail, got cal_fail %b cal_done %b", cal_fail, cal_done));
    cmp_mode = CMP_TRIM;
    set_conditions(1'b1, 1'b1, 1'b1, 1'b1);
    repeat (PARKED_WATCH_CYCLES) begin
      @(posedge clk);
      #1;
      if (cal_fail !== 1'b1 || run !== 1'b0 || code_dac !== 6'd0) begin
        fail($sformatf("left the parked state: cal_fail %b run %b code_dac %0d", cal_fail, run, code_dac));
        break;
      end
    end
    if (pulses != pulses_before || dac_full_clocks != full_before_park)
      fail("activity while parked after cal_fail");
  endtask

  // A failing run from reset, with the given inputs
  task automatic run_to_failure(input int value, input int mode, input int limit, output int taken);
    target = value;
    cmp_mode = mode;
    hold_reset();
    release_reset();
    wait_for_end(limit, taken);
  endtask

  // Drop head_ok one and a half clocks into the MSB trial and keep it low across the decision
  task automatic lose_headroom_in_first_decision(output int to_zero);
    await_decision(2);
    @(negedge clk);
    @(negedge clk);
    head_ok = 1'b0;
    clocks_until_dac_zero(10, to_zero);
    #(PERIOD * 2);
    off_edge();
    head_ok = 1'b1;
  endtask

  task automatic rst_n_pulse();
    off_edge();
    rst_n = 1'b0;
    #300;
    clear_records();
    release_edge = edges;
    first_run = 1'b1;
    rst_n = 1'b1;
  endtask

  initial begin
    int taken, to_zero, to_run, to_done, fastest, slowest, right, fail_at, mark, live, ready;
    int quiet_attempts, edge_attempts;

    $timeformat(-6, 3, " us", 0);

    // Reset state
    open_case();
    #(PERIOD / 3);
    hold_reset();
    close_case("reset", $sformatf("run %b code_dac %0d cal_done %b cal_fail %b cmp_clk %b trim %0d, %0d unknown outputs",
                                  run, code_dac, cal_done, cal_fail, cmp_clk, trim, unknown_outputs));

    // Every good target, with the code path checked on some
    open_case();
    right = 0;
    for (int value = 0; value <= 62; value++) begin
      calibrate(value, taken);
      if (trim === value[5:0]) right++;
      if (pulses != 8 || attempts != 1 || full_clocks != RANGE_CHECK_CYCLES + SEARCH_CYCLES)
        fail($sformatf("target %0d: %0d comparator clocks, %0d attempts, %0d clocks at code 63",
                       value, pulses, attempts, full_clocks));
      if ((run !== 1'b1 && code !== 6'd0) || cal_fail !== 1'b0)
        fail($sformatf("target %0d: run %b with code %0d, cal_fail %b", value, run, code, cal_fail));
      if (value % 8 == 3) check_code_follows();
    end
    close_case("good targets 0 to 62", $sformatf("%0d of 63 trims equal to the target, each with 8 comparator clocks and %0d clocks at code 63",
                                                 right, RANGE_CHECK_CYCLES + SEARCH_CYCLES));

    // E5: time from the release of rst_n with every condition already high
    open_case();
    fastest = 1000;
    slowest = 0;
    right = 0;
    for (int value = 0; value <= 62; value++) begin
      calibrate(value, taken);
      if (trim === value[5:0]) right++;
      if (taken < fastest) fastest = taken;
      if (taken > slowest) slowest = taken;
      if (taken >= MAX_CAL_CYCLES)
        fail($sformatf("target %0d took %0d clocks", value, taken));
    end
    close_case("E5 calibration time from the release of rst_n",
               $sformatf("%0d to %0d clocks over targets 0 to 62 (limit %0d), %0d of 63 results equal to the target",
                         fastest, slowest, MAX_CAL_CYCLES, right));

    // Range check: no trim reaches the target
    open_case();
    set_conditions(1'b1, 1'b1, 1'b1, 1'b1);
    run_to_failure(63, CMP_TRIM, MAX_CAL_CYCLES, fail_at);
    if (cal_fail !== 1'b1 || full_clocks > RANGE_CHECK_CYCLES || pulses != 1)
      fail($sformatf("target 63: cal_fail %b, %0d clocks at code 63, %0d comparator clocks",
                     cal_fail, full_clocks, pulses));
    taken = full_clocks;
    expect_parked();
    close_case("range check, target 63", $sformatf("cal_fail %0d clocks after release, %0d clocks at code 63", fail_at, taken));

    // D2: comparator stuck at 0, then at 1
    open_case();
    set_conditions(1'b1, 1'b1, 1'b1, 1'b1);
    run_to_failure(30, CMP_LOW, MAX_CAL_CYCLES, fail_at);
    if (cal_fail !== 1'b1 || full_clocks > RANGE_CHECK_CYCLES || fail_at >= MAX_CAL_CYCLES)
      fail($sformatf("cmp stuck at 0: cal_fail %b after %0d clocks, %0d clocks at code 63",
                     cal_fail, fail_at, full_clocks));
    taken = full_clocks;
    expect_parked();
    close_case("D2 cmp stuck at 0", $sformatf("cal_fail %0d clocks after release, %0d clocks at code 63 (range check %0d), then parked %0d clocks",
                                              fail_at, taken, RANGE_CHECK_CYCLES, PARKED_WATCH_CYCLES));

    open_case();
    set_conditions(1'b1, 1'b1, 1'b1, 1'b1);
    run_to_failure(30, CMP_HIGH, MAX_CAL_CYCLES, fail_at);
    if (cal_fail !== 1'b1 || full_clocks > RANGE_CHECK_CYCLES || fail_at >= MAX_CAL_CYCLES)
      fail($sformatf("cmp stuck at 1: cal_fail %b after %0d clocks, %0d clocks at code 63",
                     cal_fail, fail_at, full_clocks));
    taken = full_clocks;
    expect_parked();
    close_case("D2 cmp stuck at 1", $sformatf("cal_fail %0d clocks after release, %0d clocks at code 63 (range check %0d), then parked %0d clocks",
                                              fail_at, taken, RANGE_CHECK_CYCLES, PARKED_WATCH_CYCLES));

    // D1: vddh dip and calref withdrawn while stimulating, calibration resistor away
    open_case();
    calibrate(27, taken);
    code = 6'd20;
    clocks(10);
    cmp_mode = CMP_LOW;
    clear_records();
    off_edge();
    bias_ok = 1'b0;
    head_ok = 1'b0;
    clocks_until_run(1'b0, 10, to_zero);
    if (to_zero > ABORT_CYCLES || cal_done !== 1'b0 || code_dac !== 6'd0)
      fail($sformatf("D1 park: run %b cal_done %b code_dac %0d after %0d clocks", run, cal_done, code_dac, to_zero));
    #(PERIOD * 3);
    off_edge();
    bias_ok = 1'b1;
    clocks_until_run(1'b1, 100, to_run);
    if (to_run < RESUME_CYCLES)
      fail($sformatf("D1 resumed %0d clocks after bias_ok", to_run));
    clocks(20);
    if (cal_done !== 1'b0 || code_dac !== 6'd0)
      fail($sformatf("D1: rejoined the running phase, cal_done %b code_dac %0d", cal_done, code_dac));
    off_edge();
    code = 6'd0;
    clocks_until_done(1'b1, 10, to_done);
    code = 6'd20;
    if (cal_done !== 1'b1 || trim !== 6'd27)
      fail($sformatf("D1 resume: cal_done %b trim %0d", cal_done, trim));
    clocks(100);
    if (dac_full_clocks != 0 || pulses != 0 || cal_done !== 1'b1)
      fail($sformatf("D1: %0d clocks at code 63, %0d comparator clocks, cal_done %b",
                     dac_full_clocks, pulses, cal_done));
    check_code_follows();
    close_case("D1 bias_ok lost after cal_done, cmp stuck at 0",
               $sformatf("trim %0d held, %0d clocks at code_dac 63 and %0d comparator clocks after cal_done, run back %0d clocks after bias_ok (resume count %0d)",
                         trim, dac_full_clocks, pulses, to_run, RESUME_CYCLES));

    // E2: bias_ok lost and back, with a second loss in the resume count and run_ok late
    open_case();
    calibrate(45, taken);
    code = 6'd40;
    clocks(10);
    off_edge();
    bias_ok = 1'b0;
    clocks_until_done(1'b0, 10, to_zero);
    if (to_zero > ABORT_CYCLES || run !== 1'b0 || code_dac !== 6'd0)
      fail($sformatf("E2 park: cal_done low after %0d clocks, run %b code_dac %0d", to_zero, run, code_dac));
    clocks(10);
    off_edge();
    bias_ok = 1'b1;
    clocks(10);
    if (run !== 1'b0 || cal_done !== 1'b0)
      fail("E2: resumed inside the resume count");
    off_edge();
    bias_ok = 1'b0;
    clocks(2);
    off_edge();
    bias_ok = 1'b1;
    shifter_ok = 1'b0;
    mark = edges;
    to_run = 0;
    while (run !== 1'b1 && to_run < 100) begin
      @(posedge clk);
      #1;
      to_run++;
      if (cal_done !== 1'b0) fail("E2: cal_done before run");
    end
    if (to_run < RESUME_CYCLES)
      fail($sformatf("E2: run back %0d clocks after bias_ok", to_run));
    clocks(5);
    if (cal_done !== 1'b0)
      fail("E2: cal_done before run_ok");
    shifter_ok = 1'b1;
    clocks(10);
    if (cal_done !== 1'b0 || code_dac !== 6'd0)
      fail($sformatf("E2: rejoined the running phase, cal_done %b code_dac %0d", cal_done, code_dac));
    off_edge();
    code = 6'd0;
    clocks_until_done(1'b1, 10, to_done);
    to_done = edges - mark;
    if (cal_done !== 1'b1 || trim !== 6'd45 || to_done <= to_run)
      fail($sformatf("E2 resume: cal_done %b trim %0d after %0d clocks", cal_done, trim, to_done));
    close_case("E2 bias_ok lost after cal_done",
               $sformatf("cal_done low %0d clocks after the loss; run back %0d and cal_done %0d clocks after bias_ok returned (resume count %0d, run_ok 5 clocks late), trim %0d",
                         to_zero, to_run, to_done, RESUME_CYCLES, trim));

    // vdd_ok loss parks the same way; a headroom loss after success does not
    open_case();
    code = 6'd13;
    off_edge();
    head_ok = 1'b0;
    clocks(50);
    if (cal_done !== 1'b1 || run !== 1'b1 || code_dac !== 6'd13)
      fail("head_ok loss after cal_done acted");
    off_edge();
    vdd_ok = 1'b0;
    clocks_until_done(1'b0, 10, to_zero);
    if (to_zero > ABORT_CYCLES || run !== 1'b0)
      fail($sformatf("vdd_ok loss: cal_done low after %0d clocks, run %b", to_zero, run));
    clocks(5);
    off_edge();
    vdd_ok = 1'b1;
    clocks_until_run(1'b1, 100, to_run);
    off_edge();
    code = 6'd0;
    clocks_until_done(1'b1, 10, to_done);
    off_edge();
    code = 6'd13;
    clocks(2);
    if (to_run < RESUME_CYCLES || cal_done !== 1'b1 || trim !== 6'd45 || run !== 1'b1)
      fail($sformatf("vdd_ok resume: run back after %0d clocks, cal_done %b trim %0d run %b", to_run, cal_done, trim, run));
    close_case("vdd_ok lost after cal_done, head_ok ignored",
               $sformatf("parked %0d clocks after the loss, run back %0d clocks after vdd_ok, trim %0d", to_zero, to_run, trim));

    // F3: a park in the middle of a phase cuts it; the sink waits for code 0
    open_case();
    calibrate(30, taken);
    off_edge();
    code = 6'd63;
    clocks(10);
    off_edge();
    bias_ok = 1'b0;
    clocks(5);
    off_edge();
    bias_ok = 1'b1;
    live = 0;
    ready = 0;
    repeat (100) begin
      @(posedge clk);
      #1;
      if (code_dac !== 6'd0) live++;
      if (cal_done !== 1'b0) ready++;
    end
    off_edge();
    code = 6'd0;
    clocks_until_done(1'b1, 10, to_done);
    off_edge();
    code = 6'd63;
    #1;
    if (live != 0 || ready != 0 || cal_done !== 1'b1 || code_dac !== 6'd63 || trim !== 6'd30)
      fail($sformatf("F3 park mid-phase: %0d clocks at nonzero code_dac and %0d with cal_done before code 0, then cal_done %b code_dac %0d trim %0d",
                     live, ready, cal_done, code_dac, trim));
    close_case("F3 park in mid-phase with code held at 63",
               $sformatf("%0d clocks at nonzero code_dac and %0d with cal_done in 100 clocks after the bias returned; cal_done %0d clocks after code 0, trim %0d",
                         live, ready, to_done, trim));

    // F4: the cascode is parked between phases, and a code lifts run at once
    open_case();
    off_edge();
    code = 6'd40;
    clocks(5);
    if (run !== 1'b1 || code_dac !== 6'd40)
      fail($sformatf("F4: run %b code_dac %0d at code 40", run, code_dac));
    off_edge();
    code = 6'd0;
    clocks_until_run(1'b0, 10, to_zero);
    clocks(20);
    if (to_zero > 3 || run !== 1'b0 || cal_done !== 1'b1)
      fail($sformatf("F4 idle: run low %0d clocks after code 0, then run %b cal_done %b", to_zero, run, cal_done));
    off_edge();
    code = 6'd40;
    #1;
    if (run !== 1'b1 || code_dac !== 6'd40)
      fail($sformatf("F4 resume: run %b code_dac %0d 1 ns after code 40", run, code_dac));
    off_edge();
    code = 6'd0;
    close_case("F4 idle park between phases",
               $sformatf("run low %0d clocks after code 0 with cal_done held, back 1 ns after code 40", to_zero));

    // HFCS mode: the stage's clock follows the code after calibration and stops on a park.
    // hfcs stays high for the cases that follow, so the invariant watches them too.
    open_case();
    off_edge();
    hfcs = 1'b1;
    code = 6'd40;
    #1;
    mark = hfcs_run;
    off_edge();
    code = 6'd0;
    #1;
    live = hfcs_run;
    off_edge();
    hfcs = 1'b0;
    code = 6'd40;
    #1;
    ready = hfcs_run;
    off_edge();
    hfcs = 1'b1;
    clocks(3);
    off_edge();
    bias_ok = 1'b0;
    clocks_until_done(1'b0, 5, to_zero);
    #1;
    right = hfcs_run;
    off_edge();
    bias_ok = 1'b1;
    code = 6'd0;
    clocks_until_done(1'b1, 100, to_done);
    off_edge();
    code = 6'd40;
    #1;
    if (mark !== 1'b1 || live !== 1'b0 || ready !== 1'b0 || right !== 1'b0 || hfcs_run !== 1'b1)
      fail($sformatf("HFCS enable: %0d at code 40, %0d at code 0, %0d with hfcs low, %0d after the park, %0d after the resume",
                     mark, live, ready, right, hfcs_run));
    off_edge();
    code = 6'd0;
    close_case("HFCS clock enable",
               $sformatf("hfcs_run %0d 1 ns after code 40 and %0d after code 0, %0d with hfcs low, %0d once parked, %0d after the resume",
                         mark, live, ready, right, hfcs_run));

    // E1: vdd_ok held low, then run_ok held low, then vdd-good late
    open_case();
    set_conditions(1'b1, 1'b1, 1'b0, 1'b1);
    run_to_failure(30, CMP_TRIM, TIMEOUT_CYCLES + 100, fail_at);
    if (cal_fail !== 1'b1 || full_clocks != 0 || pulses != 0 || fail_at < TIMEOUT_CYCLES)
      fail($sformatf("E1 vdd_ok low: cal_fail %b after %0d clocks, %0d clocks at code 63, %0d comparator clocks",
                     cal_fail, fail_at, full_clocks, pulses));
    taken = full_clocks;
    expect_parked();
    close_case("E1 vdd_ok held low", $sformatf("no search, %0d clocks at code 63, cal_fail %0d clocks after release (time-out %0d)",
                                               taken, fail_at, TIMEOUT_CYCLES));

    open_case();
    set_conditions(1'b1, 1'b1, 1'b1, 1'b0);
    run_to_failure(30, CMP_TRIM, TIMEOUT_CYCLES + 100, fail_at);
    if (cal_fail !== 1'b1 || full_clocks != 0 || pulses != 0 || fail_at < TIMEOUT_CYCLES)
      fail($sformatf("E1 run_ok low: cal_fail %b after %0d clocks, %0d clocks at code 63, %0d comparator clocks",
                     cal_fail, fail_at, full_clocks, pulses));
    taken = full_clocks;
    expect_parked();
    close_case("E1 run_ok held low", $sformatf("no search, %0d clocks at code 63, cal_fail %0d clocks after release (time-out %0d)",
                                               taken, fail_at, TIMEOUT_CYCLES));

    open_case();
    start_with(30, 1'b1, 1'b1, 1'b0, 1'b0);
    clocks(2000);
    shifter_ok = 1'b1;
    clocks(1000);
    if (pulses != 0 || full_clocks != 0 || cal_done !== 1'b0 || cal_fail !== 1'b0 || run !== 1'b0)
      fail("E1 late: activity before vdd_ok");
    off_edge();
    vdd_ok = 1'b1;
    mark = edges;
    wait_for_end(TIMEOUT_CYCLES + 100, taken);
    if (cal_done !== 1'b1 || trim !== 6'd30 || attempts != 1 || edges - mark < RAMP_CYCLES)
      fail($sformatf("E1 late: cal_done %b cal_fail %b trim %0d after %0d clocks", cal_done, cal_fail, trim, edges - mark));
    close_case("E1 vdd-good late", $sformatf("run_ok after 2000 and vdd_ok after 3000 clocks, cal_done %0d clocks after vdd_ok, trim %0d",
                                             edges - mark, trim));

    // vddh last: bias_ok and vdd_ok rise together after the release, so no 1 ms wait
    open_case();
    start_with(41, 1'b0, 1'b0, 1'b0, 1'b1);
    clocks(500);
    off_edge();
    bias_ok = 1'b1;
    head_ok = 1'b1;
    vdd_ok = 1'b1;
    mark = edges;
    wait_for_end(500 + MAX_CAL_CYCLES * 2, taken);
    if (cal_done !== 1'b1 || trim !== 6'd41 || edges - mark >= MAX_CAL_CYCLES)
      fail($sformatf("vddh last: cal_done %b trim %0d after %0d clocks", cal_done, trim, edges - mark));
    close_case("vddh last", $sformatf("cal_done %0d clocks after bias_ok and vdd_ok, trim %0d", edges - mark, trim));

    // E3: headroom lost across the first SAR decision, then in both attempts
    open_case();
    start_with(15, 1'b1, 1'b1, 1'b1, 1'b1);
    lose_headroom_in_first_decision(to_zero);
    if (to_zero > ABORT_CYCLES)
      fail($sformatf("E3: code_dac 0 only %0d clocks after the loss", to_zero));
    wait_for_end(MAX_CAL_CYCLES * 3, taken);
    if (cal_done !== 1'b1 || trim !== 6'd15 || attempts != 2)
      fail($sformatf("E3 retry: cal_done %b cal_fail %b trim %0d attempts %0d", cal_done, cal_fail, trim, attempts));
    close_case("E3 head_ok low across the first decision",
               $sformatf("aborted with code_dac 0 %0d clocks after the loss, second attempt clean, trim %0d after %0d clocks, %0d clocks at code 63",
                         to_zero, trim, taken, full_clocks));

    open_case();
    target = 15;
    set_conditions(1'b1, 1'b1, 1'b1, 1'b1);
    hold_reset();
    release_reset();
    lose_headroom_in_first_decision(to_zero);
    lose_headroom_in_first_decision(to_run);
    wait_for_end(MAX_CAL_CYCLES * 3, fail_at);
    if (cal_fail !== 1'b1 || attempts != 2 || to_zero > ABORT_CYCLES || to_run > ABORT_CYCLES)
      fail($sformatf("E3 second abort: cal_fail %b, %0d attempts", cal_fail, attempts));
    taken = full_clocks;
    expect_parked();
    close_case("E3 head_ok low in both attempts",
               $sformatf("cal_fail %0d clocks after release, %0d clocks at code 63", fail_at, taken));

    // Headroom lost as the last comparator clock rises, which the synchroniser only
    // shows after the decision
    open_case();
    target = 14;
    set_conditions(1'b1, 1'b1, 1'b1, 1'b1);
    hold_reset();
    release_reset();
    await_decision(7);
    @(posedge cmp_clk);
    #10;
    head_ok = 1'b0;
    #(PERIOD * 2);
    head_ok = 1'b1;
    wait_for_end(MAX_CAL_CYCLES * 3, taken);
    if (cal_done !== 1'b1 || trim !== 6'd14 || attempts != 2)
      fail($sformatf("last decision: cal_done %b trim %0d attempts %0d", cal_done, trim, attempts));
    close_case("head_ok lost at the last decision", $sformatf("aborted and retried, trim %0d, %0d attempts", trim, attempts));

    // E4: stray rst_n pulse after cal_done with the calibration resistor away
    open_case();
    calibrate(33, taken);
    code = 6'd20;
    clocks(10);
    cmp_mode = CMP_LOW;
    rst_n_pulse();
    wait_for_end(MAX_CAL_CYCLES, fail_at);
    if (cal_fail !== 1'b1 || full_clocks > RANGE_CHECK_CYCLES || dac_full_clocks != full_clocks)
      fail($sformatf("E4 cmp stuck at 0: cal_fail %b, %0d clocks at code 63", cal_fail, dac_full_clocks));
    taken = dac_full_clocks;
    expect_parked();
    close_case("E4 rst_n pulse after cal_done, cmp stuck at 0",
               $sformatf("%0d clocks at code_dac 63 (range check %0d), cal_fail %0d clocks after the pulse",
                         taken, RANGE_CHECK_CYCLES, fail_at));

    open_case();
    calibrate(33, taken);
    code = 6'd20;
    clocks(10);
    head_ok = 1'b0;
    rst_n_pulse();
    wait_for_end(TIMEOUT_CYCLES + 100, fail_at);
    if (cal_fail !== 1'b1 || dac_full_clocks != 0 || pulses != 0 || fail_at < TIMEOUT_CYCLES)
      fail($sformatf("E4 head_ok low: cal_fail %b after %0d clocks, %0d clocks at code 63",
                     cal_fail, fail_at, dac_full_clocks));
    taken = dac_full_clocks;
    expect_parked();
    close_case("E4 rst_n pulse with head_ok low",
               $sformatf("%0d clocks at code_dac 63, cal_fail %0d clocks after the pulse (time-out %0d)",
                         taken, fail_at, TIMEOUT_CYCLES));

    // Losses in the settle wait restart it without using an attempt; a loss in the
    // range check uses one
    open_case();
    start_with(37, 1'b1, 1'b1, 1'b1, 1'b1);
    clocks(SETTLE_CYCLES - 2);
    off_edge();
    bias_ok = 1'b0;
    clocks(2);
    off_edge();
    bias_ok = 1'b1;
    clocks(SETTLE_CYCLES / 2);
    off_edge();
    head_ok = 1'b0;
    clocks(1);
    off_edge();
    head_ok = 1'b1;
    await_decision(1);
    off_edge();
    bias_ok = 1'b0;
    clocks_until_dac_zero(10, to_zero);
    off_edge();
    bias_ok = 1'b1;
    wait_for_end(MAX_CAL_CYCLES * 3, taken);
    if (cal_done !== 1'b1 || trim !== 6'd37 || attempts != 2 || to_zero > ABORT_CYCLES)
      fail($sformatf("settle and range check losses: cal_done %b trim %0d attempts %0d", cal_done, trim, attempts));
    close_case("losses in the settle wait and the range check",
               $sformatf("settle restarted twice, range check aborted (code_dac 0 after %0d clocks), trim %0d after %0d clocks, %0d attempts",
                         to_zero, trim, taken, attempts));

    // Reset while cmp_clk is high in the search, off the clock edge
    open_case();
    target = 9;
    set_conditions(1'b1, 1'b1, 1'b1, 1'b1);
    hold_reset();
    release_reset();
    await_decision(4);
    clocks(3);
    #(PERIOD / 3);
    if (cmp_clk !== 1'b1) fail("reset test missed the comparator clock");
    rst_n = 1'b0;
    #1;
    expect_reset_state("at once after reset in search");
    #(PERIOD * 2);
    release_reset();
    wait_for_end(MAX_CAL_CYCLES + 50, taken);
    if (cal_done !== 1'b1 || trim !== 6'd9 || taken >= MAX_CAL_CYCLES)
      fail($sformatf("after reset in search: cal_done %b trim %0d in %0d clocks", cal_done, trim, taken));
    close_case("reset in mid-search off the clock edge", $sformatf("outputs idle at once, then trim %0d in %0d clocks", trim, taken));

    // Glitches shorter than a clock on bias_ok
    open_case();
    target = 50;
    set_conditions(1'b1, 1'b1, 1'b1, 1'b1);
    hold_reset();
    release_reset();
    await_decision(4);
    #(PERIOD / 3);
    bias_ok = 1'b0;
    #(PERIOD / 10);
    bias_ok = 1'b1;
    wait_for_end(MAX_CAL_CYCLES * 3, taken);
    if (cal_done !== 1'b1 || trim !== 6'd50 || attempts != 1)
      fail($sformatf("glitch between edges: cal_done %b trim %0d attempts %0d", cal_done, trim, attempts));
    quiet_attempts = attempts;

    hold_reset();
    release_reset();
    await_decision(4);
    #(PERIOD - 50);
    bias_ok = 1'b0;
    #(PERIOD / 10);
    bias_ok = 1'b1;
    wait_for_end(MAX_CAL_CYCLES * 3, taken);
    if (cal_done !== 1'b1 || trim !== 6'd50 || attempts != 2)
      fail($sformatf("glitch across an edge: cal_done %b trim %0d attempts %0d", cal_done, trim, attempts));
    edge_attempts = attempts;

    @(posedge clk);
    #(PERIOD - 50);
    bias_ok = 1'b0;
    #(PERIOD / 10);
    bias_ok = 1'b1;
    clocks_until_done(1'b0, 5, to_zero);
    off_edge();
    code = 6'd0;
    clocks_until_done(1'b1, 100, to_done);
    if (cal_done !== 1'b1 || trim !== 6'd50 || to_done < RESUME_CYCLES)
      fail($sformatf("glitch after cal_done: cal_done %b trim %0d back after %0d clocks", cal_done, trim, to_done));
    close_case("bias_ok glitch shorter than a clock",
               $sformatf("between edges ignored (%0d attempt), across an edge in the search retried (%0d attempts), after cal_done parked and back at trim %0d after %0d clocks",
                         quiet_attempts, edge_attempts, trim, to_done));

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

  // Watchdog, in clocks
  initial begin
    #(PERIOD * 200000);
    fail("testbench did not finish");
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
