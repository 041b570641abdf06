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

  // A fine step is read back on the fourth edge after it starts: the comparator latches at the
  // edge that ends the step, and CMP_HI and CMP_LO arrive here through two more flops.
  localparam logic [1:0] STEP_SPACING = 2'd3;
  localparam logic [1:0] FIRST_DELAY  = 2'd2;

  typedef enum logic [2:0] {IDLE, GAP, QUIET, SEEK, PAUSE, FIRST, SECOND} state_t;

  state_t             state;
  logic [15:0]        timer;
  logic [7:0]         wait_cycles;
  logic [1:0]         spacing;
  logic               mirror;
  logic               counted;
  logic               placed;
  logic               toward;
  logic [5:0]         steps;
  logic signed [6:0]  walk;
  logic signed [6:0]  walk_high;
  logic signed [10:0] sum;
  logic [1:0]         couple;
  logic [2:0]         step;
  logic [3:0]         start_code;
  logic               forced;
  logic               reading;
  logic signed [10:0] pair_sum;
  logic signed [10:0] shift;
  logic signed [5:0]  next_code;
  logic [3:0]         limited_code;

  // mirror order: start at CMP_LO, UP first, read with CMP_LO
  assign reading      = mirror ? CMP_LO : CMP_HI;
  assign forced       = force_up || force_down;
  assign pair_sum     = sum + 11'(walk_high) - 11'(walk);
  assign shift        = (pair_sum + 11'sd2) >>> 2;
  assign next_code    = $signed({2'b00, code}) - 6'(shift < -16 ? -11'sd16 : shift > 16 ? 11'sd16 : shift);
  assign limited_code = next_code < 0 ? 4'd0 : next_code > 15 ? 4'd15 : 4'(next_code);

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
      spacing     <= '0;
      mirror      <= 1'b0;
      counted     <= 1'b0;
      placed      <= 1'b0;
      toward      <= 1'b0;
      steps       <= '0;
      walk        <= '0;
      walk_high   <= '0;
      sum         <= '0;
      couple      <= '0;
      step        <= '0;
      start_code  <= RESET_CODE;
    end else begin
      force_up   <= 1'b0;
      force_down <= 1'b0;
      timeout    <= 1'b0;

      // a stopped trim leaves the code it started from
      // DC_FINE and the hold stay for one more cycle after a fine step that is still running.
      if (cancel) begin
        if (state != IDLE) code <= start_code;
        state   <= IDLE;
        hold    <= fine && forced;
        running <= 1'b0;
        if (!forced) fine <= 1'b0;

      // start from the present code
      end else if (state == IDLE) begin
        hold <= 1'b0;
        if (start) begin
          running     <= 1'b1;
          start_code  <= code;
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
        hold    <= fine && forced;
        running <= 1'b0;
        state   <= IDLE;
        if (!forced) fine <= 1'b0;

      // pause while the loop is out of lock, then repeat the couple
      end else if (!locked) begin
        timer       <= timer + 16'd1;
        hold        <= fine && forced;
        mirror      <= 1'b0;
        wait_cycles <= '0;
        state       <= GAP;
        if (!forced) fine <= 1'b0;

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
              steps   <= '0;
              walk    <= '0;
              spacing <= FIRST_DELAY;
              state   <= SEEK;
            end else begin
              wait_cycles <= wait_cycles + 8'd1;
            end

          // walk to the trip point in fine steps
          // DC_FINE rises one cycle before the first step and falls on the edge that ends the walk,
          // so it never changes while a forced event runs.
          SEEK:
            if (spacing != 0) begin
              spacing <= spacing - 2'd1;
              if (spacing == 2'd1) fine <= 1'b1;
            end else if (steps == 6'(WALK_LIMIT)) begin
              fine        <= 1'b0;
              mirror      <= 1'b0;
              wait_cycles <= '0;
              state       <= GAP;
            end else if (toward && reading) begin
              fine        <= 1'b0;
              wait_cycles <= '0;
              if (!counted && !placed) begin
                state <= PAUSE;
              end else if (!counted) begin
                state <= FIRST;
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
                  code    <= shift == 0 ? code : limited_code;
                  hold    <= 1'b0;
                  running <= 1'b0;
                  state   <= IDLE;
                end else begin
                  code   <= limited_code;
                  step   <= step + 3'd1;
                  couple <= '0;
                  sum    <= '0;
                end
              end
            end else begin
              toward  <= toward | !reading;
              spacing <= STEP_SPACING;
              steps   <= steps + 6'd1;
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
              placed  <= 1'b1;
              toward  <= 1'b0;
              steps   <= '0;
              spacing <= FIRST_DELAY;
              state   <= SEEK;
            end else begin
              wait_cycles <= wait_cycles + 8'd1;
            end

          // coarse pair one edge after DC_FINE has fallen: away from the trip point, settle, then back
          FIRST: begin
            if (wait_cycles == 0) begin
              force_up   <= mirror;
              force_down <= !mirror;
            end else if (wait_cycles == 8'(SETTLE_CYCLES)) begin
              force_up   <= !mirror;
              force_down <= mirror;
              state      <= SECOND;
            end
            wait_cycles <= wait_cycles + 8'd1;
          end

          default: begin
            counted <= 1'b1;
            toward  <= 1'b0;
            steps   <= '0;
            walk    <= '0;
            spacing <= FIRST_DELAY;
            state   <= SEEK;
          end
        endcase
      end

      // drop DC_FINE left high by a stopped walk once no forced event runs
      if (state != SEEK && fine && !forced) fine <= 1'b0;
    end

endmodule
