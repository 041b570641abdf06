// DIVCLK window counter

module rcc_divcount (
  input  logic       REF,
  input  logic       rst_n,
  input  logic       DIVCLK,
  input  logic [1:0] owner,
  input  logic       start,
  input  logic [7:0] window,
  output logic       done,
  output logic [9:0] count
);

  localparam int DRAIN_LIMIT  = 255;
  localparam int CLEAR_CYCLES = 3;

  typedef enum logic [1:0] {IDLE, OPEN, DRAIN, CLEAR} state_t;

  state_t     state;
  logic [1:0] owner_seen;
  logic       clear;
  logic [1:0] clear_cycles;
  logic       pending;
  logic [7:0] pending_window;
  logic       request;
  logic [7:0] remaining;
  logic [7:0] drain_cycles;
  logic       seen_ack;
  logic       ack;
  logic       divclk_rst_n;

  // count on DIVCLK while the request is seen
  // The clear resets this side at once. Its release needs no synchronizer because every flop here
  // then loads its reset value again, the request being low.
  logic [2:0] request_sync;
  logic [9:0] divclk_count;

  assign divclk_rst_n = rst_n && !clear;

  always_ff @(posedge DIVCLK or negedge divclk_rst_n)
    if (!divclk_rst_n) begin
      request_sync <= '0;
      divclk_count <= '0;
    end else begin
      request_sync <= {request_sync[1:0], request};
      if (request_sync[1] && !request_sync[2])
        divclk_count <= 10'd1;
      else if (request_sync[1] && divclk_count != '1)
        divclk_count <= divclk_count + 10'd1;
    end

  // return the acknowledge to REF
  rcc_sync ack_sync (.clock(REF), .rst_n, .data_in(request_sync[2]), .data_out(ack));

  // open the window, then read the frozen count
  // The count is read only after the acknowledge has risen and fallen again, when DIVCLK no longer
  // changes it. A ring too slow to answer within DRAIN_LIMIT cycles reads as zero.
  always_ff @(posedge REF or negedge rst_n)
    if (!rst_n) begin
      state          <= CLEAR;
      owner_seen     <= '0;
      clear          <= 1'b1;
      clear_cycles   <= '0;
      pending        <= 1'b0;
      pending_window <= '0;
      request        <= 1'b0;
      remaining      <= '0;
      drain_cycles   <= '0;
      seen_ack       <= 1'b0;
      done           <= 1'b0;
      count          <= '0;
    end else begin
      done       <= 1'b0;
      owner_seen <= owner;

      // drop the window of the old owner and flush both sides of the handshake
      if (owner != owner_seen) begin
        state          <= CLEAR;
        clear          <= 1'b1;
        clear_cycles   <= '0;
        request        <= 1'b0;
        pending        <= start;
        pending_window <= window;
      end else begin
        case (state)
          // hold a start of the new owner until the handshake is quiet
          CLEAR: begin
            if (start) begin
              pending        <= 1'b1;
              pending_window <= window;
            end
            if (owner == '0) begin
              clear_cycles <= '0;
            end else if (clear_cycles == 2'(CLEAR_CYCLES - 1)) begin
              clear <= 1'b0;
              state <= IDLE;
            end else begin
              clear_cycles <= clear_cycles + 2'd1;
            end
          end

          IDLE:
            if (start || pending) begin
              request   <= 1'b1;
              remaining <= (start ? window : pending_window) - 8'd1;
              seen_ack  <= 1'b0;
              pending   <= 1'b0;
              state     <= OPEN;
            end

          OPEN: begin
            seen_ack <= seen_ack | ack;
            if (remaining == 0) begin
              request      <= 1'b0;
              drain_cycles <= '0;
              state        <= DRAIN;
            end else begin
              remaining <= remaining - 8'd1;
            end
          end

          default: begin
            seen_ack     <= seen_ack | ack;
            drain_cycles <= drain_cycles + 8'd1;
            if (seen_ack && !ack) begin
              count <= divclk_count;
              done  <= 1'b1;
              state <= IDLE;
            end else if (drain_cycles == DRAIN_LIMIT) begin
              count <= '0;
              done  <= 1'b1;
              state <= IDLE;
            end
          end
        endcase
      end
    end

endmodule
