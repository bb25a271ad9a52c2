// joitrim_ctrl: power-up Vref trim search and stimulus code multiplexer.
// Once the synchronised bias_ok is seen we hold the DAC at full scale, let the loop
// settle for 40 clocks and run a 6-bit SAR on trim, four clocks per bit with the
// comparator clocked in the last one. A result stuck at either end of the range is
// thrown away and the search repeats. After a good result cal_done is set and
// code_dac follows code without a clock.

`timescale 1ns / 1ps

module joitrim_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       bias_ok,
  input  logic       cmp,
  input  logic [5:0] code,
  output logic       cal_done,
  output logic [5:0] trim,
  output logic [5:0] code_dac,
  output logic       cmp_clk,
  output logic       run
);

  localparam logic [5:0] TRIM_FIRST = 6'b100000;
  localparam logic [5:0] SETTLE_CYCLES = 6'd40;

  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    SEARCH,
    DONE
  } state_t;

  state_t     state;
  logic [1:0] bias_sync;
  logic [5:0] settle_count;
  logic [1:0] phase;
  logic [5:0] trial;
  logic [5:0] kept;

  // bias_ok synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) bias_sync <= 2'b00;
    else        bias_sync <= {bias_sync[0], bias_ok};
  end

  // Bit decided at the end of the comparator cycle
  assign kept = cmp ? (trim & ~trial) : trim;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      settle_count <= '0;
      phase        <= '0;
      trial        <= TRIM_FIRST;
      trim         <= TRIM_FIRST;
      cmp_clk      <= 1'b0;
      run          <= 1'b0;
      cal_done     <= 1'b0;
    end else if (!bias_sync[1]) begin
      state        <= IDLE;
      settle_count <= '0;
      phase        <= '0;
      trial        <= TRIM_FIRST;
      trim         <= TRIM_FIRST;
      cmp_clk      <= 1'b0;
      run          <= 1'b0;
      cal_done     <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          state        <= SETTLE;
          settle_count <= SETTLE_CYCLES - 6'd1;
          run          <= 1'b1;
        end

        SETTLE: begin
          if (settle_count == '0) begin
            state <= SEARCH;
            phase <= '0;
            trial <= TRIM_FIRST;
            trim  <= TRIM_FIRST;
          end else begin
            settle_count <= settle_count - 6'd1;
          end
        end

        // The edge that closes the comparator cycle of one bit also opens
        // cycle 0 of the next, so the next trial bit is set together with
        // the decision on this one.
        SEARCH: begin
          phase   <= phase + 2'd1;
          cmp_clk <= (phase == 2'd2);
          if (phase == 2'd3) begin
            trial <= trial >> 1;
            if (trial[0]) begin
              if (kept == '0 || kept == '1) begin
                state        <= SETTLE;
                settle_count <= SETTLE_CYCLES - 6'd1;
                trim         <= TRIM_FIRST;
              end else begin
                state    <= DONE;
                trim     <= kept;
                cal_done <= 1'b1;
              end
            end else begin
              trim <= kept | (trial >> 1);
            end
          end
        end

        DONE: ;

        default: state <= IDLE;
      endcase
    end
  end

  // Stimulus path
  always_comb begin
    if (cal_done) code_dac = code;
    else          code_dac = {6{run}};
  end

endmodule
