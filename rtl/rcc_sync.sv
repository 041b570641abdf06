// Two-flop synchronizer

module rcc_sync (
  input  logic clock,
  input  logic rst_n,
  input  logic data_in,
  output logic data_out
);

  logic first;

  always_ff @(posedge clock or negedge rst_n)
    if (!rst_n) begin
      first    <= 1'b0;
      data_out <= 1'b0;
    end else begin
      first    <= data_in;
      data_out <= first;
    end

endmodule
