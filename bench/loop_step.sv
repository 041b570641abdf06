// Phase step of the loop bench in the model
`timescale 1ps/1fs

module loop_step;

  localparam real REF_PERIOD_S = 20.0e-9;

  logic REF = 1'b0;
  wire CLKOUT, DIVCLK, CMP_HI, CMP_LO, LD_NEAR, LD_FAR, REF_SELD;
  logic [5:0] BAND = 6'd0;
  logic [2:0] NHALF = 3'd0;
  logic [3:0] IPC = 4'd8, IIC = 4'd8, TRIM = 4'd8;
  logic LOOP_EN = 1'b0, PRESET = 1'b1, DIV_RUN = 1'b0;
  logic DC_EN = 1'b0, DC_FUP = 1'b0, DC_FDN = 1'b0, DC_FINE = 1'b0;
  logic [1:0] OUTSEL = 2'b00;
  logic SEL_REF = 1'b0, OUT_EN = 1'b1, PD = 1'b1;

  rcc_pll_model dut (
    .REF(REF), .CLKOUT(CLKOUT), .DIVCLK(DIVCLK), .BAND(BAND), .NHALF(NHALF),
    .IPC(IPC), .IIC(IIC), .TRIM(TRIM), .LOOP_EN(LOOP_EN), .PRESET(PRESET), .DIV_RUN(DIV_RUN),
    .DC_EN(DC_EN), .DC_FUP(DC_FUP), .DC_FDN(DC_FDN), .DC_FINE(DC_FINE), .OUTSEL(OUTSEL),
    .SEL_REF(SEL_REF), .OUT_EN(OUT_EN), .PD(PD), .CMP_HI(CMP_HI), .CMP_LO(CMP_LO),
    .LD_NEAR(LD_NEAR), .LD_FAR(LD_FAR), .REF_SELD(REF_SELD), .VDD(1'b1), .VSS(1'b0)
  );

  always #(REF_PERIOD_S * 0.5e12) REF = ~REF;

  // Report every edge once the loop is closed
  always @(posedge REF) if (LOOP_EN) $display("edge ref %0.6f", $realtime);
  always @(posedge DIVCLK) if (LOOP_EN) $display("edge div %0.6f", $realtime);

  integer band = 0, cycles = 120, lead_ps = 2500, nhalf = 8;
  real vcp_start, vp_start, target_hz, low, high, middle;

  initial begin
    if (!$value$plusargs("band=%d", band)) $fatal(1, "loop_step: no +band");
    if (!$value$plusargs("vcp=%f", vcp_start)) $fatal(1, "loop_step: no +vcp");
    if (!$value$plusargs("vp=%f", vp_start)) $fatal(1, "loop_step: no +vp");
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("lead_ps=%d", lead_ps));
    void'($value$plusargs("nhalf=%d", nhalf));
    BAND = band;
    NHALF = nhalf[2:0];
    target_hz = 2.0 * nhalf / REF_PERIOD_S;

    // Start the bias with the filter preset
    #(100.0e-9 * 1.0e12);
    PD = 1'b0;
    #(2.0e-6 * 1.0e12);
    @(posedge REF);
    #1000;
    PRESET = 1'b0;
    #1000;

    // Put Vi where the ring runs at the target, and Vcp and Vp at the transistor presets
    low = 0.3;
    high = 1.5;
    repeat (60) begin
      middle = 0.5 * (low + high);
      if (dut.ring_hz(middle, vp_start) < target_hz) low = middle;
      else high = middle;
    end
    dut.advance($realtime * 1.0e-12);
    dut.vi = 0.5 * (low + high);
    dut.vcp = vcp_start;
    dut.vp = vp_start;
    dut.finish_event();
    $display("loop_step: band %0d, Vi %0.5f V for %0.3f MHz, Vcp %0.4f V, Vp %0.4f V", band, dut.vi,
             dut.ring_hz(dut.vi, vp_start) * 1.0e-6, vcp_start, vp_start);

    // Close the loop after a REF edge, with DIVCLK lead_ps behind the next one
    @(posedge REF);
    #1000;
    LOOP_EN = 1'b1;
    DIV_RUN = 1'b1;
    #1;
    dut.kick_phase(-lead_ps * 1.0e-12);
    @(posedge REF);
    #(REF_PERIOD_S * 0.5e12);
    DC_EN = 1'b1;
    repeat (cycles) @(posedge REF);
    #(REF_PERIOD_S * 0.5e12);
    $display("loop_step: Vi %0.5f V, Vcp %0.4f V, %0d DC-control events, %0d alarms", dut.vi, dut.vcp,
             dut.dc_events, dut.alarms);
    $finish;
  end

endmodule
