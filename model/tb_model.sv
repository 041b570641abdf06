// Hand-driven lock of the rcc_pll model
`timescale 1ps/1fs

module tb_model;

  localparam real REF_PERIOD_S = 20.0e-9;
  localparam real TARGET_HZ = 800.0e6;
  localparam real SETTLE_BAND_S = 50.0e-12;

  logic REF = 1'b0;
  wire CLKOUT, DIVCLK, CMP_HI, CMP_LO, LD_NEAR, LD_FAR, REF_SELD;
  logic [5:0] BAND = 6'd0;
  logic [2:0] NHALF = 3'd0;
  logic [3:0] IPC = 4'd8, IIC = 4'd8, TRIM = 4'd8;
  logic LOOP_EN = 1'b0, PRESET = 1'b1, DIV_RUN = 1'b0;
  logic DC_EN = 1'b0, DC_FUP = 1'b0, DC_FDN = 1'b0, DC_FINE = 1'b0;
  logic [1:0] OUTSEL = 2'b00;
  logic SEL_REF = 1'b0, OUT_EN = 1'b0, PD = 1'b1;

  rcc_pll_model dut (
    .REF(REF), .CLKOUT(CLKOUT), .DIVCLK(DIVCLK), .BAND(BAND), .NHALF(NHALF),
    .IPC(IPC), .IIC(IIC), .TRIM(TRIM), .LOOP_EN(LOOP_EN), .PRESET(PRESET), .DIV_RUN(DIV_RUN),
    .DC_EN(DC_EN), .DC_FUP(DC_FUP), .DC_FDN(DC_FDN), .DC_FINE(DC_FINE), .OUTSEL(OUTSEL),
    .SEL_REF(SEL_REF), .OUT_EN(OUT_EN), .PD(PD), .CMP_HI(CMP_HI), .CMP_LO(CMP_LO),
    .LD_NEAR(LD_NEAR), .LD_FAR(LD_FAR), .REF_SELD(REF_SELD), .VDD(1'b1), .VSS(1'b0)
  );

  always #(REF_PERIOD_S * 0.5e12) REF = ~REF;

  // Offsets by REF cycle
  real offsets[$];
  real offset_times[$];
  integer near_run = 0;
  real t_locked = -1.0;

  always @(posedge REF) begin
    #1;
    if (LOOP_EN && DIV_RUN) begin
      offsets.push_back(dut.phase_offset_s);
      offset_times.push_back($realtime * 1.0e-12);
    end
    near_run = (LD_NEAR === 1'b1) ? near_run + 1 : 0;
    if (near_run == 64 && t_locked < 0.0) t_locked = $realtime * 1.0e-12;
  end

  // CLKOUT period check
  real t_clk_last = -1.0, clk_period_min = 1.0, clk_period_max = 0.0;
  integer clk_edges = 0;
  always @(posedge CLKOUT) begin
    real now;
    now = $realtime * 1.0e-12;
    if (t_clk_last > 0.0) begin
      if (now - t_clk_last < clk_period_min) clk_period_min = now - t_clk_last;
      if (now - t_clk_last > clk_period_max) clk_period_max = now - t_clk_last;
    end
    t_clk_last = now;
    clk_edges++;
  end

  function automatic real mean_offset(input integer from, input integer count);
    real sum;
    sum = 0.0;
    for (int k = from; k < from + count; k++) sum += offsets[k];
    mean_offset = sum / count;
  endfunction

  // Settling time after index start, by the loop bench's rule
  function automatic real settle_time(input integer start, input real final_s);
    integer last;
    last = -1;
    for (int k = start; k < offsets.size(); k++)
      if (offsets[k] - final_s > SETTLE_BAND_S || final_s - offsets[k] > SETTLE_BAND_S) last = k;
    if (last < 0) settle_time = offset_times[start];
    else if (last + 1 >= offsets.size()) settle_time = -1.0;
    else settle_time = offset_times[last + 1];
  endfunction

  task automatic wait_ref(input integer cycles);
    repeat (cycles) @(posedge REF);
    #100;
  endtask

  integer hold_us = 1000, kick_ps = 2500, best_band = 0;
  real best_error, freq, t_closed, t_kick, final_s, settle_s;
  integer kick_index, cpu_start;

  initial begin
    if (!$value$plusargs("hold_us=%d", hold_us)) hold_us = 1000;
    if (!$value$plusargs("kick_ps=%d", kick_ps)) kick_ps = 2500;
    $display("tb_model: corner %s, N = 16, pump codes 8, TRIM %0d", dut.PARAM_CORNER, dut.PARAM_TRIM_BEST);

    // Pick the band nearest 800 MHz at the preset level
    best_error = 1.0e30;
    for (int band = 0; band < 64; band++) begin
      freq = dut.param_band_hz(band) * (1.0 + dut.GAIN_VI * (dut.PARAM_VIPRE_V + dut.PARAM_RING_VI_SHIFT_V - 0.9));
      if ((freq - TARGET_HZ) * (freq - TARGET_HZ) < best_error) begin
        best_error = (freq - TARGET_HZ) * (freq - TARGET_HZ);
        best_band = band;
      end
    end
    BAND = best_band;
    TRIM = dut.PARAM_TRIM_BEST;
    $display("tb_model: band %0d, %0.1f MHz at Vi = %0.3f V", best_band,
             dut.param_band_hz(best_band) * 1.0e-6, dut.PARAM_VIPRE_V);

    // Release the bias with the filter preset
    #(100.0e-9 * 1.0e12);
    PD = 1'b0;
    #(2.0e-6 * 1.0e12);
    $display("tb_model: bias up, ring at %0.2f MHz", dut.freq_hz * 1.0e-6);

    // Release the preset, then close the loop and run the divider on one REF edge
    wait_ref(1);
    PRESET = 1'b0;
    wait_ref(2);
    LOOP_EN = 1'b1;
    DIV_RUN = 1'b1;
    t_closed = $realtime * 1.0e-12;
    wait_ref(1);
    DC_EN = 1'b1;
    $display("tb_model: loop closed at %0.3f us", t_closed * 1.0e6);

    // Wait for 64 cycles of LD_NEAR
    fork
      wait (t_locked > 0.0);
      #(30.0e-6 * 1.0e12);
    join_any
    disable fork;
    if (t_locked < 0.0) begin
      $fatal(1, "tb_model: FAIL no lock within 30 us, Vi %0.3f V, %0.2f MHz", dut.vi, dut.freq_hz * 1.0e-6);
    end
    $display("tb_model: lock claimed %0.3f us after closing the loop", (t_locked - t_closed) * 1.0e6);
    OUT_EN = 1'b1;

    // Settle, then read the static phase error
    #(20.0e-6 * 1.0e12);
    final_s = mean_offset(offsets.size() - 20, 20);
    $display("tb_model: static phase error %0.1f ps (mean of 20 cycles, DIVCLK lagging positive), Vi %0.4f V, Vcp %0.3f V, %0.3f MHz",
             final_s * 1.0e12, dut.vi, dut.vcp, dut.freq_hz * 1.0e-6);
    $display("tb_model: settled in %0.3f us after closing the loop", (settle_time(0, final_s) - t_closed) * 1.0e6);

    // Step the phase and time the settling
    kick_index = offsets.size();
    t_kick = $realtime * 1.0e-12;
    dut.kick_phase(-kick_ps * 1.0e-12);
    #(10.0e-6 * 1.0e12);
    settle_s = settle_time(kick_index, final_s);
    if (settle_s < 0.0) $fatal(1, "tb_model: FAIL no settling within 10 us of a %0d ps step", kick_ps);
    $display("tb_model: settled %0.3f us after a %0d ps phase step (within %0.0f ps)",
                  (settle_s - t_kick) * 1.0e6, kick_ps, SETTLE_BAND_S * 1.0e12);

    // Hold lock with CLKOUT running
    if ($test$plusargs("sel_ref")) SEL_REF = 1'b1;
    $display("tb_model: holding %0d us with CLKOUT at /1", hold_us);
    $fflush();
    clk_period_min = 1.0;
    clk_period_max = 0.0;
    #(hold_us * 1.0e-6 * 1.0e12);
    $display("tb_model: hold done");
    $fflush();
    $display("tb_model: CLKOUT period %0.4f to %0.4f ns over %0d edges", clk_period_min * 1.0e9,
             clk_period_max * 1.0e9, clk_edges);
    final_s = mean_offset(offsets.size() - 20, 20);
    $display("tb_model: after the hold, phase error %0.1f ps, Vi %0.4f V, %0d DC-control events",
             final_s * 1.0e12, dut.vi, dut.dc_events);
    $display("tb_model: Vp %0.3f to %0.3f V, Vcp %0.3f to %0.3f V while the loop was closed",
             dut.vp_low, dut.vp_peak, dut.vcp_low, dut.vcp_peak);
    $display("tb_model: %0d alarms", dut.alarms);
    if (dut.alarms != 0 || !dut.lock_claimed) $fatal(1, "tb_model: FAIL with %0d alarms", dut.alarms);
    $display("tb_model: PASS");
    $finish;
  end

endmodule
