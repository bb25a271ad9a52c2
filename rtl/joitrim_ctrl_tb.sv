// joitrim_ctrl_tb: self-checking testbench for the calibration controller

`timescale 1ns / 1ps

module joitrim_ctrl_tb;

  localparam time PERIOD = 1000ns;
  localparam int MAX_CAL_CYCLES = 100;
  localparam int BAD_WATCH_CYCLES = 400;
  localparam int SETTLE_CYCLES = 40;

  // Comparator models
  localparam int CMP_TRIM = 0;
  localparam int CMP_LOW = 1;
  localparam int CMP_HIGH = 2;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       bias_ok = 1'b0;
  logic       cmp = 1'b0;
  logic [5:0] code = 6'd0;
  logic       cal_done;
  logic [5:0] trim;
  logic [5:0] code_dac;
  logic       cmp_clk;
  logic       run;

  int target = 0;
  int cmp_mode = CMP_TRIM;
  int failures = 0;
  int unknown_outputs = 0;
  int edges = 0;
  int start_edge = 0;
  int run_edge = 0;
  int pulse_edge = -1;
  int cmp_pulses = 0;
  int trim_stable = 0;
  logic [5:0] trim_seen = 6'd0;

  joitrim_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // Comparator: decides 20 ns after cmp_clk rises, clears when it falls
  always @(posedge cmp_clk) begin
    #20ns;
    case (cmp_mode)
      CMP_LOW:  cmp = 1'b0;
      CMP_HIGH: cmp = 1'b1;
      default:  cmp = (trim > target);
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
    return $isunknown(cal_done) || $isunknown(trim) || $isunknown(code_dac) ||
           $isunknown(cmp_clk) || $isunknown(run);
  endfunction

  // Checks on every clock, halfway between edges
  always @(negedge clk) begin
    if (rst_n !== 1'b0 && outputs_unknown()) begin
      unknown_outputs++;
      $display("FAIL at %t: unknown output (cal_done %b trim %b code_dac %b cmp_clk %b run %b)",
               $realtime, cal_done, trim, code_dac, cmp_clk, run);
    end

    if (!run && code_dac !== 6'd0)
      fail($sformatf("code_dac %0d while run is low", code_dac));
    if (run && !cal_done && code_dac !== 6'd63)
      fail($sformatf("code_dac %0d during settle or search", code_dac));
    if (cal_done && code_dac !== code)
      fail($sformatf("code_dac %0d does not follow code %0d", code_dac, code));
    if (cal_done && !run)
      fail("cal_done without run");
    if (cmp_clk && (!run || cal_done))
      fail("cmp_clk outside the search");

    // trim must be steady for three clocks before and through the comparator clock
    if (trim !== trim_seen) trim_stable = 0;
    else                    trim_stable++;
    trim_seen = trim;
    if (cmp_clk && trim_stable < 3)
      fail($sformatf("trim moved %0d cycles before the comparator decision", trim_stable));
  end

  // Clock counts for the synchroniser, the settle wait and the bit rate
  always @(posedge clk) edges++;

  always @(posedge rst_n or posedge bias_ok) start_edge = edges;

  always @(posedge run) begin
    if (edges - start_edge != 3)
      fail($sformatf("run rose %0d clocks after rst_n and bias_ok", edges - start_edge));
    run_edge = edges;
    pulse_edge = -1;
  end

  // A repeated search is 44 clocks after the last comparator clock of the bad one
  always @(posedge cmp_clk) begin
    cmp_pulses++;
    if (pulse_edge < 0 && edges - run_edge != SETTLE_CYCLES + 3)
      fail($sformatf("first comparator clock %0d clocks after run", edges - run_edge));
    if (pulse_edge >= 0 && edges - pulse_edge != 4 && edges - pulse_edge != SETTLE_CYCLES + 4)
      fail($sformatf("comparator clocks %0d clocks apart", edges - pulse_edge));
    if ((pulse_edge < 0 || edges - pulse_edge > 4) && (trim !== 6'b100000 || trim_stable < SETTLE_CYCLES))
      fail($sformatf("search began from trim %0d held %0d clocks", trim, trim_stable));
    pulse_edge = edges;
  end

  task automatic apply_reset();
    rst_n = 1'b0;
    #(PERIOD * 3);
    if (outputs_unknown()) begin
      unknown_outputs++;
      $display("FAIL at %t: unknown output in reset", $realtime);
    end
    if (run !== 1'b0 || cal_done !== 1'b0 || cmp_clk !== 1'b0 ||
        code_dac !== 6'd0 || trim !== 6'b100000)
      fail($sformatf("reset state run %b cal_done %b cmp_clk %b code_dac %0d trim %0d",
                     run, cal_done, cmp_clk, code_dac, trim));
  endtask

  // Release reset away from the clock edge and count clocks to cal_done
  task automatic calibrate(output int taken);
    @(negedge clk);
    #(PERIOD / 4);
    rst_n = 1'b1;
    taken = 0;
    while (cal_done !== 1'b1 && taken < MAX_CAL_CYCLES + 50) begin
      @(posedge clk);
      taken++;
      #1ns;
    end
  endtask

  task automatic check_code_follows();
    for (int value = 0; value < 64; value += 7) begin
      code = value[5:0];
      #10ns;
      if (code_dac !== code)
        fail($sformatf("code_dac %0d for code %0d", code_dac, code));
    end
    code = 6'd0;
  endtask

  task automatic run_good_target(input int value, input bit with_code_check);
    int taken;
    target = value;
    cmp_mode = CMP_TRIM;
    apply_reset();
    bias_ok = 1'b1;
    cmp_pulses = 0;
    calibrate(taken);
    if (cal_done !== 1'b1)
      fail($sformatf("target %0d gave no cal_done", value));
    else if (taken >= MAX_CAL_CYCLES)
      fail($sformatf("target %0d took %0d cycles", value, taken));
    if (trim !== value[5:0])
      fail($sformatf("target %0d ended at trim %0d", value, trim));
    if (cmp_pulses != 6)
      fail($sformatf("target %0d used %0d comparator clocks", value, cmp_pulses));
    if (run !== 1'b1)
      fail($sformatf("run low after calibration to %0d", value));
    if (with_code_check) check_code_follows();
  endtask

  task automatic run_bad(input int mode, input int value, input string name);
    target = value;
    cmp_mode = mode;
    apply_reset();
    bias_ok = 1'b1;
    rst_n = 1'b1;
    cmp_pulses = 0;
    repeat (BAD_WATCH_CYCLES) begin
      @(posedge clk);
      #1ns;
      if (cal_done !== 1'b0) begin
        fail($sformatf("%s gave cal_done at trim %0d", name, trim));
        break;
      end
    end
    if (run !== 1'b1)
      fail($sformatf("%s dropped run", name));
    if (cmp_pulses < 30)
      fail($sformatf("%s did not search again (%0d comparator clocks)", name, cmp_pulses));
    cmp_mode = CMP_TRIM;
  endtask

  // Wait a given number of clocks into a calibration
  task automatic start_and_wait(input int value, input int clocks);
    target = value;
    cmp_mode = CMP_TRIM;
    apply_reset();
    bias_ok = 1'b1;
    @(negedge clk);
    rst_n = 1'b1;
    repeat (clocks) @(posedge clk);
    #(PERIOD / 3);
  endtask

  task automatic expect_idle(input string when);
    if (run !== 1'b0 || cal_done !== 1'b0 || code_dac !== 6'd0 || cmp_clk !== 1'b0 ||
        trim !== 6'b100000)
      fail($sformatf("%s: run %b cal_done %b code_dac %0d cmp_clk %b trim %0d",
                     when, run, cal_done, code_dac, cmp_clk, trim));
  endtask

  task automatic finish_after_restart(input int value, input string when);
    int taken = 0;
    while (cal_done !== 1'b1 && taken < MAX_CAL_CYCLES + 50) begin
      @(posedge clk);
      taken++;
      #1ns;
    end
    if (cal_done !== 1'b1 || trim !== value[5:0])
      fail($sformatf("%s: cal_done %b trim %0d, want %0d", when, cal_done, trim, value));
    else if (taken >= MAX_CAL_CYCLES)
      fail($sformatf("%s: took %0d cycles", when, taken));
  endtask

  initial begin
    int taken;

    $timeformat(-6, 3, " us", 0);

    // Reset and the wait for bias_ok
    #(PERIOD / 3);
    apply_reset();
    @(negedge clk);
    rst_n = 1'b1;
    repeat (20) begin
      @(posedge clk);
      #1ns;
      if (run !== 1'b0 || code_dac !== 6'd0 || cal_done !== 1'b0)
        fail("active before bias_ok");
    end
    target = 21;
    bias_ok = 1'b1;
    repeat (5) @(posedge clk);
    #1ns;
    if (run !== 1'b1 || code_dac !== 6'd63)
      fail("run or code_dac not set after bias_ok");
    finish_after_restart(21, "late bias_ok");
    check_code_follows();

    // Every good target
    for (int value = 1; value <= 62; value++)
      run_good_target(value, value % 8 == 3);

    // Results at the ends of the range are not trusted
    run_bad(CMP_TRIM, 0, "target 0");
    run_bad(CMP_TRIM, 63, "target 63");
    run_bad(CMP_LOW, 0, "comparator stuck at 0");
    run_bad(CMP_HIGH, 0, "comparator stuck at 1");

    // A supply that comes good after one bad search
    target = 63;
    cmp_mode = CMP_TRIM;
    apply_reset();
    bias_ok = 1'b1;
    rst_n = 1'b1;
    repeat (80) @(posedge clk);
    target = 44;
    finish_after_restart(44, "recovery after a bad search");

    // bias_ok drop in mid-search
    start_and_wait(37, 55);
    bias_ok = 1'b0;
    repeat (3) @(posedge clk);
    #1ns;
    expect_idle("bias_ok drop in search");
    #(PERIOD * 10);
    expect_idle("bias_ok low");
    bias_ok = 1'b1;
    finish_after_restart(37, "after bias_ok drop");

    // bias_ok drop after calibration
    bias_ok = 1'b0;
    repeat (3) @(posedge clk);
    #1ns;
    expect_idle("bias_ok drop after cal_done");
    target = 12;
    bias_ok = 1'b1;
    finish_after_restart(12, "after late bias_ok drop");

    // A bias_ok glitch shorter than a clock is ignored or restarts cleanly
    start_and_wait(50, 60);
    bias_ok = 1'b0;
    #(PERIOD / 10);
    bias_ok = 1'b1;
    finish_after_restart(50, "bias_ok glitch");

    // Reset in mid-search, off the clock edge
    start_and_wait(9, 60);
    rst_n = 1'b0;
    #1ns;
    expect_idle("reset in search");
    #(PERIOD * 2);
    @(negedge clk);
    rst_n = 1'b1;
    finish_after_restart(9, "after reset in search");

    // Calibration time from reset with bias_ok high
    target = 40;
    apply_reset();
    bias_ok = 1'b1;
    calibrate(taken);
    $display("calibration takes %0d clocks from reset", taken);
    if (taken >= MAX_CAL_CYCLES || trim !== 6'd40)
      fail($sformatf("final calibration trim %0d in %0d clocks", trim, taken));

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
