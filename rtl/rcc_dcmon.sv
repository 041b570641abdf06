// DC-control event rate monitor

module rcc_dcmon (
  input  logic       REF,
  input  logic       rst_n,
  input  logic       DC_EN,
  input  logic       CMP_HI,
  input  logic       CMP_LO,
  input  logic       locked,
  input  logic [7:0] limit,
  output logic [7:0] events,
  output logic       alarm
);

  localparam int WINDOW = 1024;

  logic [9:0] cycles;
  logic [7:0] running_count;
  logic       window_locked;
  logic       event_seen;
  logic [1:0] enable_delay;

  // CMP_HI and CMP_LO arrive through two flops, so DC_EN is delayed to match
  assign event_seen = enable_delay[1] && (CMP_HI || CMP_LO);

  always_ff @(posedge REF or negedge rst_n)
    if (!rst_n) enable_delay <= '0;
    else        enable_delay <= {enable_delay[0], DC_EN};

  // count events over each window, judged only where the whole window was locked
  always_ff @(posedge REF or negedge rst_n)
    if (!rst_n) begin
      cycles        <= '0;
      running_count <= '0;
      window_locked <= 1'b0;
      events        <= '0;
      alarm         <= 1'b0;
    end else begin
      alarm  <= 1'b0;
      cycles <= cycles + 10'd1;
      if (cycles == 10'(WINDOW - 1)) begin
        events        <= running_count;
        alarm         <= window_locked && locked && running_count > limit;
        running_count <= 8'(event_seen);
        window_locked <= locked;
      end else begin
        if (event_seen && running_count != 8'hff)
          running_count <= running_count + 8'd1;
        window_locked <= window_locked & locked;
      end
    end

endmodule
