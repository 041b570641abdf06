// Self-checks of the rcc_pll model
`timescale 1ps/1fs

module tb_checks;

  localparam real REF_PERIOD_S = 20.0e-9;
  localparam real NS = 1.0e3;
  localparam real US = 1.0e6;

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

  integer failures = 0;
  real t_ref_rise = 0.0;
  always @(posedge REF) t_ref_rise = $realtime;

  // CLKOUT high and low times
  real t_clk_rise = -1.0, t_clk_fall = -1.0, shortest_high = 1.0e9, shortest_low = 1.0e9;
  integer clk_rises = 0;
  always @(posedge CLKOUT) begin
    if (t_clk_fall >= 0.0 && $realtime - t_clk_fall < shortest_low) shortest_low = $realtime - t_clk_fall;
    t_clk_rise = $realtime;
    clk_rises++;
  end
  always @(negedge CLKOUT) begin
    if (t_clk_rise >= 0.0 && $realtime - t_clk_rise < shortest_high) shortest_high = $realtime - t_clk_rise;
    t_clk_fall = $realtime;
  end

  task automatic clear_clock_stats();
    shortest_high = 1.0e9;
    shortest_low = 1.0e9;
    t_clk_rise = -1.0;
    t_clk_fall = -1.0;
    clk_rises = 0;
  endtask

  task automatic check(input string name, input bit pass, input string detail);
    if (pass) $display("tb_checks: %s ok (%s)", name, detail);
    else begin
      $display("tb_checks: %s FAIL (%s)", name, detail);
      failures++;
    end
  endtask

  task automatic wait_ref(input integer cycles);
    repeat (cycles) @(posedge REF);
    #100;
  endtask

  task automatic mean_offset(input integer cycles, output real mean);
    mean = 0.0;
    repeat (cycles) begin
      @(posedge REF);
      #(REF_PERIOD_S * 0.5e12);
      mean += dut.phase_offset_s / cycles;
    end
  endtask

  task automatic wait_us(input real microseconds);
    #(microseconds * US);
  endtask

  function automatic integer band_for(input real target_hz);
    real best, freq;
    best = 1.0e30;
    band_for = 0;
    for (int band = 0; band < 64; band++) begin
      freq = dut.param_band_hz(band) * (1.0 + dut.GAIN_VI * (dut.PARAM_VIPRE_V + dut.PARAM_RING_VI_SHIFT_V - 0.9));
      if ((freq - target_hz) * (freq - target_hz) < best) begin
        best = (freq - target_hz) * (freq - target_hz);
        band_for = band;
      end
    end
  endfunction

  // Power up, preset, close the loop on one REF edge and wait for the model's lock claim
  task automatic start_loop(input integer nhalf, output bit locked);
    NHALF = nhalf % 8;
    BAND = band_for(2.0 * nhalf / REF_PERIOD_S);
    TRIM = dut.PARAM_TRIM_BEST;
    LOOP_EN = 1'b0;
    DIV_RUN = 1'b0;
    DC_EN = 1'b0;
    PRESET = 1'b1;
    PD = 1'b0;
    wait_us(1.5);
    wait_ref(1);
    PRESET = 1'b0;
    wait_ref(1);
    LOOP_EN = 1'b1;
    DIV_RUN = 1'b1;
    wait_ref(1);
    DC_EN = 1'b1;
    fork
      wait (dut.lock_claimed);
      wait_us(20.0);
    join_any
    disable fork;
    locked = dut.lock_claimed;
  endtask

  task automatic open_loop();
    LOOP_EN = 1'b0;
    DIV_RUN = 1'b0;
    DC_EN = 1'b0;
    PRESET = 1'b1;
    wait_ref(2);
  endtask

  real mark, value, step, offset_before, first_edge, vcp_before, vi_before, window, expected;
  integer alarms_before, rises;
  bit locked;

  initial begin
    $display("tb_checks: corner %s", dut.PARAM_CORNER);

    // Lock at N = 16 and N = 8
    start_loop(8, locked);
    check("lock at N = 16", locked && dut.alarms == 0, $sformatf("%0d alarms, Vi %0.3f V", dut.alarms, dut.vi));
    wait_us(5.0);
    offset_before = dut.phase_offset_s;
    open_loop();
    start_loop(4, locked);
    check("lock at N = 8", locked && dut.alarms == 0 && dut.freq_hz > 399.0e6 && dut.freq_hz < 401.0e6,
          $sformatf("%0d alarms, %0.2f MHz", dut.alarms, dut.freq_hz * 1.0e-6));
    open_loop();

    // First DIVCLK edge within half a ring period of the next REF edge, at both ends of the window
    for (int side = 0; side < 2; side++) begin
      dut.start_fraction = side;
      PRESET = 1'b0;
      wait_ref(2);
      window = 0.5e12 / dut.freq_hz;
      LOOP_EN = 1'b1;
      DIV_RUN = 1'b1;
      mark = $realtime + REF_PERIOD_S * 1.0e12 - 100.0;
      @(posedge DIVCLK);
      first_edge = $realtime - mark;
      check($sformatf("first DIVCLK edge at start_fraction %0d", side),
            (side == 0 ? first_edge < 0.0 && first_edge > -window - 1.0 : first_edge > 0.0 && first_edge < window + 1.0),
            $sformatf("%0.1f ps from REF, half ring period %0.1f ps", first_edge, window));
      open_loop();
    end
    dut.start_fraction = 0.5;

    // Vi leakage of 1 nA moves the static phase error by (C1 + Cb)/Cb of it in pump charge, about 45 nA, over the
    // integral pump's current: 1 nA (C1 + Cb)/Cb T / Ii, about 28 ps at tt
    // Each offset is the mean of 40 REF cycles, because DC-control events ripple the single readings
    start_loop(8, locked);
    wait_us(10.0);
    mean_offset(40, offset_before);
    dut.leak_vi = 1.0e-9;
    wait_us(15.0);
    mean_offset(40, value);
    value = (value - offset_before) * 1.0e12;
    expected = 1.0e-9 * (dut.PARAM_C1_F + dut.PARAM_CB_F) / dut.PARAM_CB_F * REF_PERIOD_S / dut.PARAM_CP_INT_A * 1.0e12;
    check("1 nA on Vi", value > 0.75 * expected && value < 1.3 * expected,
          $sformatf("offset moved %0.1f ps, +%0.1f ps expected", value, expected));
    dut.leak_vi = -1.0;
    wait_us(10.0);

    // Forced events: 0.29 V on Vcp, Vi still within a few mV, fine step a sixteenth
    DC_EN = 1'b0;
    wait_ref(1);
    vcp_before = dut.vcp;
    DC_FDN = 1'b1;
    wait_ref(1);
    DC_FDN = 1'b0;
    value = vcp_before - dut.vcp;
    step = dut.PARAM_DC_IRC_A * REF_PERIOD_S / (dut.PARAM_C1_F + dut.PARAM_CB_F);
    check("forced down event", value > 0.95 * step && value < 1.05 * step,
          $sformatf("Vcp fell %0.1f mV, Irc T/(C1 + Cb) is %0.1f mV", value * 1.0e3, step * 1.0e3));
    wait_us(3.0);

    // Fine step with DC_FINE raised a cycle ahead and dropped a cycle after
    alarms_before = dut.fine_alarms;
    DC_FINE = 1'b1;
    wait_ref(1);
    vcp_before = dut.vcp;
    DC_FUP = 1'b1;
    wait_ref(1);
    DC_FUP = 1'b0;
    value = dut.vcp - vcp_before;
    wait_ref(1);
    DC_FINE = 1'b0;
    step = step / dut.PARAM_DC_FINE_DIVISION;
    check("fine up step", value > 0.9 * step && value < 1.1 * step && dut.fine_alarms == alarms_before,
          $sformatf("Vcp rose %0.1f mV, %0.1f mV expected, %0d DC_FINE alarms", value * 1.0e3, step * 1.0e3,
                    dut.fine_alarms - alarms_before));

    // DC_FINE raised on the edge of the forced event
    wait_ref(1);
    DC_FINE = 1'b1;
    DC_FUP = 1'b1;
    wait_ref(1);
    DC_FUP = 1'b0;
    wait_ref(1);
    DC_FINE = 1'b0;
    check("DC_FINE with a forced event alarm", dut.fine_alarms == alarms_before + 1,
          $sformatf("%0d DC_FINE alarms", dut.fine_alarms - alarms_before));
    DC_EN = 1'b1;
    wait_us(5.0);

    // Pump saturation from forced up events held on
    alarms_before = dut.saturation_alarms;
    DC_EN = 1'b0;
    DC_FUP = 1'b1;
    wait_ref(8);
    DC_FUP = 1'b0;
    check("pump saturation alarm", dut.saturation_alarms > alarms_before, $sformatf("Vcp reached %0.3f V", dut.vcp_peak));
    DC_EN = 1'b1;
    wait_us(10.0);

    // Vcp held above the window and just inside it
    // At tt the value above is 1.46 V, the peak of the trim pair that started at CMP_HI's trip, which must
    // alarm there. Elsewhere it is 50 mV above the window's top.
    for (int outside = 1; outside >= 0; outside--) begin
      if (outside) value = dut.PARAM_CORNER == "tt" ? 1.46 : dut.PARAM_CP_VCP_MAX_V + 0.05;
      else value = dut.PARAM_CP_VCP_MAX_V - 0.05;
      DC_EN = 1'b0;
      vcp_before = dut.vcp;
      alarms_before = dut.saturation_alarms;
      repeat (20) begin
        @(posedge REF);
        #100;
        dut.vcp = value;
      end
      wait_ref(1);
      dut.vcp = vcp_before;
      DC_EN = 1'b1;
      check(outside ? "Vcp above the window alarms" : "Vcp inside the window", (dut.saturation_alarms > alarms_before) == outside,
            $sformatf("Vcp %0.3f V against %0.3f to %0.3f V, %0d alarms", value, dut.PARAM_CP_VCP_MIN_V,
                      dut.PARAM_CP_VCP_MAX_V, dut.saturation_alarms - alarms_before));
      wait_us(5.0);
    end

    // Lock loss from a phase kick of half a REF period
    wait (dut.lock_claimed);
    alarms_before = dut.lock_alarms;
    dut.kick_phase(-10.0e-9);
    wait_us(2.0);
    check("lock loss alarm", dut.lock_alarms > alarms_before, $sformatf("%0d new alarms", dut.lock_alarms - alarms_before));
    wait_us(10.0);

    // Output divide by 2 and 4
    OUT_EN = 1'b1;
    for (int code = 1; code <= 2; code++) begin
      open_loop();
      OUTSEL = code;
      start_loop(8, locked);
      clear_clock_stats();
      wait_us(1.0);
      value = clk_rises / 1.0;
      check($sformatf("CLKOUT at OUTSEL %0d", code), value > 800.0 / (2 * code) - 2 && value < 800.0 / (2 * code) + 2,
            $sformatf("%0.0f rising edges in 1 us", value));
    end

    // Glitch-free change to REF and back
    clear_clock_stats();
    OUTSEL = 2'b00;
    wait_us(0.5);
    SEL_REF = 1'b1;
    wait (REF_SELD === 1'b1);
    wait_us(0.2);
    SEL_REF = 1'b0;
    wait (REF_SELD === 1'b0);
    wait_us(0.5);
    window = 0.5e12 / dut.freq_hz;
    check("select to REF and back", shortest_high > window * 0.99 && shortest_low > window * 0.99,
          $sformatf("shortest high %0.1f ps, low %0.1f ps, ring half period %0.1f ps", shortest_high, shortest_low, window));

    // Power-down stops the ring, and the select escapes to REF
    SEL_REF = 1'b0;
    dut.ring_stop = 1'b1;
    wait_us(0.2);
    SEL_REF = 1'b1;
    fork
      wait (REF_SELD === 1'b1);
      wait_us(1.0);
    join_any
    disable fork;
    check("select escapes a stopped ring", REF_SELD === 1'b1, "REF_SELD after the escape");
    dut.ring_stop = 1'b0;
    open_loop();
    PD = 1'b1;
    wait_us(0.5);
    rises = 0;
    fork
      begin
        repeat (3) @(posedge DIVCLK) rises++;
      end
      wait_us(0.5);
    join_any
    disable fork;
    check("power-down", dut.freq_hz == 0.0 && rises == 0 && REF_SELD === 1'b1 && clk_rises > 0,
          $sformatf("%0.1f MHz, %0d DIVCLK edges", dut.freq_hz * 1.0e-6, rises));
    SEL_REF = 1'b0;

    // Ring restarts once its own reference and the bias are up after PD falls
    PD = 1'b0;
    mark = (dut.RING_START_S > dut.PARAM_BIAS_START_S ? dut.RING_START_S : dut.PARAM_BIAS_START_S) * 1.0e12;
    #(mark - 10.0 * NS);
    value = dut.freq_hz;
    #(20.0 * NS);
    check("ring start after power-down", value == 0.0 && dut.freq_hz > 0.0,
          $sformatf("%0.1f MHz before and %0.1f MHz after %0.3f us", value * 1.0e-6, dut.freq_hz * 1.0e-6, mark / US));

    // Missed band when the ring runs at half speed
    dut.ring_scale = 0.5;
    alarms_before = dut.band_alarms;
    start_loop(8, locked);
    check("missed band alarm", dut.band_alarms > alarms_before && !locked,
          $sformatf("%0d new alarms", dut.band_alarms - alarms_before));
    dut.ring_scale = 1.0;
    open_loop();

    $display("tb_checks: %0d failures, %0d alarms in all", failures, dut.alarms);
    if (failures != 0) $fatal(1, "tb_checks: FAIL");
    $finish;
  end

endmodule
