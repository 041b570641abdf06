// raisecapclock control logic

module rcc_ctrl (
  input  logic       REF,
  input  logic       rst_n,
  input  logic       reg_we,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  input  logic       DIVCLK,
  input  logic       CMP_HI,
  input  logic       CMP_LO,
  input  logic       LD_NEAR,
  input  logic       LD_FAR,
  input  logic       REF_SELD,
  output logic [5:0] BAND,
  output logic [2:0] NHALF,
  output logic [3:0] IPC,
  output logic [3:0] IIC,
  output logic [3:0] TRIM,
  output logic       LOOP_EN,
  output logic       PRESET,
  output logic       DIV_RUN,
  output logic       DC_EN,
  output logic       DC_FUP,
  output logic       DC_FDN,
  output logic       DC_FINE,
  output logic [1:0] OUTSEL,
  output logic       SEL_REF,
  output logic       OUT_EN,
  output logic       PD,
  output logic       locked
);

  localparam logic [3:0] SEARCH_STATE = 4'd3;
  localparam logic [1:0] NO_OWNER = 2'd0, SEARCH_OWNER = 2'd1, LOCK_OWNER = 2'd2;

  logic       enable, bypass, power_down, relock, band_override, trim_override;
  logic [4:0] n_value;
  logic [1:0] out_divide;
  logic [5:0] band_value;
  logic [3:0] trim_value;
  logic [7:0] rate_limit;
  logic       n_written, out_divide_written;
  logic [3:0] table_ipc, table_iic;
  logic [3:0] state_code;
  logic       busy;
  logic       relock_taken;
  logic       acquire_timeout;
  logic       ref_selected;
  logic       near_flag, far_flag, high_flag, low_flag;
  logic       search_start, search_active, search_done, search_fail;
  logic [7:0] search_error;
  logic       trim_start, trim_hold, trim_running, trim_timeout;
  logic [3:0] trim_code;
  logic       band_fail_set, lost, rate_alarm;
  logic [7:0] events;
  logic       search_count_start, lock_count_start, count_done;
  logic [7:0] search_window, lock_window;
  logic [9:0] count;
  logic [1:0] count_owner;
  logic [2:0] n_index;

  rcc_regs registers (
    .REF, .rst_n, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .busy, .relock_taken, .locked, .trim_running,
    .lost_set(lost), .band_fail_set, .trim_timeout_set(trim_timeout), .rate_alarm_set(rate_alarm),
    .acquire_timeout_set(acquire_timeout),
    .band(BAND), .trim(TRIM), .events, .state(state_code), .search_error,
    .lookup_index({n_index, BAND[5:4]}),
    .enable, .bypass, .power_down, .relock, .band_override, .trim_override,
    .n_value, .out_divide, .band_value, .trim_value, .rate_limit,
    .n_written, .out_divide_written, .ipc(table_ipc), .iic(table_iic)
  );

  rcc_sync select_sync (.clock(REF), .rst_n, .data_in(REF_SELD), .data_out(ref_selected));

  // The PFD's flags change after REF falls and can sit between levels at a threshold
  rcc_sync near_sync (.clock(REF), .rst_n, .data_in(LD_NEAR), .data_out(near_flag));
  rcc_sync far_sync (.clock(REF), .rst_n, .data_in(LD_FAR), .data_out(far_flag));

  // The comparators latch just after the REF rise that samples them, and the trim parks Vcp at a
  // trip point on purpose
  rcc_sync high_sync (.clock(REF), .rst_n, .data_in(CMP_HI), .data_out(high_flag));
  rcc_sync low_sync (.clock(REF), .rst_n, .data_in(CMP_LO), .data_out(low_flag));

  rcc_seq sequencer (
    .REF, .rst_n, .run(enable && !power_down), .bypass, .relock, .n_written, .out_divide_written,
    .n_value, .out_divide, .ref_selected, .search_done, .search_fail, .lock_claimed(locked), .trim_hold,
    .state_code, .busy, .relock_taken, .search_start, .trim_start, .band_fail_set,
    .acquire_timeout_set(acquire_timeout),
    .NHALF, .OUTSEL, .LOOP_EN, .PRESET, .DIV_RUN, .DC_EN, .SEL_REF, .OUT_EN, .PD
  );

  rcc_search search (
    .REF, .rst_n, .start(search_start), .cancel(state_code != SEARCH_STATE),
    .override_enable(band_override), .override_band(band_value),
    .band(BAND), .active(search_active), .done(search_done), .fail(search_fail), .error(search_error),
    .count_start(search_count_start), .count_window(search_window), .count_done, .count
  );

  rcc_lockdet lock_detector (
    .REF, .rst_n, .enable(LOOP_EN), .LD_NEAR(near_flag), .LD_FAR(far_flag), .locked, .lost,
    .count_start(lock_count_start), .count_window(lock_window), .count_done, .count
  );

  // the search owns the counter while it runs, the lock detector while the loop is closed
  assign count_owner = LOOP_EN ? LOCK_OWNER : search_active ? SEARCH_OWNER : NO_OWNER;

  rcc_divcount divclk_counter (
    .REF, .rst_n, .DIVCLK, .owner(count_owner),
    .start(LOOP_EN ? lock_count_start : search_count_start),
    .window(LOOP_EN ? lock_window : search_window),
    .done(count_done), .count
  );

  rcc_trim ratio_trim (
    .REF, .rst_n, .start(trim_start && !trim_override), .cancel(!LOOP_EN || trim_override), .locked,
    .CMP_HI(high_flag), .CMP_LO(low_flag),
    .code(trim_code), .hold(trim_hold), .force_up(DC_FUP), .force_down(DC_FDN), .fine(DC_FINE),
    .running(trim_running), .timeout(trim_timeout)
  );

  rcc_dcmon event_monitor (
    .REF, .rst_n, .DC_EN, .CMP_HI(high_flag), .CMP_LO(low_flag), .locked, .limit(rate_limit), .events,
    .alarm(rate_alarm)
  );

  // pump codes by N and band group
  assign n_index = NHALF == 3'd0 ? 3'd4 : NHALF - 3'd4;

  always_ff @(posedge REF or negedge rst_n)
    if (!rst_n) begin
      IPC  <= 4'd8;
      IIC  <= 4'd8;
      TRIM <= 4'd8;
    end else begin
      IPC  <= table_ipc;
      IIC  <= table_iic;
      TRIM <= trim_override ? trim_value : trim_code;
    end

endmodule
