// DIVCLK window counter

module rcc_divcount (
  input  logic       REF,
  input  logic       rst_n,
  input  logic       DIVCLK,
  input  logic       start,
  input  logic [7:0] window,
  output logic       done,
  output logic [9:0] count
);

  localparam int DRAIN_LIMIT = 255;

  typedef enum logic [1:0] {IDLE, OPEN, DRAIN} state_t;

  state_t     state;
  logic       request;
  logic [7:0] remaining;
  logic [7:0] drain_cycles;
  logic       seen_ack;
  logic       ack;

  // count on DIVCLK while the request is seen
  logic [2:0] request_sync;
  logic [9:0] divclk_count;

  always_ff @(posedge DIVCLK or negedge rst_n)
    if (!rst_n) begin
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
      state        <= IDLE;
      request      <= 1'b0;
      remaining    <= '0;
      drain_cycles <= '0;
      seen_ack     <= 1'b0;
      done         <= 1'b0;
      count        <= '0;
    end else begin
      done <= 1'b0;
      case (state)
        IDLE:
          if (start) begin
            request   <= 1'b1;
            remaining <= window - 8'd1;
            seen_ack  <= 1'b0;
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

endmodule
