// Band search by counting DIVCLK

module rcc_search (
  input  logic              REF,
  input  logic              rst_n,
  input  logic              start,
  input  logic              cancel,
  input  logic              override_enable,
  input  logic [5:0]        override_band,
  output logic [5:0]        band,
  output logic              active,
  output logic              done,
  output logic              fail,
  output logic signed [7:0] error,
  output logic              count_start,
  output logic [7:0]        count_window,
  input  logic              count_done,
  input  logic [9:0]        count
);

  localparam int SETTLE_CYCLES = 4;
  localparam int COARSE_WINDOW = 32;
  localparam int FINE_WINDOW   = 128;
  localparam int FAIL_LIMIT    = 5;
  localparam int EXTRA_LIMIT   = 4;

  typedef enum logic [2:0] {IDLE, SETTLE, MEASURE, DECIDE, FINISH} state_t;

  state_t             state;
  logic               fine;
  logic [2:0]         bit_index;
  logic [5:0]         code;
  logic [1:0]         stage;
  logic [2:0]         extra;
  logic               upward;
  logic [5:0]         best_band;
  logic [10:0]        best_distance;
  logic signed [10:0] best_error;
  logic [2:0]         settle_cycles;
  logic signed [10:0] count_error;
  logic [10:0]        distance;
  logic               nearer;
  logic [5:0]         sar_code;
  logic [5:0]         new_best;
  logic               walk_up;
  logic               can_walk;

  assign active       = state != IDLE;
  assign count_error  = $signed({1'b0, count}) - (fine ? 11'sd128 : 11'sd32);
  assign distance     = count_error < 0 ? 11'(-count_error) : count_error;
  assign nearer       = distance < best_distance;
  assign count_window = fine ? 8'(FINE_WINDOW) : 8'(COARSE_WINDOW);
  assign sar_code     = count_error > 0 ? band : code;
  assign new_best     = nearer ? band : best_band;

  // direction and room for one more band past the nearest
  assign walk_up  = stage == 2'd3 ? upward : new_best > code;
  assign can_walk = extra != EXTRA_LIMIT[2:0] && (walk_up ? new_best != 6'd63 : new_best != 6'd0) &&
                    (stage == 2'd3 ? nearer : new_best != code);

  always_ff @(posedge REF or negedge rst_n)
    if (!rst_n) begin
      state         <= IDLE;
      band          <= 6'd32;
      done          <= 1'b0;
      fail          <= 1'b0;
      error         <= '0;
      count_start   <= 1'b0;
      fine          <= 1'b0;
      bit_index     <= '0;
      code          <= '0;
      stage         <= '0;
      extra         <= '0;
      upward        <= 1'b0;
      best_band     <= '0;
      best_distance <= '1;
      best_error    <= '0;
      settle_cycles <= '0;
    end else begin
      done        <= 1'b0;
      count_start <= 1'b0;
      if (cancel) state <= IDLE;
      else case (state)
        IDLE:
          if (start) begin
            fail <= 1'b0;
            if (override_enable) begin
              best_band     <= override_band;
              best_distance <= '0;
              best_error    <= '0;
              state         <= FINISH;
            end else begin
              fine          <= 1'b0;
              bit_index     <= 3'd5;
              code          <= '0;
              band          <= 6'b100000;
              best_distance <= '1;
              settle_cycles <= '0;
              state         <= SETTLE;
            end
          end

        // let the ring follow the new band
        SETTLE:
          if (settle_cycles == 3'(SETTLE_CYCLES - 1)) begin
            count_start <= 1'b1;
            state       <= MEASURE;
          end else begin
            settle_cycles <= settle_cycles + 3'd1;
          end

        MEASURE:
          if (count_done) state <= DECIDE;

        DECIDE: begin
          settle_cycles <= '0;
          state         <= SETTLE;

          // successive approximation, BAND 0 being the fastest
          if (!fine) begin
            code <= sar_code;
            if (bit_index == 0) begin
              fine  <= 1'b1;
              stage <= 2'd0;
              extra <= '0;
              band  <= sar_code;
            end else begin
              bit_index <= bit_index - 3'd1;
              band      <= sar_code | (6'd1 << (bit_index - 3'd1));
            end
          end else begin

            // keep the nearest of the chosen band and its neighbours
            if (nearer) begin
              best_band     <= band;
              best_distance <= distance;
              best_error    <= count_error;
            end
            if (stage == 2'd0 && code != 6'd0) begin
              stage <= 2'd1;
              band  <= code - 6'd1;
            end else if (stage != 2'd2 && stage != 2'd3 && code != 6'd63) begin
              stage <= 2'd2;
              band  <= code + 6'd1;

            // walk on while the nearest lies at the edge of those measured
            end else if (can_walk) begin
              stage  <= 2'd3;
              upward <= walk_up;
              extra  <= extra + 3'd1;
              band   <= walk_up ? new_best + 6'd1 : new_best - 6'd1;
            end else begin
              state <= FINISH;
            end
          end
        end

        default: begin
          band  <= best_band;
          fail  <= best_distance > FAIL_LIMIT;
          error <= best_error > 127 ? 8'sd127 : best_error < -128 ? -8'sd128 : 8'(best_error);
          done  <= 1'b1;
          state <= IDLE;
        end
      endcase
    end

endmodule
