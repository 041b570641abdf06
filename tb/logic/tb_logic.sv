// Logic bench around the model
`timescale 1ps/1fs

module tb_logic;

  localparam real REF_PERIOD_PS = 20000.0;
  localparam real TOLERANCE     = 0.01;

  // register addresses and bits
  localparam logic [3:0] CONTROL = 4'h0, MULTIPLY = 4'h1, OUTPUT = 4'h2, TRIM_SET = 4'h4, TABLE_INDEX = 4'h5,
                         TABLE_DATA = 4'h6, STATUS = 4'h8, BAND_READ = 4'h9, TRIM_READ = 4'hA,
                         STATE_READ = 4'hC, ACQUISITION = 4'hE;
  localparam logic [7:0] ENABLE = 8'h01, BYPASS = 8'h02, POWER_DOWN = 8'h04, RELOCK = 8'h08,
                         TRIM_OVERRIDE = 8'h20;
  localparam int LOCKED_BIT = 0, LOST_BIT = 1, BAND_FAIL_BIT = 2, TRIM_TIMEOUT_BIT = 3,
                 WRITE_ERROR_BIT = 5, TRIM_RUNNING_BIT = 6;
  localparam int RUN_STATE = 7, ACQUIRE_STATE = 5, TIMEOUT_STATE = 11;

  // DC_FINE timing that the DC-control step deck copies
  localparam int FINE_LEAD_CYCLES = 1, FINE_STEP_CYCLES = 4;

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

  // two writes on consecutive REF edges
  task automatic write_pair(input logic [3:0] first_address, input logic [7:0] first_data,
                            input logic [3:0] second_address, input logic [7:0] second_data);
    @(negedge REF);
    reg_addr  = first_address;
    reg_wdata = first_data;
    reg_we    = 1'b1;
    @(negedge REF);
    reg_addr  = second_address;
    reg_wdata = second_data;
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

  // DC_FINE against the forced events, sampled just after each REF rise
  // DC_FINE must never change on an edge that starts or ends a forced event; a walk's first fine
  // step must come FINE_LEAD_CYCLES after DC_FINE rises and the next ones every FINE_STEP_CYCLES.
  integer  ref_cycle = 0;
  integer  forced_events = 0, fine_steps = 0, fine_walks = 0, empty_walks = 0, fine_violations = 0;
  integer  lead_min = 1 << 30, lead_max = -1, spacing_min = 1 << 30, spacing_max = -1;
  integer  tail_min = 1 << 30, tail_max = -1;
  integer  fine_rise_cycle = 0, last_step_cycle = -1;
  bit      fine_before = 1'b0, forced_before = 1'b0;

  always @(posedge REF) begin : fine_monitor
    bit forced_now;
    #1;
    ref_cycle++;
    if (rst_n !== 1'b1) begin
      fine_before   = 1'b0;
      forced_before = 1'b0;
    end else begin
      if ($isunknown(DC_FINE) || $isunknown(DC_FUP) || $isunknown(DC_FDN)) begin
        fine_violations++;
        $display("INFO %s: DC_FINE %b DC_FUP %b DC_FDN %b at %0.3f us", case_name, DC_FINE, DC_FUP, DC_FDN, $realtime * 1.0e-6);
      end
      forced_now = DC_FUP === 1'b1 || DC_FDN === 1'b1;
      if (DC_FINE !== fine_before) begin
        if (forced_now || forced_before) begin
          fine_violations++;
          $display("INFO %s: DC_FINE changed at %0.3f us with a forced event beside it", case_name, $realtime * 1.0e-6);
        end
        if (DC_FINE === 1'b1) begin
          fine_walks++;
          fine_rise_cycle = ref_cycle;
          last_step_cycle = -1;
        end else if (last_step_cycle < 0) begin
          empty_walks++;
        end else begin
          if (ref_cycle - last_step_cycle < tail_min) tail_min = ref_cycle - last_step_cycle;
          if (ref_cycle - last_step_cycle > tail_max) tail_max = ref_cycle - last_step_cycle;
        end
      end
      if (forced_now && !forced_before) begin
        forced_events++;
        if (DC_FINE === 1'b1) begin
          fine_steps++;
          if (last_step_cycle < 0) begin
            if (ref_cycle - fine_rise_cycle < lead_min) lead_min = ref_cycle - fine_rise_cycle;
            if (ref_cycle - fine_rise_cycle > lead_max) lead_max = ref_cycle - fine_rise_cycle;
          end else begin
            if (ref_cycle - last_step_cycle < spacing_min) spacing_min = ref_cycle - last_step_cycle;
            if (ref_cycle - last_step_cycle > spacing_max) spacing_max = ref_cycle - last_step_cycle;
          end
          last_step_cycle = ref_cycle;
        end
      end
      fine_before   = DC_FINE === 1'b1;
      forced_before = forced_now;
    end
  end

  task automatic check_fine_contract(input bit required);
    string spacing;
    if (!required && forced_events == 0) return;
    if (fine_steps > 0)
      $display("INFO %s: %0d forced events, %0d fine steps in %0d walks (%0d without a step), lead %0d to %0d cycles, spacing %0d to %0d, DC_FINE falls %0d to %0d cycles after the last step",
               case_name, forced_events, fine_steps, fine_walks, empty_walks, lead_min, lead_max,
               spacing_max < 0 ? 0 : spacing_min, spacing_max, tail_max < 0 ? 0 : tail_min, tail_max);
    check($sformatf("%s_fine_edges", case_name), fine_steps > 0 && fine_violations == 0,
          $sformatf("%0d changes of DC_FINE beside a forced event or unknown, %0d fine steps", fine_violations, fine_steps));
    check($sformatf("%s_fine_lead", case_name), lead_min == FINE_LEAD_CYCLES && lead_max == FINE_LEAD_CYCLES,
          $sformatf("first fine step %0d to %0d cycles after DC_FINE rises, against %0d", lead_min, lead_max,
                    FINE_LEAD_CYCLES));
    if (spacing_max < 0) spacing = "no walk with two fine steps";
    else spacing = $sformatf("fine steps %0d to %0d cycles apart, against %0d", spacing_min, spacing_max, FINE_STEP_CYCLES);
    check($sformatf("%s_fine_spacing", case_name), spacing_min == FINE_STEP_CYCLES && spacing_max == FINE_STEP_CYCLES,
          spacing);
  endtask

  // the acquisition time-out must never fire in a normal start
  integer  timeouts_seen = 0, acquire_cycles = 0, acquire_longest = 0;
  always @(posedge REF) if (rst_n === 1'b1) begin
    if (ctrl.sequencer.state == ACQUIRE_STATE) acquire_cycles++;
    else begin
      if (acquire_cycles > acquire_longest) acquire_longest = acquire_cycles;
      acquire_cycles = 0;
    end
  end
  bit      timed_out = 1'b0;
  always @(posedge REF) begin
    if (rst_n === 1'b1 && ctrl.sequencer.state == TIMEOUT_STATE && !timed_out) timeouts_seen++;
    timed_out = ctrl.sequencer.state == TIMEOUT_STATE;
  end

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

  // wait for the lock detector to open a window, at most 200 REF cycles
  task automatic window_start();
    int waited = 0;
    @(posedge REF);
    while (ctrl.lock_count_start !== 1'b1 && waited < 200) begin
      @(posedge REF);
      waited++;
    end
  endtask

  // REF cycles from one lock detector window to the next
  task automatic window_period(output int cycles);
    int first;
    window_start();
    first = ref_cycle;
    window_start();
    cycles = ref_cycle - first;
  endtask

  task automatic at_window_offset(input int offset);
    window_start();
    repeat (offset) @(posedge REF);
  endtask

  // residual of a band at the preset Vi of the search, without the plates' offset
  function automatic real preset_residual(input int band, input int n);
    real offset, gain;
    offset = dut.PARAM_VIPRE_V + dut.PARAM_RING_VI_SHIFT_V - 0.9;
    gain   = 1.0 + dut.PARAM_RING_KI_HZ_PER_V / dut.PARAM_RING_GAIN_HZ * offset +
             dut.PARAM_RING_CURVATURE_PER_V2 * offset * offset;
    return dut.param_band_hz(band) * dut.ring_scale * gain / (n * 50.0e6) - 1.0;
  endfunction

  // running at N with the band of a cold start and CLKOUT at the target
  // A target near the midpoint of two bands may end on either, because the plates' offset is drawn again at
  // every band change, so the neighbour is accepted where it lies within the search's 2.8% residual.
  task automatic check_relocked(input string name, input int n, input int band);
    bit   ok, band_ok;
    real  frequency, residual;
    logic [7:0] status;
    realtime start = $realtime;
    while (ctrl.sequencer.state == RUN_STATE && $realtime - start < 2.0e6) @(posedge REF);
    wait_running(60.0, ok);
    read_register(STATUS, status);
    residual = preset_residual(int'(BAND), n);
    band_ok  = BAND == band || ((BAND == band + 1 || BAND + 1 == band) && residual < 0.028 && residual > -0.028);
    check($sformatf("%s_band", name), ok && band_ok && !status[BAND_FAIL_BIT] && NHALF == 3'(n / 2),
          $sformatf("running %b, NHALF %0d, BAND %0d against %0d (residual %0.2f%% at the preset), status %02h",
                    ok, NHALF, BAND, band, 100.0 * residual, status));
    if (!ok) return;
    wait_ns(500.0);
    measure_frequency(1000.0, frequency);
    check($sformatf("%s_clkout", name), frequency > n * 50.0e6 * 0.998 && frequency < n * 50.0e6 * 1.002,
          $sformatf("CLKOUT %0.3f MHz", frequency * 1.0e-6));
  endtask

  // relock between two N at write timings spread over a lock detector window
  task automatic run_relock_pair(input int first_n, input int second_n);
    bit   ok;
    int   period, first_band, second_band, offset;
    logic [7:0] status;
    cold_start(second_n, 2'd0, ok);
    if (!ok) return;
    second_band = BAND;
    cold_start(first_n, 2'd0, ok);
    if (!ok) return;
    first_band = BAND;
    window_period(period);
    $display("INFO %s: cold start bands %0d at N = %0d and %0d at N = %0d, window every %0d REF cycles",
             case_name, first_band, first_n, second_band, second_n, period);
    for (int timing = 0; timing < 8; timing++) begin
      offset = timing * period / 8;
      write_register(STATUS, 8'h04);
      at_window_offset(offset);
      write_register(MULTIPLY, 8'(second_n));
      check_relocked($sformatf("%s_to_%0d_at_%0d", case_name, second_n, offset), second_n, second_band);
      write_register(STATUS, 8'h04);
      at_window_offset(offset);
      write_register(MULTIPLY, 8'(first_n));
      check_relocked($sformatf("%s_to_%0d_at_%0d", case_name, first_n, offset), first_n, first_band);
    end
    read_register(STATUS, status);
    check($sformatf("%s_accepted", case_name), !status[WRITE_ERROR_BIT], $sformatf("status %02h", status));
  endtask

  // power down and up again within 1 us at N = 8
  task automatic run_power_cycle();
    bit   ok;
    int   period, band, offset, gap;
    logic [7:0] status;
    cold_start(8, 2'd0, ok);
    if (!ok) return;
    band = BAND;
    window_period(period);
    for (int timing = 0; timing < 8; timing++) begin
      offset = timing * period / 8;
      gap    = 1 + 6 * timing;
      write_register(STATUS, 8'h04);
      at_window_offset(offset);
      write_register(CONTROL, ENABLE | POWER_DOWN);
      repeat (gap - 1) @(posedge REF);
      write_register(CONTROL, ENABLE);
      check_relocked($sformatf("power_cycle_at_%0d_for_%0d", offset, gap), 8, band);
    end
    read_register(STATUS, status);
    check("power_cycle_accepted", !status[WRITE_ERROR_BIT], $sformatf("status %02h", status));
  endtask

  // two writes on consecutive REF edges: the second is refused, the first read back and applied at CLKOUT
  // with N = 12 whatever the order
  task automatic back_to_back_pair(input string name, input logic [3:0] first_address, input logic [7:0] first_data,
                                   input logic [3:0] second_address, input logic [7:0] second_data,
                                   input logic [7:0] divide_expected, input real wait_us,
                                   input logic [1:0] outsel_expected, input real clkout_min, input real clkout_max);
    bit   ok;
    real  frequency;
    logic [7:0] status, n, divide;
    clear_errors();
    write_pair(first_address, first_data, second_address, second_data);
    read_register(STATUS, status);
    read_register(MULTIPLY, n);
    read_register(OUTPUT, divide);
    check({name, "_read"}, status[WRITE_ERROR_BIT] && n == 8'd12 && divide == divide_expected,
          $sformatf("write_error %b, N %0d, divide code %0d", status[WRITE_ERROR_BIT], n, divide));
    wait_running(wait_us, ok);
    wait_ns(500.0);
    measure_frequency(1000.0, frequency);
    check({name, "_clkout"}, ok && NHALF == 3'd6 && OUTSEL == outsel_expected &&
          frequency > clkout_min && frequency < clkout_max,
          $sformatf("NHALF %0d OUTSEL %0d, CLKOUT %0.3f MHz", NHALF, OUTSEL, frequency * 1.0e-6));
  endtask

  // a second write on the next REF edge is refused, and the first is applied
  task automatic run_back_to_back();
    bit   ok;
    real  frequency;
    logic [7:0] status, n;
    cold_start(16, 2'd0, ok);
    if (!ok) return;

    back_to_back_pair("back_to_back_n_first", MULTIPLY, 8'd12, OUTPUT, 8'd2, 8'd0, 60.0, 2'd0, 599.0e6, 601.0e6);
    back_to_back_pair("back_to_back_divide_first", OUTPUT, 8'd2, MULTIPLY, 8'd8, 8'd2, 10.0, 2'd2, 149.7e6, 150.3e6);

    // relock, then N
    clear_errors();
    write_pair(CONTROL, ENABLE | RELOCK, MULTIPLY, 8'd8);
    read_register(STATUS, status);
    read_register(MULTIPLY, n);
    check("back_to_back_relock_first_read", status[WRITE_ERROR_BIT] && n == 8'd12,
          $sformatf("write_error %b, N %0d", status[WRITE_ERROR_BIT], n));
    wait_ns(1000.0);
    wait_running(60.0, ok);
    check("back_to_back_relock_first_run", ok && NHALF == 3'd6, $sformatf("running %b, NHALF %0d", ok, NHALF));

    // a later write is taken again
    clear_errors();
    write_register(MULTIPLY, 8'd8);
    wait_ns(1000.0);
    wait_running(60.0, ok);
    read_register(STATUS, status);
    wait_ns(500.0);
    measure_frequency(1000.0, frequency);
    check("back_to_back_later_write", ok && !status[WRITE_ERROR_BIT] && NHALF == 3'd4 && frequency > 99.8e6 && frequency < 100.2e6,
          $sformatf("write_error %b, NHALF %0d, CLKOUT %0.3f MHz", status[WRITE_ERROR_BIT], NHALF, frequency * 1.0e-6));
  endtask

  // pump table entries of N = 16
  task automatic set_pumps_16(input logic [7:0] codes);
    for (int index = 16; index < 20; index++) begin
      write_register(TABLE_INDEX, 8'(index));
      write_register(TABLE_DATA, codes);
    end
  endtask

  task automatic wait_timeout(input string name, input real limit_us);
    realtime start = $realtime;
    logic [7:0] flag, state, status;
    while (ctrl.sequencer.state != TIMEOUT_STATE && $realtime - start < limit_us * 1.0e6) @(posedge REF);
    wait_ns(200.0);
    read_register(ACQUISITION, flag);
    read_register(STATE_READ, state);
    read_register(STATUS, status);
    check($sformatf("%s_flag", name), flag == 8'h01 && state == TIMEOUT_STATE && !status[LOCKED_BIT],
          $sformatf("acquisition register %02h, state %0d, status %02h after %0.2f us", flag, state, status,
                    ($realtime - start) * 1.0e-6));
    check($sformatf("%s_open", name), !LOOP_EN && PRESET && !DIV_RUN && SEL_REF && !OUT_EN,
          $sformatf("LOOP_EN %b PRESET %b DIV_RUN %b SEL_REF %b OUT_EN %b", LOOP_EN, PRESET, DIV_RUN, SEL_REF, OUT_EN));
  endtask

  // a loop that never claims lock times out, then recovers on relock and on a write of N
  task automatic run_acquire_timeout();
    bit   ok;
    real  frequency;
    logic [7:0] flag;
    reset_logic();
    set_pumps_16(8'h00);
    write_register(CONTROL, ENABLE);
    wait_timeout("acquire_timeout_cold", 40.0);
    check("acquire_timeout_never_locked", !ever_locked, $sformatf("locked seen %b", ever_locked));

    // relock with the pumps back
    set_pumps_16(8'h88);
    write_register(CONTROL, ENABLE | RELOCK);
    wait_running(60.0, ok);
    wait_ns(500.0);
    measure_frequency(1000.0, frequency);
    check("acquire_timeout_relock", ok && frequency > 799.0e6 && frequency < 801.0e6,
          $sformatf("running %b, CLKOUT %0.3f MHz", ok, frequency * 1.0e-6));
    write_register(ACQUISITION, 8'h01);
    read_register(ACQUISITION, flag);
    check("acquire_timeout_clear", flag == 8'h00, $sformatf("acquisition register %02h", flag));

    // time out again, then leave by a write of N
    write_register(CONTROL, ENABLE | RELOCK);
    set_pumps_16(8'h00);
    wait_timeout("acquire_timeout_again", 40.0);
    write_register(MULTIPLY, 8'd12);
    wait_running(60.0, ok);
    wait_ns(500.0);
    measure_frequency(1000.0, frequency);
    check("acquire_timeout_new_n", ok && frequency > 599.0e6 && frequency < 601.0e6,
          $sformatf("running %b, CLKOUT %0.3f MHz", ok, frequency * 1.0e-6));
  endtask

  // the trim override stops a running trim, and its walked code is never used
  task automatic run_trim_override();
    bit   ok;
    int   events_before;
    realtime start;
    logic [7:0] status, code;
    cold_start(16, 2'd0, ok);
    if (!ok) return;
    write_register(TRIM_SET, 8'd11);

    // wait until the trim has moved its code
    start = $realtime;
    while (!(ctrl.ratio_trim.running && ctrl.ratio_trim.code != 4'd8) && $realtime - start < 1.0e9) @(posedge REF);
    check("trim_override_walked", ctrl.ratio_trim.running && ctrl.ratio_trim.code != 4'd8,
          $sformatf("trim code %0d after %0.1f us", ctrl.ratio_trim.code, ($realtime - start) * 1.0e-6));
    write_register(CONTROL, ENABLE | TRIM_OVERRIDE);
    repeat (3) @(posedge REF);
    events_before = forced_events;
    read_register(STATUS, status);
    read_register(TRIM_READ, code);
    check("trim_override_stops", !status[TRIM_RUNNING_BIT] && code == 8'd11 && !DC_FINE,
          $sformatf("status %02h, TRIM %0d, DC_FINE %b", status, code, DC_FINE));
    wait_ns(200000.0);
    check("trim_override_quiet", forced_events == events_before,
          $sformatf("%0d forced events in 200 us under the override", forced_events - events_before));

    // the code from before the trim comes back, and the trim stays stopped
    write_register(CONTROL, ENABLE);
    repeat (3) @(posedge REF);
    events_before = forced_events;
    wait_ns(200000.0);
    read_register(STATUS, status);
    read_register(TRIM_READ, code);
    check("trim_override_released", code == 8'd8 && forced_events == events_before && status[LOCKED_BIT],
          $sformatf("TRIM %0d, %0d forced events in 200 us, status %02h", code, forced_events - events_before, status));

    // a relock runs the trim again
    write_register(CONTROL, ENABLE | RELOCK);
    wait_ns(1000.0);
    wait_running(60.0, ok);
    start = $realtime;
    status = 8'h40;
    while (status[TRIM_RUNNING_BIT] && $realtime - start < 1.2e9) begin
      wait_ns(1000.0);
      read_register(STATUS, status);
    end
    read_register(TRIM_READ, code);
    check("trim_override_retrim", ok && !status[TRIM_RUNNING_BIT] && code >= dut.PARAM_TRIM_BEST - 1 &&
          code <= dut.PARAM_TRIM_BEST + 1,
          $sformatf("TRIM %0d, best %0d, status %02h", code, dut.PARAM_TRIM_BEST, status));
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
    else if (case_name == "relock_16_8") run_relock_pair(16, 8);
    else if (case_name == "relock_10_14") run_relock_pair(10, 14);
    else if (case_name == "power_cycle") run_power_cycle();
    else if (case_name == "back_to_back") run_back_to_back();
    else if (case_name == "acquire_timeout") run_acquire_timeout();
    else if (case_name == "trim_override") run_trim_override();
    else check("case_known", 1'b0, case_name);

    // every case with forced events keeps the DC_FINE timing, and no normal start times out
    check_fine_contract(case_name.substr(0, 3) == "trim");
    if (case_name != "acquire_timeout")
      check($sformatf("%s_no_timeout", case_name), timeouts_seen == 0,
            $sformatf("%0d acquisition time-outs, longest acquisition %0d REF cycles", timeouts_seen, acquire_longest));
    $display("ALARMS %0d", dut.alarms);
    $display("END %s failures %0d", case_name, failures);
    $finish;
  end

endmodule
