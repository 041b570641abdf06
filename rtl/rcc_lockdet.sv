// Lock and loss-of-lock detection

module rcc_lockdet (
  input  logic       REF,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       LD_NEAR,
  input  logic       LD_FAR,
  output logic       locked,
  output logic       lost,
  output logic       count_start,
  output logic [7:0] count_window,
  input  logic       count_done,
  input  logic [9:0] count
);

  localparam int LOCK_CYCLES = 64;
  localparam int FAR_CYCLES  = 4;
  localparam int WINDOW      = 32;
  localparam int SLACK       = 1;

  logic [6:0] near_cycles;
  logic [2:0] far_cycles;
  logic       window_open;
  logic       window_locked;
  logic       mismatch;
  logic       far_lost;

  assign count_window = 8'(WINDOW);
  assign mismatch     = count < 10'(WINDOW - SLACK) || count > 10'(WINDOW + SLACK);
  assign far_lost     = LD_FAR && far_cycles == 3'(FAR_CYCLES - 1);

  always_ff @(posedge REF or negedge rst_n)
    if (!rst_n) begin
      locked        <= 1'b0;
      lost          <= 1'b0;
      near_cycles   <= '0;
      far_cycles    <= '0;
      count_start   <= 1'b0;
      window_open   <= 1'b0;
      window_locked <= 1'b0;
    end else begin
      lost        <= 1'b0;
      count_start <= 1'b0;
      if (!enable) begin
        locked        <= 1'b0;
        near_cycles   <= '0;
        far_cycles    <= '0;
        window_open   <= 1'b0;
        window_locked <= 1'b0;
      end else begin

        // run count windows back to back
        if (!window_open) begin
          count_start   <= 1'b1;
          window_open   <= 1'b1;
          window_locked <= locked;
        end else if (count_done) begin
          window_open <= 1'b0;
        end

        // claim lock after 64 cycles in a row with LD_NEAR
        if (!locked) begin
          far_cycles <= '0;
          if (!LD_NEAR) begin
            near_cycles <= '0;
          end else if (near_cycles == 7'(LOCK_CYCLES - 1)) begin
            near_cycles <= '0;
            locked      <= 1'b1;
          end else begin
            near_cycles <= near_cycles + 7'd1;
          end

        // lose it after four cycles in a row with LD_FAR, or a count that misses REF's
        end else if (far_lost || (count_done && window_locked && mismatch)) begin
          locked        <= 1'b0;
          lost          <= 1'b1;
          far_cycles    <= '0;
          window_locked <= 1'b0;
        end else begin
          far_cycles <= LD_FAR ? far_cycles + 3'd1 : '0;
        end
      end
    end

endmodule
