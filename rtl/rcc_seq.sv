// Start-up and mode sequencer

module rcc_seq (
  input  logic       REF,
  input  logic       rst_n,
  input  logic       run,
  input  logic       bypass,
  input  logic       relock,
  input  logic       n_written,
  input  logic       out_divide_written,
  input  logic [4:0] n_value,
  input  logic [1:0] out_divide,
  input  logic       ref_selected,
  input  logic       search_done,
  input  logic       search_fail,
  input  logic       lock_claimed,
  input  logic       trim_hold,
  output logic [3:0] state_code,
  output logic       busy,
  output logic       relock_taken,
  output logic       search_start,
  output logic       trim_start,
  output logic       band_fail_set,
  output logic       acquire_timeout_set,
  output logic [2:0] NHALF,
  output logic [1:0] OUTSEL,
  output logic       LOOP_EN,
  output logic       PRESET,
  output logic       DIV_RUN,
  output logic       DC_EN,
  output logic       SEL_REF,
  output logic       OUT_EN,
  output logic       PD
);

  localparam int BIAS_CYCLES    = 100;
  localparam int SWAP_CYCLES    = 8;

  // Give up on lock after 14 us, what is left of the 30 us cold start after the bias wait and a
  // search of 13.5 us. Normal acquisition claims lock within 120 cycles at every corner.
  localparam int ACQUIRE_CYCLES = 700;

  typedef enum logic [3:0] {
    HANDOFF = 4'd0, OFF = 4'd1, BIAS = 4'd2, SEARCH = 4'd3, CLOSE = 4'd4, ACQUIRE = 4'd5,
    UNGATE = 4'd6, RUN = 4'd7, OPEN = 4'd8, SWAP = 4'd9, FAIL = 4'd10, TIMEOUT = 4'd11
  } state_t;

  typedef enum logic [1:0] {TO_OFF, TO_RELOCK, TO_SWAP} target_t;

  state_t     state, next;
  target_t    target, next_target;
  logic [9:0] wait_cycles;
  logic       resting;
  logic       wait_done;
  logic       out_enable;

  assign state_code   = state;
  assign resting      = state == RUN || state == FAIL || state == TIMEOUT;
  assign busy         = !(state == OFF || resting || (state == HANDOFF && target == TO_OFF));
  assign wait_done    = wait_cycles == 10'(BIAS_CYCLES - 1);

  // a relock request waits for a resting state, and power-down drops it
  assign relock_taken = relock && (state == OFF || resting);

  // next state
  always_comb begin
    next        = state;
    next_target = target;
    if (!run && !(state == OFF || (state == HANDOFF && target == TO_OFF))) begin
      next        = HANDOFF;
      next_target = TO_OFF;
    end else begin
      case (state)
        HANDOFF:
          if (ref_selected) begin
            if (target == TO_OFF)         next = OFF;
            else if (target == TO_RELOCK) next = OPEN;
            else                          next = SWAP;
          end
        OFF:     if (run) next = BIAS;
        BIAS:    if (wait_done) next = SEARCH;
        SEARCH:
          if (search_done && search_fail) next = FAIL;
          else if (search_done)           next = CLOSE;
        CLOSE:   next = ACQUIRE;
        ACQUIRE:
          if (lock_claimed)                                next = UNGATE;
          else if (wait_cycles == 10'(ACQUIRE_CYCLES - 1)) next = TIMEOUT;
        UNGATE:  if (wait_cycles == 10'd1) next = RUN;
        RUN:
          if (n_written || relock) begin
            next        = HANDOFF;
            next_target = TO_RELOCK;
          end else if (out_divide_written) begin
            next        = HANDOFF;
            next_target = TO_SWAP;
          end
        OPEN:    next = BIAS;
        SWAP:    if (wait_cycles == 10'(SWAP_CYCLES - 1)) next = RUN;
        FAIL, TIMEOUT:
          if (n_written || relock) next = OPEN;
        default: next = HANDOFF;
      endcase
    end
  end

  always_ff @(posedge REF or negedge rst_n)
    if (!rst_n) begin
      state               <= HANDOFF;
      target              <= TO_OFF;
      wait_cycles         <= '0;
      search_start        <= 1'b0;
      trim_start          <= 1'b0;
      band_fail_set       <= 1'b0;
      acquire_timeout_set <= 1'b0;
      NHALF               <= 3'd0;
      OUTSEL              <= 2'd0;
      LOOP_EN             <= 1'b0;
      PRESET              <= 1'b1;
      DIV_RUN             <= 1'b0;
      DC_EN               <= 1'b0;
      SEL_REF             <= 1'b1;
      out_enable          <= 1'b0;
      PD                  <= 1'b0;
    end else begin
      state               <= next;
      target              <= next_target;
      wait_cycles         <= next == state ? wait_cycles + 10'd1 : '0;
      search_start        <= state == BIAS && next == SEARCH;
      trim_start          <= state == UNGATE && next == RUN;
      band_fail_set       <= state == SEARCH && next == FAIL;
      acquire_timeout_set <= state == ACQUIRE && next == TIMEOUT;

      // recentring only once REF runs and the loop is closed
      DC_EN <= LOOP_EN && !trim_hold;

      case (next)
        HANDOFF: SEL_REF <= 1'b1;

        OFF: begin
          PD         <= 1'b1;
          LOOP_EN    <= 1'b0;
          PRESET     <= 1'b1;
          DIV_RUN    <= 1'b0;
          DC_EN      <= 1'b0;
          SEL_REF    <= 1'b1;
          out_enable <= bypass;
          NHALF      <= n_value[3:1];
          OUTSEL     <= out_divide;
        end

        BIAS: begin
          PD         <= 1'b0;
          out_enable <= out_enable | bypass;
        end

        SEARCH: begin
          DIV_RUN    <= 1'b1;
          out_enable <= out_enable | bypass;
        end

        // hold both dividers for one cycle so that the counter restarts from this REF edge
        CLOSE: DIV_RUN <= 1'b0;

        // close the loop and start the dividers on the same edge
        ACQUIRE: begin
          LOOP_EN <= 1'b1;
          DIV_RUN <= 1'b1;
          PRESET  <= 1'b0;
        end

        UNGATE: out_enable <= 1'b1;

        RUN: begin
          SEL_REF    <= bypass;
          out_enable <= 1'b1;
        end

        OPEN: begin
          LOOP_EN <= 1'b0;
          PRESET  <= 1'b1;
          DIV_RUN <= 1'b0;
          DC_EN   <= 1'b0;
          NHALF   <= n_value[3:1];
        end

        SWAP: OUTSEL <= out_divide;

        FAIL, TIMEOUT: begin
          LOOP_EN    <= 1'b0;
          PRESET     <= 1'b1;
          DIV_RUN    <= 1'b0;
          DC_EN      <= 1'b0;
          SEL_REF    <= 1'b1;
          out_enable <= bypass;
          OUTSEL     <= out_divide;
        end

        default: ;
      endcase
    end

  // change the output gate on the falling edge, while CLKOUT shows REF, to avoid a runt pulse
  always_ff @(negedge REF or negedge rst_n)
    if (!rst_n) OUT_EN <= 1'b0;
    else        OUT_EN <= out_enable;

endmodule
