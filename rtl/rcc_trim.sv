// Ratio trim of the compensating current

module rcc_trim (
  input  logic       REF,
  input  logic       rst_n,
  input  logic       start,
  input  logic       cancel,
  input  logic       locked,
  input  logic       CMP_HI,
  input  logic       CMP_LO,
  output logic [3:0] code,
  output logic       hold,
  output logic       force_up,
  output logic       force_down,
  output logic       fine,
  output logic       running,
  output logic       timeout
);

  localparam logic [3:0] RESET_CODE = 4'd8;
  localparam int SETTLE_CYCLES  = 128;
  localparam int GAP_CYCLES     = 128;
  localparam int QUIET_CYCLES   = 2;
  localparam int COUPLES        = 4;
  localparam int STEP_LIMIT     = 6;
  localparam int WALK_LIMIT     = 48;
  localparam int TIMEOUT_CYCLES = 50000;

  typedef enum logic [2:0] {IDLE, GAP, QUIET, SEEK, PAUSE, FIRST, SECOND} state_t;

  state_t             state;
  logic [15:0]        timer;
  logic [7:0]         wait_cycles;
  logic               mirror;
  logic               counted;
  logic               placed;
  logic               toward;
  logic               pulsed;
  logic [5:0]         steps;
  logic signed [6:0]  walk;
  logic signed [6:0]  walk_high;
  logic signed [10:0] sum;
  logic [1:0]         couple;
  logic [2:0]         step;
  logic               reading;
  logic signed [10:0] pair_sum;
  logic signed [10:0] shift;
  logic signed [5:0]  next_code;

  // mirror order: start at CMP_LO, UP first, read with CMP_LO
  assign reading   = mirror ? CMP_LO : CMP_HI;
  assign pair_sum  = sum + 11'(walk_high) - 11'(walk);
  assign shift     = (pair_sum + 11'sd2) >>> 2;
  assign next_code = $signed({2'b00, code}) - 6'(shift < -16 ? -11'sd16 : shift > 16 ? 11'sd16 : shift);

  always_ff @(posedge REF or negedge rst_n)
    if (!rst_n) begin
      state       <= IDLE;
      code        <= RESET_CODE;
      hold        <= 1'b0;
      force_up    <= 1'b0;
      force_down  <= 1'b0;
      fine        <= 1'b0;
      running     <= 1'b0;
      timeout     <= 1'b0;
      timer       <= '0;
      wait_cycles <= '0;
      mirror      <= 1'b0;
      counted     <= 1'b0;
      placed      <= 1'b0;
      toward      <= 1'b0;
      pulsed      <= 1'b0;
      steps       <= '0;
      walk        <= '0;
      walk_high   <= '0;
      sum         <= '0;
      couple      <= '0;
      step        <= '0;
    end else begin
      force_up   <= 1'b0;
      force_down <= 1'b0;
      fine       <= 1'b0;
      timeout    <= 1'b0;

      if (cancel) begin
        state   <= IDLE;
        hold    <= 1'b0;
        running <= 1'b0;

      // start from the present code
      end else if (state == IDLE) begin
        if (start) begin
          running     <= 1'b1;
          timer       <= '0;
          step        <= '0;
          couple      <= '0;
          sum         <= '0;
          mirror      <= 1'b0;
          wait_cycles <= '0;
          state       <= GAP;
        end

      // give up after 1 ms with the reset code
      end else if (timer == 16'(TIMEOUT_CYCLES - 1)) begin
        code    <= RESET_CODE;
        timeout <= 1'b1;
        hold    <= 1'b0;
        running <= 1'b0;
        state   <= IDLE;

      // pause while the loop is out of lock, then repeat the couple
      end else if (!locked) begin
        timer       <= timer + 16'd1;
        hold        <= 1'b0;
        mirror      <= 1'b0;
        wait_cycles <= '0;
        state       <= GAP;

      end else begin
        timer <= timer + 16'd1;
        case (state)

          // let automatic recentring run between pairs
          GAP: begin
            hold <= 1'b0;
            if (wait_cycles == 8'(GAP_CYCLES - 1)) begin
              wait_cycles <= '0;
              hold        <= 1'b1;
              state       <= QUIET;
            end else begin
              wait_cycles <= wait_cycles + 8'd1;
            end
          end

          QUIET:
            if (wait_cycles == 8'(QUIET_CYCLES - 1)) begin
              counted <= 1'b0;
              placed  <= 1'b0;
              toward  <= 1'b0;
              pulsed  <= 1'b0;
              steps   <= '0;
              walk    <= '0;
              state   <= SEEK;
            end else begin
              wait_cycles <= wait_cycles + 8'd1;
            end

          // walk to the trip point in fine steps, one step every second cycle
          SEEK:
            if (pulsed) begin
              pulsed <= 1'b0;
            end else if (steps == 6'(WALK_LIMIT)) begin
              mirror      <= 1'b0;
              wait_cycles <= '0;
              state       <= GAP;
            end else if (toward && reading) begin
              wait_cycles <= '0;
              if (!counted && !placed) begin
                state <= PAUSE;
              end else if (!counted) begin
                force_up   <= mirror;
                force_down <= !mirror;
                state      <= FIRST;
              end else if (!mirror) begin
                walk_high <= walk;
                mirror    <= 1'b1;
                state     <= GAP;
              end else begin
                mirror <= 1'b0;
                state  <= GAP;
                if (couple != 2'(COUPLES - 1)) begin
                  couple <= couple + 2'd1;
                  sum    <= pair_sum;
                end else if (shift == 0 || step == 3'(STEP_LIMIT - 1)) begin
                  code    <= shift == 0 ? code : next_code < 0 ? 4'd0 : next_code > 15 ? 4'd15 : 4'(next_code);
                  hold    <= 1'b0;
                  running <= 1'b0;
                  state   <= IDLE;
                end else begin
                  code   <= next_code < 0 ? 4'd0 : next_code > 15 ? 4'd15 : 4'(next_code);
                  step   <= step + 3'd1;
                  couple <= '0;
                  sum    <= '0;
                end
              end
            end else begin
              toward <= toward | !reading;
              pulsed <= 1'b1;
              steps  <= steps + 6'd1;
              fine   <= 1'b1;
              if (reading == mirror) begin
                force_up <= 1'b1;
                walk     <= walk + 7'sd1;
              end else begin
                force_down <= 1'b1;
                walk       <= walk - 7'sd1;
              end
            end

          // settle after the first walk and walk again, so that the Vi error of its fine steps is gone
          PAUSE:
            if (wait_cycles == 8'(SETTLE_CYCLES - 1)) begin
              placed <= 1'b1;
              toward <= 1'b0;
              steps  <= '0;
              state  <= SEEK;
            end else begin
              wait_cycles <= wait_cycles + 8'd1;
            end

          // coarse pair: away from the trip point, settle, then back
          FIRST: begin
            if (wait_cycles == 8'(SETTLE_CYCLES - 1)) begin
              force_up   <= !mirror;
              force_down <= mirror;
              state      <= SECOND;
            end
            wait_cycles <= wait_cycles + 8'd1;
          end

          default: begin
            counted <= 1'b1;
            toward  <= 1'b0;
            pulsed  <= 1'b0;
            steps   <= '0;
            walk    <= '0;
            state   <= SEEK;
          end
        endcase
      end
    end

endmodule
