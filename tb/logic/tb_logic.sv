// Logic bench around the model
`timescale 1ps/1fs

module tb_logic;

  localparam real REF_PERIOD_PS = 20000.0;
  localparam real TOLERANCE     = 0.01;

  // register addresses and bits
  localparam logic [3:0] CONTROL = 4'h0, MULTIPLY = 4'h1, OUTPUT = 4'h2, TABLE_INDEX = 4'h5,
                         TABLE_DATA = 4'h6, STATUS = 4'h8, BAND_READ = 4'h9, TRIM_READ = 4'hA,
                         STATE_READ = 4'hC;
  localparam logic [7:0] ENABLE = 8'h01, BYPASS = 8'h02, POWER_DOWN = 8'h04, RELOCK = 8'h08;
  localparam int LOCKED_BIT = 0, LOST_BIT = 1, BAND_FAIL_BIT = 2, TRIM_TIMEOUT_BIT = 3,
                 WRITE_ERROR_BIT = 5, TRIM_RUNNING_BIT = 6;

  logic       REF = 1'b0;
  logic       rst_n = 1'b0;
  logic       reg_we = 1'b0;
  logic [3:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  logic [7:0] reg_rdata;
  wire        CLKOUT, DIVCLK, CMP_HI, CMP_LO, LD_NEAR, LD_FAR, REF_SELD;
  wire [5:0]  BAND;
  wire [2:0]  NHALF;
  wire [3:0]  IPC, IIC, TRIM;
  wire        LOOP_EN, PRESET, DIV_RUN, DC_EN, DC_FUP, DC_FDN, DC_FINE;
  wire [1:0]  OUTSEL;
  wire        SEL_REF, OUT_EN, PD, locked;
  wire        VDD = 1'b1;
  wire        VSS = 1'b0;

  // a stuck comparator pair for the time-out case
  logic       comparators_stuck = 1'b0;
  wire        cmp_hi_seen = comparators_stuck ? 1'b0 : CMP_HI;
  wire        cmp_lo_seen = comparators_stuck ? 1'b0 : CMP_LO;

  always #(REF_PERIOD_PS / 2) REF = ~REF;

  rcc_ctrl ctrl (
    .REF, .rst_n, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .DIVCLK, .CMP_HI(cmp_hi_seen), .CMP_LO(cmp_lo_seen), .LD_NEAR, .LD_FAR, .REF_SELD,
    .BAND, .NHALF, .IPC, .IIC, .TRIM, .LOOP_EN, .PRESET, .DIV_RUN, .DC_EN, .DC_FUP, .DC_FDN, .DC_FINE,
    .OUTSEL, .SEL_REF, .OUT_EN, .PD, .locked
  );

  rcc_pll_model dut (
    .REF, .CLKOUT, .DIVCLK, .BAND, .NHALF, .IPC, .IIC, .TRIM, .LOOP_EN, .PRESET, .DIV_RUN,
    .DC_EN, .DC_FUP, .DC_FDN, .DC_FINE, .OUTSEL, .SEL_REF, .OUT_EN, .PD,
    .CMP_HI, .CMP_LO, .LD_NEAR, .LD_FAR, .REF_SELD, .VDD, .VSS
  );

  integer failures = 0;
  string  case_name;

  // report one check
  task automatic check(input string name, input bit passed, input string detail);
    if (passed) $display("PASS %s: %s", name, detail);
    else begin
      $display("FAIL %s: %s", name, detail);
      failures++;
    end
  endtask

  // register access on the falling edge of REF
  task automatic write_register(input logic [3:0] address, input logic [7:0] data);
    @(negedge REF);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge REF);
    reg_we    = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [7:0] data);
    @(negedge REF);
    reg_addr = address;
    #1;
    data = reg_rdata;
  endtask

  task automatic wait_ns(input real nanoseconds);
    #(nanoseconds * 1000.0);
  endtask

  // CLKOUT edges inside a measurement window
  bit      measuring = 1'b0;
  realtime last_rise = -1.0, last_fall = -1.0;
  real     shortest_period, shortest_high, shortest_low;
  integer  rises;
  realtime first_rise;

  task automatic start_measure();
    shortest_period = 1.0e12;
    shortest_high   = 1.0e12;
    shortest_low    = 1.0e12;
    rises           = 0;
    last_rise       = -1.0;
    last_fall       = -1.0;
    measuring       = 1'b1;
  endtask

  always @(posedge CLKOUT) if (measuring) begin
    if (last_rise >= 0 && $realtime - last_rise < shortest_period) shortest_period = $realtime - last_rise;
    if (last_fall >= 0 && $realtime - last_fall < shortest_low) shortest_low = $realtime - last_fall;
    if (rises == 0) first_rise = $realtime;
    rises++;
    last_rise = $realtime;
  end

  always @(negedge CLKOUT) if (measuring) begin
    if (last_rise >= 0 && $realtime - last_rise < shortest_high) shortest_high = $realtime - last_rise;
    last_fall = $realtime;
  end

  // average CLKOUT frequency over a window
  task automatic measure_frequency(input real window_ns, output real frequency);
    start_measure();
    wait_ns(window_ns);
    measuring = 1'b0;
    frequency = rises > 1 ? (rises - 1) / ((last_rise - first_rise) * 1.0e-12) : 0.0;
  endtask

  // LOOP_EN and DIV_RUN must rise on the same REF edge
  realtime loop_rise = -1.0, divider_rise = -2.0;
  always @(posedge LOOP_EN) loop_rise = $realtime;
  always @(posedge DIV_RUN) divider_rise = $realtime;

  // lock claimed ever, for the cases that must never claim it
  bit ever_locked = 1'b0;
  always @(posedge locked) ever_locked = 1'b1;

  // PD must rise only while REF is selected
  integer early_power_downs = 0;
  always @(posedge PD) if (rst_n && !REF_SELD) early_power_downs++;

  task automatic wait_locked(input real limit_us, output bit claimed, output real time_us);
    realtime start = $realtime;
    claimed = 1'b0;
    while (!claimed && $realtime - start < limit_us * 1.0e6) begin
      @(posedge REF);
      claimed = locked;
    end
    time_us = ($realtime - start) * 1.0e-6;
  endtask

  task automatic wait_running(input real limit_us, output bit reached);
    realtime start = $realtime;
    reached = 1'b0;
    while (!reached && $realtime - start < limit_us * 1.0e6) begin
      @(posedge REF);
      reached = locked && !SEL_REF && ctrl.sequencer.state == 4'd7;
    end
  endtask

  task automatic reset_logic();
    rst_n = 1'b0;
    repeat (4) @(posedge REF);
    @(negedge REF) rst_n = 1'b1;
    repeat (4) @(posedge REF);
  endtask

  // cold start at N, lock and CLKOUT at the target
  task automatic cold_start(input int n, input logic [1:0] out_code, output bit ok);
    bit   claimed;
    real  lock_us, frequency, target;
    ok = 1'b0;
    reset_logic();
    if (n != 16) write_register(MULTIPLY, 8'(n));
    if (out_code != 0) write_register(OUTPUT, 8'(out_code));
    write_register(CONTROL, ENABLE);
    wait_locked(60.0, claimed, lock_us);
    check($sformatf("%s_lock", case_name), claimed, $sformatf("lock claimed after %0.2f us", lock_us));
    if (!claimed) return;
    check($sformatf("%s_same_edge", case_name), loop_rise == divider_rise,
          $sformatf("LOOP_EN rose at %0.3f us, DIV_RUN at %0.3f us", loop_rise * 1.0e-6, divider_rise * 1.0e-6));
    wait_running(2.0, ok);
    check($sformatf("%s_ungated", case_name), ok && OUT_EN, $sformatf("SEL_REF %b OUT_EN %b", SEL_REF, OUT_EN));
    wait_ns(500.0);
    measure_frequency(1000.0, frequency);
    target = n * 50.0e6 / (1 << out_code);
    check($sformatf("%s_clkout", case_name), frequency > target * (1 - 0.002) && frequency < target * (1 + 0.002),
          $sformatf("CLKOUT %0.3f MHz, target %0.3f MHz", frequency * 1.0e-6, target * 1.0e-6));
  endtask

  // acquisition residual where the loop closes
  real closing_frequency = 0.0;
  always @(posedge LOOP_EN) closing_frequency = dut.freq_hz;

  // cases
  task automatic run_cold(input int n);
    bit ok;
    cold_start(n, 2'd0, ok);
  endtask

  // target midway between two bands of the set's tuning curve, at the preset Vi of the search
  task automatic run_edge(input int n);
    bit   ok;
    int   band;
    real  target, offset, gain, upper, lower, residual;
    target = n * 50.0e6;
    offset = dut.PARAM_VIPRE_V + dut.PARAM_RING_VI_SHIFT_V - 0.9;
    gain   = 1.0 + dut.PARAM_RING_KI_HZ_PER_V / dut.PARAM_RING_GAIN_HZ * offset +
             dut.PARAM_RING_CURVATURE_PER_V2 * offset * offset;
    band = 0;
    while (band < 62 && dut.param_band_hz(band + 1) * gain >= target) band++;
    upper = dut.param_band_hz(band) * gain;
    lower = dut.param_band_hz(band + 1) * gain;
    dut.ring_scale = target / $sqrt(upper * lower);
    $display("INFO %s: target between bands %0d and %0d (%0.1f and %0.1f MHz at the preset), ring_scale %0.4f",
             case_name, band, band + 1, upper * 1.0e-6, lower * 1.0e-6, dut.ring_scale);
    cold_start(n, 2'd0, ok);
    residual = closing_frequency / target - 1.0;
    check($sformatf("%s_residual", case_name), residual <= 0.028 && residual >= -0.028,
          $sformatf("BAND %0d, %0.2f%% from the target where the loop closes", BAND, residual * 100.0));
  endtask

  task automatic run_no_band();
    bit   claimed;
    real  wait_us;
    logic [7:0] status;
    dut.ring_scale = 0.5;
    reset_logic();
    write_register(CONTROL, ENABLE);
    wait_ns(60000.0);
    read_register(STATUS, status);
    check("no_band_fail", status[BAND_FAIL_BIT], $sformatf("status %02h", status));
    check("no_band_never_locked", !ever_locked, $sformatf("locked seen %b", ever_locked));
    check("no_band_loop_open", !LOOP_EN && PRESET, $sformatf("LOOP_EN %b PRESET %b", LOOP_EN, PRESET));
  endtask

  task automatic run_relock();
    bit   ok, claimed;
    real  lock_us, frequency;
    cold_start(16, 2'd0, ok);
    if (!ok) return;
    start_measure();
    write_register(MULTIPLY, 8'd12);
    wait (REF_SELD === 1'b1);
    measuring = 1'b0;
    check("relock_handoff_period", shortest_period >= 1250.0 * (1 - TOLERANCE),
          $sformatf("shortest period %0.1f ps before REF is selected", shortest_period));
    start_measure();
    wait_ns(1000.0);
    wait_running(60.0, ok);
    check("relock_lock", ok, $sformatf("NHALF %0d", NHALF));
    wait_ns(2000.0);
    measuring = 1'b0;
    check("relock_period", shortest_period >= 1666.7 * (1 - TOLERANCE),
          $sformatf("shortest period %0.1f ps against 1666.7 ps", shortest_period));
    measure_frequency(1000.0, frequency);
    check("relock_clkout", frequency > 599.0e6 && frequency < 601.0e6,
          $sformatf("CLKOUT %0.3f MHz", frequency * 1.0e-6));
  endtask

  task automatic run_output_divide();
    bit   ok;
    real  frequency;
    cold_start(16, 2'd2, ok);
    if (!ok) return;
    start_measure();
    write_register(OUTPUT, 8'd0);
    wait (OUTSEL == 2'd0);
    wait_running(5.0, ok);
    wait_ns(2000.0);
    measuring = 1'b0;
    check("output_divide_high", shortest_high >= 625.0 * (1 - 0.05),
          $sformatf("shortest high %0.1f ps", shortest_high));
    check("output_divide_low", shortest_low >= 625.0 * (1 - 0.05),
          $sformatf("shortest low %0.1f ps", shortest_low));
    check("output_divide_through_ref", dut.select_hazards == 0,
          $sformatf("%0d changes of OUTSEL while CLKOUT ran from the ring", dut.select_hazards));
    measure_frequency(1000.0, frequency);
    check("output_divide_clkout", frequency > 799.0e6 && frequency < 801.0e6,
          $sformatf("CLKOUT %0.3f MHz", frequency * 1.0e-6));
  endtask

  task automatic run_bypass_power_down();
    bit   ok;
    real  frequency;
    cold_start(16, 2'd0, ok);
    if (!ok) return;
    write_register(CONTROL, ENABLE | BYPASS | POWER_DOWN);
    wait_ns(2000.0);
    check("bypass_pd_asserted", PD === 1'b1 && REF_SELD === 1'b1, $sformatf("PD %b REF_SELD %b", PD, REF_SELD));
    check("bypass_pd_order", early_power_downs == 0, $sformatf("%0d rises of PD before REF_SELD", early_power_downs));
    measure_frequency(2000.0, frequency);
    check("bypass_pd_clkout", frequency > 49.9e6 && frequency < 50.1e6 && rises >= 99,
          $sformatf("CLKOUT %0.3f MHz, %0d rising edges in 2 us", frequency * 1.0e-6, rises));
  endtask

  task automatic clear_errors();
    write_register(STATUS, 8'h3e);
  endtask

  task automatic refused(input string name, input logic [3:0] address, input logic [7:0] expected);
    logic [7:0] status, value;
    read_register(STATUS, status);
    read_register(address, value);
    check(name, status[WRITE_ERROR_BIT] && value == expected,
          $sformatf("write_error %b, register %02h against %02h", status[WRITE_ERROR_BIT], value, expected));
  endtask

  task automatic run_writes();
    bit   ok;
    logic [7:0] value, state;
    cold_start(16, 2'd0, ok);
    if (!ok) return;

    // odd N and N = 18
    clear_errors();
    write_register(MULTIPLY, 8'd13);
    refused("write_odd_n", MULTIPLY, 8'd16);
    clear_errors();
    write_register(MULTIPLY, 8'd18);
    refused("write_n_18", MULTIPLY, 8'd16);
    check("write_n_kept", NHALF == 3'd0 && locked, $sformatf("NHALF %0d locked %b", NHALF, locked));

    // reserved output code
    clear_errors();
    write_register(OUTPUT, 8'd3);
    refused("write_reserved_output", OUTPUT, 8'd0);
    check("write_output_kept", OUTSEL == 2'd0, $sformatf("OUTSEL %0d", OUTSEL));

    // table index out of range, then data
    write_register(TABLE_INDEX, 8'd19);
    write_register(TABLE_DATA, 8'h5a);
    clear_errors();
    write_register(TABLE_INDEX, 8'd20);
    refused("write_table_index", TABLE_INDEX, 8'd19);
    clear_errors();
    write_register(TABLE_DATA, 8'h33);
    write_register(TABLE_INDEX, 8'd19);
    refused("write_table_data", TABLE_DATA, 8'h5a);
    write_register(TABLE_INDEX, 8'd18);
    read_register(TABLE_DATA, value);
    check("write_table_neighbour", value == 8'h88, $sformatf("entry 18 %02h", value));

    // a write of N during relock
    clear_errors();
    write_register(MULTIPLY, 8'd12);
    wait_ns(3000.0);
    read_register(STATE_READ, state);
    write_register(MULTIPLY, 8'd10);
    refused("write_during_relock", MULTIPLY, 8'd12);
    wait_running(60.0, ok);
    check("write_relock_result", ok && NHALF == 3'd6, $sformatf("NHALF %0d after relock, state %0d at the write", NHALF, state));
  endtask

  task automatic run_slip();
    bit   ok, claimed;
    real  wait_us;
    logic [7:0] status;
    cold_start(16, 2'd0, ok);
    if (!ok) return;
    clear_errors();
    write_register(STATUS, 8'h02);
    dut.kick_phase(10.0e-9);
    wait_ns(3000.0);
    read_register(STATUS, status);
    check("slip_lost", status[LOST_BIT], $sformatf("status %02h", status));
    wait_locked(60.0, claimed, wait_us);
    check("slip_relocked", claimed, $sformatf("lock claimed again after %0.2f us", wait_us));
  endtask

  // ratio trim ends within one code of the set's best
  task automatic run_trim(input real leakage);
    bit   ok;
    int   best;
    logic [7:0] status, code;
    realtime start;
    if (leakage >= 0) begin
      dut.leak_vi  = leakage;
      dut.leak_vcp = leakage;
    end
    cold_start(16, 2'd0, ok);
    if (!ok) return;
    start = $realtime;
    status = 8'h40;
    while (status[TRIM_RUNNING_BIT] && $realtime - start < 1.2e9) begin
      wait_ns(1000.0);
      read_register(STATUS, status);
    end
    read_register(TRIM_READ, code);
    best = dut.PARAM_TRIM_BEST;
    check($sformatf("%s_done", case_name), !status[TRIM_RUNNING_BIT] && !status[TRIM_TIMEOUT_BIT],
          $sformatf("status %02h after %0.1f us", status, ($realtime - start) * 1.0e-6));
    check($sformatf("%s_code", case_name), code >= best - 1 && code <= best + 1,
          $sformatf("TRIM %0d, best %0d", code, best));
  endtask

  task automatic run_trim_timeout();
    bit   ok;
    logic [7:0] status, code;
    cold_start(16, 2'd0, ok);
    if (!ok) return;
    comparators_stuck = 1'b1;
    wait_ns(1010000.0);
    read_register(STATUS, status);
    read_register(TRIM_READ, code);
    check("trim_timeout_flag", status[TRIM_TIMEOUT_BIT] && !status[TRIM_RUNNING_BIT], $sformatf("status %02h", status));
    check("trim_timeout_code", code == 8'd8, $sformatf("TRIM %0d", code));
  endtask

  initial begin
    if (!$value$plusargs("case=%s", case_name)) case_name = "cold_16";
    $display("CASE %s", case_name);
    if (case_name == "cold_8") run_cold(8);
    else if (case_name == "edge_8") run_edge(8);
    else if (case_name == "edge_16") run_edge(16);
    else if (case_name == "cold_10") run_cold(10);
    else if (case_name == "cold_12") run_cold(12);
    else if (case_name == "cold_14") run_cold(14);
    else if (case_name == "cold_16") run_cold(16);
    else if (case_name == "no_band") run_no_band();
    else if (case_name == "relock") run_relock();
    else if (case_name == "output_divide") run_output_divide();
    else if (case_name == "bypass_pd") run_bypass_power_down();
    else if (case_name == "writes") run_writes();
    else if (case_name == "slip") run_slip();
    else if (case_name == "trim_cold") run_trim(0.0);
    else if (case_name == "trim_hot") run_trim(-1.0);
    else if (case_name == "trim_timeout") run_trim_timeout();
    else check("case_known", 1'b0, case_name);
    $display("ALARMS %0d", dut.alarms);
    $display("END %s failures %0d", case_name, failures);
    $finish;
  end

endmodule
