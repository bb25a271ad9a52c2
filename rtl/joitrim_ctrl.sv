// joitrim_ctrl: power-up trim of Vref and the stimulus code multiplexer.
// After reset we raise run with the DAC at zero once bias and vdd are good, and wait until
// they, calref headroom and the read-back of run have held together for the settle count,
// and for 1 ms if vdd came up after vddh. A range check at trim 63 and trim 0
// then comes ahead of a 6-bit SAR on trim, both with the DAC at full scale, and a lost
// condition aborts them. The trim found is held until the next reset. A later loss of
// bias or vdd parks the sink for the rest of the running phase: it resumes only once both
// have been back for the resume count and code has been seen at zero. Between phases the
// cascode is parked too (run low) after a few clocks at code zero, and any nonzero code
// raises run again at once. In HFCS mode the output stage's clock runs only while a
// nonzero code is sunk after calibration.

`timescale 1ns / 1ps

module joitrim_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       bias_ok,
  input  logic       head_ok,
  input  logic       vdd_ok,
  input  logic       run_ok,
  input  logic       cmp,
  input  logic [5:0] code,
  input  logic       hfcs,
  output logic       cal_done,
  output logic       cal_fail,
  output logic [5:0] trim,
  output logic [5:0] code_dac,
  output logic       cmp_clk,
  output logic       run,
  output logic       hfcs_run
);

  // Counts from the measured settling, each with a margin of at least two. A range-check
  // trial only has to land clear of calref, which takes under 0.2 us, so it is held for
  // one clock. A search trial settles to a tenth of a tap within about 1.05 us, so it is
  // held for three. The bias and Vref settle to 0.1% within 2.5 us of bias_ok.
  localparam int SETTLE_CYCLES = 8;
  localparam int RANGE_DECISION_CYCLES = 2;
  localparam int SEARCH_DECISION_CYCLES = 4;
  localparam int RESUME_CYCLES = 20;


  // A calibration taken on a rising vdd holds a trim for the wrong gate drive. When vdd_ok
  // is seen low while bias_ok is high, vdd is still coming up after vddh, and we wait
  // until vdd-good has held for 1 ms, the slowest vdd ramp we allow. vddh coming up last
  // raises both flags together and needs no such wait.
  localparam int RAMP_CYCLES = 1024;

  // The wait for the start conditions must outlast the slowest vddh ramp (about 4 ms)
  // and the settle counts after it.
  localparam int TIMEOUT_CYCLES = 8192;

  // A condition lost just before the last decision reaches the state machine up to three
  // clocks later, so the result is only taken after three more clocks in good condition.
  localparam int CONFIRM_CYCLES = 3;

  localparam logic [5:0] TRIM_RESET = 6'd0;
  localparam logic [5:0] TRIM_MSB = 6'b100000;

  localparam int WAIT_BITS = $clog2(TIMEOUT_CYCLES);
  localparam logic [WAIT_BITS-1:0] WAIT_LAST = WAIT_BITS'(TIMEOUT_CYCLES - 1);
  localparam logic [5:0] SETTLE_LAST = 6'(SETTLE_CYCLES - 1);
  localparam logic [5:0] RESUME_LAST = 6'(RESUME_CYCLES - 1);
  localparam logic [5:0] CONFIRM_LAST = 6'(CONFIRM_CYCLES - 1);
  localparam logic [1:0] RANGE_LAST = 2'(RANGE_DECISION_CYCLES - 1);
  localparam logic [1:0] SEARCH_LAST = 2'(SEARCH_DECISION_CYCLES - 1);
  localparam int RAMP_BITS = $clog2(RAMP_CYCLES);
  localparam logic [RAMP_BITS-1:0] RAMP_LAST = RAMP_BITS'(RAMP_CYCLES - 1);

  typedef enum logic [3:0] {
    WAIT,
    CHECK_HIGH,
    CHECK_LOW,
    SEARCH,
    CONFIRM,
    DONE,
    PARK,
    RESUME,
    FAIL
  } state_t;

  state_t     state, state_next;
  logic [1:0] reset_sync;
  logic       reset_n;
  logic [3:0] sample, seen;
  logic       start_ok, powered, run_seen, measuring;
  logic       full_scale;
  logic [1:0] phase, phase_next;
  logic [5:0] trial, trial_next;
  logic [5:0] trim_next, kept;
  logic       retried, retried_next;
  logic [WAIT_BITS-1:0] wait_count, wait_next;
  logic [5:0] hold_count, hold_next;
  logic [1:0] prime;
  logic       late;
  logic [RAMP_BITS-1:0] ramp_count;
  logic       code_zero, run_hold;
  logic [1:0] zero_sync;
  logic       zero_held;
  logic       zero_seen, zero_seen_next;
  logic       idle;

  // Reset: asserted at once, released on the clock
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // Condition synchronisers
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      sample <= '0;
      seen   <= '0;
    end else begin
      sample <= {bias_ok, head_ok, vdd_ok, run_ok};
      seen   <= sample;
    end
  end

  // Late vdd: vdd_ok low with bias_ok high once the synchronisers are primed
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      prime      <= 2'd0;
      late       <= 1'b0;
      ramp_count <= '0;
    end else begin
      if (prime != 2'd3) prime <= prime + 2'd1;
      if (prime == 2'd3 && seen[3] && !seen[1] && state == WAIT) late <= 1'b1;
      if (!(seen[1] && seen[0]))    ramp_count <= '0;
      else if (ramp_count != RAMP_LAST) ramp_count <= ramp_count + 1'b1;
    end
  end

  // Code zero, synchronised for the state machine; run itself follows the raw code
  assign code_zero = (code == 6'd0);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) zero_sync <= 2'b00;
    else          zero_sync <= {zero_sync[0], code_zero};
  end

  assign zero_held = zero_sync[1];

  // run_ok only counts while run is high, which holds in every state that reads it
  assign start_ok = &seen;
  assign powered  = seen[3] & seen[1];
  assign run_seen = seen[0];

  assign measuring = (state == CHECK_HIGH) || (state == CHECK_LOW) ||
                     (state == SEARCH) || (state == CONFIRM);

  // SAR bit: kept when the current is not above 1 mA
  assign kept = cmp ? (trim & ~trial) : trim;

  // Next state
  always_comb begin
    state_next   = state;
    phase_next   = phase;
    trial_next   = trial;
    trim_next    = trim;
    retried_next = retried;
    wait_next    = wait_count;
    hold_next    = hold_count;
    zero_seen_next = zero_seen;

    case (state)
      WAIT: begin
        wait_next = wait_count + 1'b1;
        hold_next = !start_ok ? 6'd0 : (hold_count == SETTLE_LAST ? hold_count : hold_count + 6'd1);
        if (start_ok && hold_count == SETTLE_LAST && (!late || ramp_count == RAMP_LAST)) begin
          state_next = CHECK_HIGH;
          phase_next = 2'd0;
          trim_next  = 6'd63;
        end else if (wait_count == WAIT_LAST) begin
          state_next = FAIL;
        end
      end

      // Each decision holds its trim and clocks the comparator in its last clock. The edge
      // that ends that clock takes cmp and sets the next trim.
      CHECK_HIGH: begin
        phase_next = (phase == RANGE_LAST) ? 2'd0 : phase + 2'd1;
        if (phase == RANGE_LAST) begin
          if (cmp) begin
            state_next = CHECK_LOW;
            trim_next  = 6'd0;
          end else begin
            state_next = FAIL;
          end
        end
      end

      CHECK_LOW: begin
        phase_next = (phase == RANGE_LAST) ? 2'd0 : phase + 2'd1;
        if (phase == RANGE_LAST) begin
          if (cmp) begin
            state_next = FAIL;
          end else begin
            state_next = SEARCH;
            trial_next = TRIM_MSB;
            trim_next  = TRIM_MSB;
          end
        end
      end

      SEARCH: begin
        phase_next = (phase == SEARCH_LAST) ? 2'd0 : phase + 2'd1;
        if (phase == SEARCH_LAST) begin
          if (trial == 6'd1) begin
            state_next = CONFIRM;
            trim_next  = kept;
            hold_next  = 6'd0;
          end else begin
            trial_next = trial >> 1;
            trim_next  = kept | (trial >> 1);
          end
        end
      end

      CONFIRM: begin
        hold_next = hold_count + 6'd1;
        if (hold_count == CONFIRM_LAST)
          state_next = DONE;
      end

      DONE: begin
        if (!powered) begin
          state_next     = PARK;
          hold_next      = 6'd0;
          zero_seen_next = 1'b0;
        end
      end

      // A park cuts the running phase: the sink stays off until code has been back at
      // zero, so it never rejoins a phase part-way.
      PARK: begin
        zero_seen_next = zero_seen | zero_held;
        hold_next = powered ? hold_count + 6'd1 : 6'd0;
        if (powered && hold_count == RESUME_LAST)
          state_next = RESUME;
      end

      RESUME: begin
        zero_seen_next = zero_seen | zero_held;
        if (!powered) begin
          state_next = PARK;
          hold_next  = 6'd0;
        end else if (run_seen && zero_seen_next) begin
          state_next = DONE;
        end
      end

      FAIL: ;

      default: state_next = FAIL;
    endcase

    // Abort: back to the settle wait once, then park for good
    if (measuring && !start_ok) begin
      if (retried) state_next = FAIL;
      else         state_next = WAIT;
      retried_next = 1'b1;
      wait_next    = '0;
      hold_next    = 6'd0;
    end

    if (state_next == WAIT || state_next == FAIL)
      trim_next = TRIM_RESET;
  end

  // State and registered outputs
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state      <= WAIT;
      phase      <= 2'd0;
      trial      <= TRIM_MSB;
      trim       <= TRIM_RESET;
      retried    <= 1'b0;
      wait_count <= '0;
      hold_count <= 6'd0;
      zero_seen  <= 1'b0;
      idle       <= 1'b0;
      run_hold   <= 1'b0;
      full_scale <= 1'b0;
      cmp_clk    <= 1'b0;
      cal_done   <= 1'b0;
      cal_fail   <= 1'b0;
    end else begin
      state      <= state_next;
      phase      <= phase_next;
      trial      <= trial_next;
      trim       <= trim_next;
      retried    <= retried_next;
      wait_count <= wait_next;
      hold_count <= hold_next;
      zero_seen  <= zero_seen_next;
      idle       <= (state_next == DONE) && zero_held;
      run_hold   <= (state_next != PARK) && (state_next != FAIL) && (state_next != WAIT || powered);
      full_scale <= (state_next == CHECK_HIGH) || (state_next == CHECK_LOW) ||
                    (state_next == SEARCH);
      cmp_clk    <= ((state_next == CHECK_HIGH) || (state_next == CHECK_LOW)) && phase_next == RANGE_LAST ||
                    (state_next == SEARCH) && phase_next == SEARCH_LAST;
      cal_done   <= (state_next == DONE);
      cal_fail   <= (state_next == FAIL);
    end
  end

  // Idle park between phases: two clocks after code reaches zero the cascode is parked,
  // and a nonzero code lifts run in the same instant as it reaches the DAC.
  assign run = run_hold & ~(idle & code_zero);

  // The HFCS stage's clock starts and stops with the code, so out is never left open
  // while the DAC sinks, and it stops at once on a park, which drops cal_done.
  assign hfcs_run = hfcs & cal_done & ~code_zero;

  // Stimulus path
  always_comb begin
    if (cal_done) code_dac = code;
    else          code_dac = {6{full_scale}};
  end

endmodule
