// Cold start and hold of the model with the control logic
`timescale 1ps/1fs

module tb_cold;

  localparam real REF_PERIOD_PS = 20000.0;
  localparam logic [3:0] CONTROL = 4'h0, MULTIPLY = 4'h1;

  logic REF = 1'b0, rst_n = 1'b0, reg_we = 1'b0;
  logic [3:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0, reg_rdata;
  wire CLKOUT, DIVCLK, CMP_HI, CMP_LO, LD_NEAR, LD_FAR, REF_SELD, locked;
  wire [5:0] BAND;
  wire [2:0] NHALF;
  wire [3:0] IPC, IIC, TRIM;
  wire [1:0] OUTSEL;
  wire LOOP_EN, PRESET, DIV_RUN, DC_EN, DC_FUP, DC_FDN, DC_FINE, SEL_REF, OUT_EN, PD;
  wire VDD = 1'b1, VSS = 1'b0;

  always #(REF_PERIOD_PS / 2) REF = ~REF;

  rcc_ctrl ctrl (
    .REF, .rst_n, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .DIVCLK, .CMP_HI, .CMP_LO, .LD_NEAR, .LD_FAR, .REF_SELD,
    .BAND, .NHALF, .IPC, .IIC, .TRIM, .LOOP_EN, .PRESET, .DIV_RUN, .DC_EN, .DC_FUP, .DC_FDN, .DC_FINE,
    .OUTSEL, .SEL_REF, .OUT_EN, .PD, .locked
  );

  rcc_pll_model dut (
    .REF, .CLKOUT, .DIVCLK, .BAND, .NHALF, .IPC, .IIC, .TRIM, .LOOP_EN, .PRESET, .DIV_RUN,
    .DC_EN, .DC_FUP, .DC_FDN, .DC_FINE, .OUTSEL, .SEL_REF, .OUT_EN, .PD,
    .CMP_HI, .CMP_LO, .LD_NEAR, .LD_FAR, .REF_SELD, .VDD, .VSS
  );

  task automatic write_register(input logic [3:0] address, input logic [7:0] data);
    @(negedge REF);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge REF);
    reg_we    = 1'b0;
  endtask

  // Count lock losses once lock is claimed
  integer losses = 0;
  bit holding = 1'b0;
  always @(negedge locked) if (holding) losses++;

  integer n = 16, hold_us = 0, limit_us = 60, plate_seed = 1;
  real start_fraction = 0.5, ring_scale = 1.0, t_enable, t_locked;

  initial begin
    if (!$value$plusargs("n=%d", n)) n = 16;
    if (!$value$plusargs("start_fraction=%f", start_fraction)) start_fraction = 0.5;
    if (!$value$plusargs("ring_scale=%f", ring_scale)) ring_scale = 1.0;
    if (!$value$plusargs("hold_us=%d", hold_us)) hold_us = 0;
    if (!$value$plusargs("limit_us=%d", limit_us)) limit_us = 60;
    if (!$value$plusargs("plate_seed=%d", plate_seed)) plate_seed = 1;
    dut.plate_seed = plate_seed;
    dut.start_fraction = start_fraction;
    dut.ring_scale = ring_scale;
    $display("tb_cold: corner %s, N = %0d, start fraction %0.2f, ring scale %0.5f", dut.PARAM_CORNER, n,
             start_fraction, ring_scale);

    // Reset, set N, enable
    repeat (4) @(posedge REF);
    @(negedge REF) rst_n = 1'b1;
    repeat (4) @(posedge REF);
    if (n != 16) write_register(MULTIPLY, 8'(n));
    write_register(CONTROL, 8'h01);
    t_enable = $realtime;

    // Wait for lock
    fork
      wait (locked === 1'b1);
      #(limit_us * 1.0e6);
    join_any
    disable fork;
    if (locked !== 1'b1) begin
      $display("tb_cold: no lock within %0d us, band %0d, Vi %0.4f V, %0.3f MHz", limit_us, BAND, dut.vi,
               dut.freq_hz * 1.0e-6);
      $display("result n=%0d locked=0 alarms=%0d saturation=%0d fine=%0d", n, dut.alarms, dut.saturation_alarms,
               dut.fine_alarms);
      $finish;
    end
    t_locked = $realtime;
    $display("tb_cold: locked %0.3f us after enable, band %0d, Vi %0.4f V, Vp %0.3f to %0.3f V, Vcp %0.3f to %0.3f V",
             (t_locked - t_enable) * 1.0e-6, BAND, dut.vi, dut.vp_low, dut.vp_peak, dut.vcp_low, dut.vcp_peak);

    // Hold
    if (hold_us > 0) begin
      holding = 1'b1;
      #(hold_us * 1.0e6);
      $display("tb_cold: held %0d us, %0d lock losses, Vi %0.4f V, %0d DC-control events", hold_us, losses,
               dut.vi, dut.dc_events);
    end
    $display("result n=%0d locked=1 lock_us=%0.4f hold_us=%0d losses=%0d alarms=%0d saturation=%0d fine=%0d band=%0d",
             n, (t_locked - t_enable) * 1.0e-6, hold_us, losses, dut.alarms, dut.saturation_alarms, dut.fine_alarms,
             BAND);
    $finish;
  end

endmodule
