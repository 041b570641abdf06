// Real-number model of rcc_pll
`timescale 1ps/1fs

`ifndef RCC_PARAMS
`define RCC_PARAMS "model/params/rcc_params_tt.svh"
`endif

module rcc_pll_model #(
  parameter real LOCK_WINDOW_S = 4.0e-9,
  parameter integer LOCK_CLAIM_CYCLES = 64,
  parameter real RING_START_S = 0.5e-6
) (
  input  logic       REF,
  output logic       CLKOUT,
  output logic       DIVCLK,
  input  logic [5:0] BAND,
  input  logic [2:0] NHALF,
  input  logic [3:0] IPC,
  input  logic [3:0] IIC,
  input  logic [3:0] TRIM,
  input  logic       LOOP_EN,
  input  logic       PRESET,
  input  logic       DIV_RUN,
  input  logic       DC_EN,
  input  logic       DC_FUP,
  input  logic       DC_FDN,
  input  logic       DC_FINE,
  input  logic [1:0] OUTSEL,
  input  logic       SEL_REF,
  input  logic       OUT_EN,
  input  logic       PD,
  output logic       CMP_HI,
  output logic       CMP_LO,
  output logic       LD_NEAR,
  output logic       LD_FAR,
  output logic       REF_SELD,
  input  wire        VDD,
  input  wire        VSS
);

`include `RCC_PARAMS

  localparam real PS = 1.0e12;
  localparam real FLAG_DELAY_S = 100.0e-12;
  localparam real SUBSTEP_S = 1.0e-9;
  localparam real PHASE_TOLERANCE = 1.0e-5;
  localparam real TIME_TOLERANCE_S = 2.0e-15;
  localparam real NEVER_S = 1.0e3;
  localparam real SAME_EDGE_S = 1.0e-9;

  // Public knobs
  real leak_vi = -1.0;
  real leak_vcp = -1.0;
  real ring_scale = 1.0;
  bit  ring_stop = 1'b0;
  real start_fraction = 0.5;
  real plate_offset_max = 0.0035;
  integer plate_seed = 1;

  // Readable state
  real vi = PARAM_VIPRE_V;
  real vcp = PARAM_VCPPRE_V;
  real vp = PARAM_VPREF_V;
  real freq_hz = 0.0;
  integer alarms = 0;
  integer saturation_alarms = 0, band_alarms = 0, lock_alarms = 0, fine_alarms = 0;
  real plate_offset = 0.0;
  real phase_offset_s = 0.0;
  integer lock_cycles = 0;
  bit lock_claimed = 1'b0;
  real vp_peak = PARAM_VPREF_V;
  real vp_low = PARAM_VPREF_V;
  real vcp_peak = PARAM_VCPPRE_V;
  real vcp_low = PARAM_VCPPRE_V;
  integer dc_events = 0;

  // Filter and ring state at t_state
  real t_state = 0.0;
  real phase = 0.0;

  // Segment: constant currents from t_state on
  real slope_vcp = 0.0;
  real slope_vi = 0.0;
  real vp_final = PARAM_VPREF_V;
  real band_hz = 0.0;
  real band_base_hz = 0.0;
  bit  ring_on = 1'b0;

  localparam real C_DET = PARAM_C1_F * PARAM_C2_F + PARAM_CB_F * (PARAM_C1_F + PARAM_C2_F);
  localparam real TAU_P = PARAM_R_OHM * PARAM_CP_F;
  localparam real GAIN_VI = PARAM_RING_KI_HZ_PER_V / PARAM_RING_GAIN_HZ;
  localparam real GAIN_VP = PARAM_RING_KP_HZ_PER_V / PARAM_RING_GAIN_HZ;
  localparam real COMP_RATIO = PARAM_CB_F / (PARAM_C1_F + PARAM_CB_F);

  // Control decode
  bit powered, pd_on, bias_ready, ring_ready;
  real t_bias_ready = 0.0, t_ring_ready = 0.0;
  bit loop_on, preset_on;

  // PFD
  bit up = 1'b0, dn = 1'b0, resetting = 1'b0;
  real t_up = 0.0, t_dn = 0.0, t_reset = NEVER_S;
  real widest_up = 0.0, widest_dn = 0.0;

  // DC control
  bit cmp_hi_q = 1'b0, cmp_lo_q = 1'b0;
  bit dc_down = 1'b0, dc_up = 1'b0;

  // REF timing
  real t_ref_last = -1.0, ref_period = 0.0;

  // Divider
  bit div_running = 1'b0;
  real div_next_rise = 0.0;
  integer div_fall_serial = 0;
  real fall_after_s = 0.0;
  integer div_ratio = 16;

  // Output clock resynchronisation
  integer ring_serial = 0;
  bit ring_steady = 1'b1;
  real t_ring_edge = -1.0e30;

  // Internal events
  real t_substep = NEVER_S;
  real t_timer = NEVER_S;

  // Assertion state
  bit saturated = 1'b0;
  bit outside_this_cycle = 1'b0;
  bit band_checked = 1'b0;

  function real clamp(input real value, input real low, input real high);
    clamp = value < low ? low : (value > high ? high : value);
  endfunction

  function integer ratio_of(input logic [2:0] code);
    if ($isunknown(code) || code == 3'd0) ratio_of = 16;
    else if (code < 3'd4) ratio_of = 8;
    else ratio_of = 2 * code;
  endfunction

  // Ring frequency f(band, Vi, Vp)
  function real ring_hz(input real vi_now, input real vp_now);
    real x, gain;
    x = vi_now + PARAM_RING_VI_SHIFT_V - 0.9;
    gain = 1.0 + GAIN_VI * x + PARAM_RING_CURVATURE_PER_V2 * x * x + GAIN_VP * (vp_now - PARAM_VPREF_V);
    ring_hz = ring_on ? band_hz * (gain > 0.01 ? gain : 0.01) : 0.0;
  endfunction

  // Phase over the segment as band_hz * (dt * (A + dt * (B + dt * C)) + D * (1 - exp(-dt / TAU_P)))
  real coeff_a = 1.0, coeff_b = 0.0, coeff_c = 0.0, coeff_d = 0.0;

  task refresh_coefficients();
    real x0, y0, yf;
    x0 = vi + PARAM_RING_VI_SHIFT_V - 0.9;
    y0 = vp - PARAM_VPREF_V;
    yf = vp_final - PARAM_VPREF_V;
    coeff_a = 1.0 + GAIN_VI * x0 + PARAM_RING_CURVATURE_PER_V2 * x0 * x0 + GAIN_VP * yf;
    coeff_b = 0.5 * GAIN_VI * slope_vi + PARAM_RING_CURVATURE_PER_V2 * x0 * slope_vi;
    coeff_c = PARAM_RING_CURVATURE_PER_V2 * slope_vi * slope_vi / 3.0;
    coeff_d = GAIN_VP * (y0 - yf) * TAU_P;
  endtask

  // Phase gained over dt within the segment, in ring cycles
  function real phase_gain(input real dt);
    if (!ring_on || dt <= 0.0) phase_gain = 0.0;
    else phase_gain = band_hz * (dt * (coeff_a + dt * (coeff_b + dt * coeff_c)) + coeff_d * (1.0 - $exp(-dt / TAU_P)));
  endfunction

  function real hz_after(input real dt);
    hz_after = ring_hz(vi + slope_vi * dt, vp_final + (vp - vp_final) * $exp(-dt / TAU_P));
  endfunction

  // Time from t_state until the phase reaches target
  // The iteration keeps the starting frequency as its slope, which converges in two or three steps
  // near lock and saves an exponential a step.
  function real time_to_phase(input real target);
    real need, dt, step, f;
    integer k;
    need = target - phase;
    f = band_hz * (coeff_a + coeff_d / TAU_P);
    if (!ring_on || f <= 0.0) time_to_phase = NEVER_S;
    else if (need <= 0.0) time_to_phase = 0.0;
    else begin
      dt = need / f;
      for (k = 0; k < 40; k++) begin
        step = (phase_gain(dt) - need) / f;
        dt = dt - step;
        if (dt < 0.0) dt = 0.0;
        if (step < 1.0e-16 && step > -1.0e-16) break;
      end

      // Fall back to the starting frequency where the segment leaves the fitted range
      if (dt <= 0.0 || k == 40) dt = need / (f > 1.0e6 ? f : 1.0e6);
      time_to_phase = dt;
    end
  endfunction

  function real now_s();
    now_s = $realtime / PS;
  endfunction

  function real phase_now();
    phase_now = phase + phase_gain(now_s() - t_state);
  endfunction

  // Integrate the filter and the ring up to t
  task advance(input real t);
    real dt, decay;
    dt = t - t_state;
    if (dt <= 0.0) return;
    decay = $exp(-dt / TAU_P);
    if (ring_on) phase = phase + band_hz * (dt * (coeff_a + dt * (coeff_b + dt * coeff_c)) + coeff_d * (1.0 - decay));
    vcp = vcp + slope_vcp * dt;
    vi = vi + slope_vi * dt;
    vp = vp_final + (vp - vp_final) * decay;
    if (vcp < 0.0 || vcp > PARAM_VDD_V) vcp = clamp(vcp, 0.0, PARAM_VDD_V);
    if (vi < 0.0 || vi > PARAM_VDD_V) vi = clamp(vi, 0.0, PARAM_VDD_V);
    t_state = t;
  endtask

  // Currents by code, kept until a code or knob changes
  real pump_int_up = 0.0, pump_int_dn = 0.0, pump_prop_up = 0.0, pump_prop_dn = 0.0;
  real irc_now = 0.0, icomp_down_now = 0.0, icomp_up_now = 0.0;
  real leak_vi_now = 0.0, leak_vcp_now = 0.0;

  task decode_codes();
    real int_a, prop_a, trim;
    integer trim_code;
    int_a = $isunknown(IIC) ? 0.0 : PARAM_CP_INT_A * IIC / 8.0;
    prop_a = $isunknown(IPC) ? 0.0 : PARAM_CP_PROP_A * IPC / 8.0;
    pump_int_up = int_a * (1.0 + 0.5 * PARAM_CP_INT_MISMATCH);
    pump_int_dn = int_a * (1.0 - 0.5 * PARAM_CP_INT_MISMATCH);
    pump_prop_up = prop_a * (1.0 + 0.5 * PARAM_CP_PROP_MISMATCH);
    pump_prop_dn = prop_a * (1.0 - 0.5 * PARAM_CP_PROP_MISMATCH);
    irc_now = (DC_FINE === 1'b1) ? PARAM_DC_IRC_A / PARAM_DC_FINE_DIVISION : PARAM_DC_IRC_A;
    trim_code = $isunknown(TRIM) ? 8 : TRIM;
    trim = 1.0 + (trim_code - 8) * PARAM_DC_TRIM_STEP;
    icomp_down_now = irc_now * COMP_RATIO * (1.0 + PARAM_DC_RATIO_ERROR_DOWN) * trim;
    icomp_up_now = irc_now * COMP_RATIO * (1.0 + PARAM_DC_RATIO_ERROR_UP) * trim;
    leak_vi_now = leak_vi >= 0.0 ? leak_vi : PARAM_LEAK_VI_A;
    leak_vcp_now = leak_vcp >= 0.0 ? leak_vcp : PARAM_LEAK_VCP_A;
  endtask

  // Share of a pump current left beyond compliance
  function real source_share(input real v, input real top);
    source_share = v <= top ? 1.0 : clamp((PARAM_VDD_V - v) / (PARAM_VDD_V - top), 0.0, 1.0);
  endfunction

  function real sink_share(input real v, input real bottom);
    sink_share = v >= bottom ? 1.0 : clamp(v / bottom, 0.0, 1.0);
  endfunction

  // Decode the controls
  task decode();
    powered = (VDD === 1'b1) && (VSS === 1'b0);
    pd_on = !powered || (PD !== 1'b0);
    bias_ready = !pd_on && $realtime * 1.0e-12 >= t_bias_ready - TIME_TOLERANCE_S;
    ring_ready = !pd_on && $realtime * 1.0e-12 >= t_ring_ready - TIME_TOLERANCE_S;
    loop_on = bias_ready && (LOOP_EN === 1'b1);
    preset_on = (PRESET === 1'b1);
    ring_on = bias_ready && ring_ready && !ring_stop && band_base_hz > 0.0 && ring_scale > 0.0;
    band_hz = ring_on ? band_base_hz * ring_scale : 0.0;
  endtask

  // Currents of the segment from t_state
  task set_segment();
    real i_vcp, i_vi, i_p;
    dc_down = bias_ready && ((cmp_hi_q && DC_EN === 1'b1) || DC_FDN === 1'b1);
    dc_up = bias_ready && ((cmp_lo_q && DC_EN === 1'b1) || DC_FUP === 1'b1);
    if (preset_on && bias_ready) begin
      vcp = PARAM_VCPPRE_V;
      vi = PARAM_VIPRE_V;
      vp = PARAM_VPREF_V;
      slope_vcp = 0.0;
      slope_vi = 0.0;
      vp_final = PARAM_VPREF_V;
    end else begin
      i_vcp = -leak_vcp_now;
      i_vi = -leak_vi_now;
      i_p = 0.0;
      if (bias_ready) begin
        if (up) begin
          i_vcp += pump_int_up * (vcp > PARAM_CP_VCP_MAX_V ? source_share(vcp, PARAM_CP_VCP_MAX_V) : 1.0);
          i_p += pump_prop_up * (vp > PARAM_CP_VP_MAX_V ? source_share(vp, PARAM_CP_VP_MAX_V) : 1.0);
        end
        if (dn) begin
          i_vcp -= pump_int_dn * (vcp < PARAM_CP_VCP_MIN_V ? sink_share(vcp, PARAM_CP_VCP_MIN_V) : 1.0);
          i_p -= pump_prop_dn * (vp < PARAM_CP_VP_MIN_V ? sink_share(vp, PARAM_CP_VP_MIN_V) : 1.0);
        end

        // Irc out of Vcp and Icomp into Vi on a down event, both reversed on an up event
        if (dc_down) begin
          i_vcp -= irc_now;
          i_vi += icomp_down_now;
        end
        if (dc_up) begin
          i_vcp += irc_now;
          i_vi -= icomp_up_now;
        end
      end
      slope_vcp = ((PARAM_C2_F + PARAM_CB_F) * i_vcp + PARAM_CB_F * i_vi) / C_DET;
      slope_vi = (PARAM_CB_F * i_vcp + (PARAM_C1_F + PARAM_CB_F) * i_vi) / C_DET;
      vp_final = PARAM_VPREF_V + i_p * PARAM_R_OHM;
    end
    refresh_coefficients();
    freq_hz = ring_on ? band_hz * (coeff_a + coeff_d / TAU_P) : 0.0;

    // Step finely while a pump pushes its node past compliance
    if ((up && (vcp > PARAM_CP_VCP_MAX_V || vp > PARAM_CP_VP_MAX_V))
        || (dn && (vcp < PARAM_CP_VCP_MIN_V || vp < PARAM_CP_VP_MIN_V)))
      t_substep = t_state + SUBSTEP_S;
    else
      t_substep = NEVER_S;
  endtask

  // Charge step on Vcp through C1 with Cb and C2
  task inject_vcp(input real charge);
    vcp += (PARAM_C2_F + PARAM_CB_F) * charge / C_DET;
    vi += PARAM_CB_F * charge / C_DET;
  endtask

  task alarm(input string text);
    alarms++;
    $display("rcc_pll_model: ALARM %s at %0.3f us", text, now_s() * 1.0e6);
  endtask

  // Pump saturation
  task check_compliance();
    bit outside;
    if (!loop_on || preset_on) return;
    vp_peak = vp > vp_peak ? vp : vp_peak;
    vp_low = vp < vp_low ? vp : vp_low;
    vcp_peak = vcp > vcp_peak ? vcp : vcp_peak;
    vcp_low = vcp < vcp_low ? vcp : vcp_low;
    outside = vcp < PARAM_CP_VCP_MIN_V - 1.0e-6 || vcp > PARAM_CP_VCP_MAX_V + 1.0e-6
           || vp < PARAM_CP_VP_MIN_V - 1.0e-6 || vp > PARAM_CP_VP_MAX_V + 1.0e-6;
    if (outside && !saturated) begin
      saturation_alarms++;
      alarm($sformatf("pump saturation: Vcp %0.3f V (%0.2f to %0.2f), Vp %0.3f V (%0.2f to %0.2f)",
                      vcp, PARAM_CP_VCP_MIN_V, PARAM_CP_VCP_MAX_V, vp, PARAM_CP_VP_MIN_V, PARAM_CP_VP_MAX_V));
    end
    if (outside) begin
      saturated = 1'b1;
      outside_this_cycle = 1'b1;
    end
  endtask

  // Missed band
  task check_band();
    real target, lowest, highest, x_low, x_high;
    if (!loop_on || !ring_on || ref_period <= 0.0) return;
    target = div_ratio / ref_period;
    x_low = 0.5 + PARAM_RING_VI_SHIFT_V - 0.9;
    x_high = 1.3 + PARAM_RING_VI_SHIFT_V - 0.9;
    lowest = band_hz * (1.0 + GAIN_VI * x_low + PARAM_RING_CURVATURE_PER_V2 * x_low * x_low);
    highest = band_hz * (1.0 + GAIN_VI * x_high + PARAM_RING_CURVATURE_PER_V2 * x_high * x_high);
    band_checked = 1'b1;
    if (target < lowest || target > highest) begin
      band_alarms++;
      alarm($sformatf("missed band: band %0d spans %0.1f to %0.1f MHz over Vi 0.5 to 1.3 V, target %0.1f MHz",
                      BAND, lowest * 1.0e-6, highest * 1.0e-6, target * 1.0e-6));
    end
  endtask

  // Next internal event
  task rearm();
    real t_next, t_div;
    t_next = t_substep;
    if (resetting && t_reset < t_next) t_next = t_reset;
    if (pd_on == 1'b0 && !bias_ready && t_bias_ready < t_next) t_next = t_bias_ready;
    if (pd_on == 1'b0 && !ring_ready && t_ring_ready < t_next) t_next = t_ring_ready;
    if (div_running && ring_on) begin
      t_div = t_state + time_to_phase(div_next_rise);
      if (t_div < t_next) t_next = t_div;
    end
    t_timer = t_next;
    disable scheduler.timer;
  endtask

  task finish_event();
    set_segment();
    check_compliance();
    rearm();
  endtask

  // PFD edges
  task pfd_ref_edge();
    if (!loop_on || resetting) return;
    up = 1'b1;
    t_up = t_state;
    if (dn) begin
      phase_offset_s = t_dn - t_up;
      resetting = 1'b1;
      t_reset = t_state + PARAM_PFD_RESET_S;
    end
  endtask

  task pfd_div_edge();
    if (!loop_on || resetting) return;
    dn = 1'b1;
    t_dn = t_state;
    if (up) begin
      phase_offset_s = t_dn - t_up;
      resetting = 1'b1;
      t_reset = t_state + PARAM_PFD_RESET_S;
    end
  endtask

  // Clear both pulses and add the pumps' switching charge
  task pfd_clear();
    real width_up, width_dn, rest_int, rest_prop;
    width_up = t_state - t_up;
    width_dn = t_state - t_dn;
    widest_up = width_up > widest_up ? width_up : widest_up;
    widest_dn = width_dn > widest_dn ? width_dn : widest_dn;
    up = 1'b0;
    dn = 1'b0;
    resetting = 1'b0;
    t_reset = NEVER_S;
    rest_int = PARAM_CP_INT_LOCK_CHARGE_C - PARAM_CP_INT_A * PARAM_CP_INT_MISMATCH * PARAM_PFD_RESET_S;
    rest_prop = PARAM_CP_PROP_LOCK_CHARGE_C - PARAM_CP_PROP_A * PARAM_CP_PROP_MISMATCH * PARAM_PFD_RESET_S;
    if (!$isunknown(IIC)) inject_vcp(rest_int * IIC / 8.0);
    if (!$isunknown(IPC)) vp += rest_prop * IPC / 8.0 / PARAM_CP_F;
  endtask

  task pfd_hold();
    up = 1'b0;
    dn = 1'b0;
    resetting = 1'b0;
    t_reset = NEVER_S;
    widest_up = 0.0;
    widest_dn = 0.0;
  endtask

  task drop_lock();
    lock_claimed = 1'b0;
    lock_cycles = 0;
  endtask

  // Lock flags, comparators and lock tracking at a REF edge
  task latch_on_ref();
    real run_up, run_dn, far_width;
    bit near, far;
    run_up = up ? t_state - t_up : 0.0;
    run_dn = dn ? t_state - t_dn : 0.0;
    run_up = run_up > widest_up ? run_up : widest_up;
    run_dn = run_dn > widest_dn ? run_dn : widest_dn;
    near = loop_on && run_up < PARAM_LD_NEAR_S && run_dn < PARAM_LD_NEAR_S;
    far = loop_on && (run_up > PARAM_LD_FAR_S || run_dn > PARAM_LD_FAR_S);
    LD_NEAR <= #(FLAG_DELAY_S * PS) near;
    LD_FAR <= #(FLAG_DELAY_S * PS) far;
    widest_up = 0.0;
    widest_dn = 0.0;
    ring_steady = !loop_on || near;

    cmp_hi_q = bias_ready && vcp > PARAM_VH_V;
    cmp_lo_q = bias_ready && vcp < PARAM_VL_V;
    CMP_HI <= #(FLAG_DELAY_S * PS) cmp_hi_q;
    CMP_LO <= #(FLAG_DELAY_S * PS) cmp_lo_q;
    if ((cmp_hi_q || cmp_lo_q) && DC_EN === 1'b1 && bias_ready) dc_events++;

    // Claim lock as the logic does, and watch the offset once claimed
    far_width = run_up > run_dn ? run_up : run_dn;
    if (!loop_on || !div_running || preset_on) drop_lock();
    else if (lock_claimed) begin
      if (far_width > LOCK_WINDOW_S + PARAM_PFD_RESET_S) begin
        lock_alarms++;
        alarm($sformatf("lock loss: REF-to-DIVCLK offset over %0.2f ns", LOCK_WINDOW_S * 1.0e9));
        drop_lock();
      end
    end else if (near) begin
      lock_cycles++;
      if (lock_cycles >= LOCK_CLAIM_CYCLES) lock_claimed = 1'b1;
    end else lock_cycles = 0;
  endtask

  // Place the first DIVCLK edge in a ring period centred on the next REF edge
  task start_divider();
    real f, t_target, t_now;
    refresh_coefficients();
    div_running = 1'b1;
    div_ratio = ratio_of(NHALF);
    f = ring_hz(vi, vp);
    t_now = t_state;
    if (ref_period > 0.0 && f > 0.0) begin
      t_target = t_ref_last + ref_period;
      while (t_target < t_now + 2.0 / f) t_target += ref_period;
      t_target += (clamp(start_fraction, 0.0, 1.0) - 0.5) / f;
      div_next_rise = phase + phase_gain(t_target - t_now);
    end else
      div_next_rise = phase + div_ratio;
  endtask

  // Divider edges due now
  task divider_edges();
    if (!div_running || !ring_on) return;
    if (phase >= div_next_rise - PHASE_TOLERANCE) begin
      DIVCLK = 1'b1;
      div_ratio = ratio_of(NHALF);
      div_next_rise = div_next_rise + div_ratio;
      div_fall_serial++;
      fall_after_s = 0.5 * div_ratio / (freq_hz > 1.0e6 ? freq_hz : 1.0e6);
      pfd_div_edge();
    end
  endtask

  // DIVCLK falls half a division after it rises, which only the logic sees
  always @(div_fall_serial) begin : divider_fall
    integer serial;
    serial = div_fall_serial;
    #(fall_after_s * PS);
    if (serial == div_fall_serial) DIVCLK = 1'b0;
  end

  // Internal events
  task on_timer();
    advance($realtime * 1.0e-12);
    decode();
    if (resetting && t_state >= t_reset - TIME_TOLERANCE_S) begin
      pfd_clear();
      ring_serial++;
    end
    divider_edges();
    finish_event();
  endtask

  always begin : scheduler
    bit fired;
    real wait_s;
    fired = 1'b0;
    wait_s = t_timer - $realtime * 1.0e-12;
    if (wait_s < 1.0e-15) wait_s = 1.0e-15;
    if (wait_s > 1.0) wait_s = 1.0;
    begin : timer
      #(wait_s * PS) fired = 1'b1;
    end
    if (fired) on_timer();
  end

  // REF edges
  always @(posedge REF) begin
    advance($realtime * 1.0e-12);
    decode();
    if (t_ref_last >= 0.0) ref_period = t_state - t_ref_last;

    // Rearm the saturation alarm after a whole REF period inside compliance
    if (!outside_this_cycle) saturated = 1'b0;
    outside_this_cycle = 1'b0;
    t_ref_last = t_state;
    if (!bias_ready) begin
      cmp_hi_q = 1'b0;
      cmp_lo_q = 1'b0;
      CMP_HI <= #(FLAG_DELAY_S * PS) 1'b0;
      CMP_LO <= #(FLAG_DELAY_S * PS) 1'b0;
      LD_NEAR <= #(FLAG_DELAY_S * PS) 1'b0;
      LD_FAR <= #(FLAG_DELAY_S * PS) 1'b0;
    end else latch_on_ref();
    if (loop_on && !band_checked) check_band();
    pfd_ref_edge();
    finish_event();
    if (!loop_on) ring_serial++;
  end

  // Loop enable
  always @(LOOP_EN) begin
    advance($realtime * 1.0e-12);
    decode();
    if (!loop_on) begin
      pfd_hold();
      drop_lock();
      band_checked = 1'b0;
    end else check_band();
    finish_event();
    ring_serial++;
  end

  // Divider run, retimed onto the ring
  always @(DIV_RUN) begin
    advance($realtime * 1.0e-12);
    decode();
    if (DIV_RUN === 1'b1 && !div_running) start_divider();
    else if (DIV_RUN !== 1'b1) begin
      div_running = 1'b0;
      div_fall_serial++;
      DIVCLK = 1'b0;
    end
    finish_event();
  end

  // Power and bias
  always @(PD or VDD or VSS) begin
    advance($realtime * 1.0e-12);
    decode();
    if (pd_on) begin
      t_bias_ready = NEVER_S;
      t_ring_ready = NEVER_S;
      pfd_hold();
      drop_lock();
      cmp_hi_q = 1'b0;
      cmp_lo_q = 1'b0;
    end else if (t_bias_ready >= NEVER_S || t_bias_ready < 0.0) begin
      t_bias_ready = t_state + PARAM_BIAS_START_S;
      t_ring_ready = t_state + RING_START_S;
    end
    finish_event();
    ring_serial++;
  end

  // Codes and levels that only change currents or the ring
  always @(IPC or IIC or TRIM or DC_FINE or leak_vi or leak_vcp) begin
    advance($realtime * 1.0e-12);
    decode_codes();
    finish_event();
  end

  always @(PRESET or DC_EN or DC_FUP or DC_FDN or ring_stop) begin
    advance($realtime * 1.0e-12);
    decode();
    finish_event();
    ring_serial++;
  end

  // Draw the frozen offset of the bank plates that a band change opens while the ring runs
  logic [5:0] band_last = 6'bx;
  task draw_plates();
    if (ring_on && !$isunknown(band_last) && !$isunknown(BAND) && BAND != band_last)
      plate_offset = plate_offset_max * $dist_uniform(plate_seed, -1000000, 1000000) * 1.0e-6;
    band_last = BAND;
  endtask

  // A new band or modulus with the loop closed is checked again
  always @(BAND or NHALF or ring_scale) begin
    advance($realtime * 1.0e-12);
    draw_plates();
    band_base_hz = $isunknown(BAND) ? 0.0 : param_band_hz(BAND) * (1.0 + plate_offset);
    decode();
    div_ratio = ratio_of(NHALF);
    if (loop_on && band_checked) check_band();
    finish_event();
    ring_serial++;
  end

  // DC_FINE on an edge that starts a forced event
  // The coarse legs switch while the event switch closes and dump their charge into Vcp and Vi, so
  // DC_FINE must change on an edge of its own.
  real t_fine_change = -1.0, t_forced_rise = -1.0;

  task check_fine_edge(input real t_other);
    if (!pd_on && t_other >= 0.0 && $realtime - t_other < SAME_EDGE_S * PS) begin
      fine_alarms++;
      alarm("DC_FINE changed on the REF edge of a forced event");
    end
  endtask

  always @(DC_FINE) begin
    if ($realtime > 0) begin
      t_fine_change = $realtime;
      check_fine_edge(t_forced_rise);
    end
  end

  always @(posedge DC_FUP or posedge DC_FDN) begin
    if ($realtime > 0) begin
      t_forced_rise = $realtime;
      check_fine_edge(t_fine_change);
    end
  end

  // Move the ring's phase at once, positive to advance its edges
  task kick_phase(input real seconds);
    advance($realtime * 1.0e-12);
    decode();
    phase = phase + seconds * ring_hz(vi, vp);
    finish_event();
    ring_serial++;
  endtask

  initial begin
    CMP_HI = 1'b0;
    CMP_LO = 1'b0;
    LD_NEAR = 1'b0;
    LD_FAR = 1'b0;
    DIVCLK = 1'b0;
    t_bias_ready = NEVER_S;
    t_ring_ready = NEVER_S;
    #0;
    band_base_hz = $isunknown(BAND) ? 0.0 : param_band_hz(BAND);
    band_last = BAND;
    decode_codes();
    decode();
    if (!pd_on) begin
      t_bias_ready = PARAM_BIAS_START_S;
      t_ring_ready = RING_START_S;
    end
    finish_event();
  end

  // Output divider and select
  localparam integer SELECT_RING = 0, SELECT_LEAVE_RING = 1, SELECT_JOIN_REF = 2, SELECT_REF = 3,
                     SELECT_LEAVE_REF = 4, SELECT_JOIN_RING = 5;
  integer select_state = SELECT_RING;
  integer sync_edges = 0;
  integer escape_count = 0;
  bit ring_div = 1'b0;
  bit out_gate = 1'b0;
  bit mux_out;
  event ring_wake;

  function integer output_division();
    output_division = (OUTSEL === 2'b01) ? 2 : ((OUTSEL === 2'b10) ? 4 : 1);
  endfunction

  wire ring_tracked = select_state == SELECT_RING || select_state == SELECT_LEAVE_RING
                      || select_state == SELECT_JOIN_RING;

  // Ring clock divided by 1, 2 or 4
  // Edges are placed on the ring's phase once a REF period and at once after any event that moves
  // the ring or changes the division, and are spaced by the mean frequency of the coming REF period
  // in between, because an exact edge every half cycle would cost most of the run time. In lock an
  // edge is off by under a picosecond, and no edge is dropped or added. Out of lock the pumps move
  // the frequency within the period, so every edge is placed on the phase instead.
  always begin : ring_output
    real now_phase, half, next, f, half_s, since, span, average, earliest;
    integer index;
    if (!ring_tracked || !ring_on) begin
      @(ring_wake or ring_tracked or ring_on);
    end else begin : placement
      half = 0.5 * output_division();
      now_phase = phase_now();
      since = $realtime * 1.0e-12 - t_state;
      f = hz_after(since);
      if (f < 1.0e6) f = 1.0e6;

      // Keep the next edge at least half a boundary past the last one. A spaced edge can land a
      // fraction of a picosecond before its boundary, which after a change of division may have
      // the opposite sense and would follow at once as a runt.
      earliest = now_phase + 0.5 * half - f * ($realtime - t_ring_edge) / PS;
      if (earliest < now_phase) earliest = now_phase;
      index = $rtoi($floor(earliest / half));
      if (((index + 1) % 2 == 0) == ring_div) index++;
      next = (index + 1) * half;
      #(((next - now_phase) / f + 1.0e-15) * PS);
      ring_div = ~ring_div;
      t_ring_edge = $realtime;

      // Space the rest of the period only while the loop is steady
      if (ring_steady) begin
        since = $realtime * 1.0e-12 - t_state;
        span = ref_period > 0.0 ? ref_period : 20.0e-9;
        average = (phase_gain(since + span) - phase_gain(since)) / span;
        half_s = half / (average > 1.0e6 ? average : f);
        while (ring_tracked && ring_on) begin
          #(half_s * PS);
          ring_div = ~ring_div;
          t_ring_edge = $realtime;
        end
      end
    end
  end

  // Drop the pending edge and place it again
  always @(ring_serial) disable ring_output.placement;

  always @(OUTSEL or ring_stop) begin
    ring_serial++;
    -> ring_wake;
  end

  // The transistor buffer switches OUTSEL statically and can leave a runt, so a change must go through REF
  integer select_hazards = 0;
  always @(OUTSEL) begin
    if (select_state == SELECT_RING && OUT_EN === 1'b1 && $realtime > 0) begin
      select_hazards++;
      alarm("output divide changed while CLKOUT runs from the ring");
    end
  end

  always_comb begin
    case (select_state)
      SELECT_RING, SELECT_LEAVE_RING: mux_out = ring_div;
      SELECT_REF, SELECT_LEAVE_REF: mux_out = (REF === 1'b1);
      default: mux_out = 1'b0;
    endcase
  end

  assign CLKOUT = out_gate & mux_out;

  // Apply OUT_EN only while the selected clock is low
  always @(OUT_EN) if (!mux_out) out_gate = (OUT_EN === 1'b1);
  always @(negedge mux_out) out_gate = (OUT_EN === 1'b1);

  task select_next();
    sync_edges = 0;
    escape_count = 0;
    if (select_state == SELECT_RING && SEL_REF === 1'b1) select_state = SELECT_LEAVE_RING;
    else if (select_state == SELECT_REF && SEL_REF !== 1'b1) select_state = SELECT_LEAVE_REF;
  endtask

  always @(SEL_REF) select_next();

  always @(negedge ring_div) begin
    if (select_state == SELECT_LEAVE_RING || select_state == SELECT_JOIN_RING) begin
      sync_edges++;
      if (sync_edges >= 2) begin
        if (select_state == SELECT_LEAVE_RING) begin
          select_state = SELECT_JOIN_REF;
          sync_edges = 0;
        end else begin
          select_state = SELECT_RING;
          select_next();
        end
      end
    end
  end

  always @(negedge REF) begin
    if (select_state == SELECT_JOIN_REF || select_state == SELECT_LEAVE_REF) begin
      sync_edges++;
      if (sync_edges >= 2) begin
        if (select_state == SELECT_JOIN_REF) begin
          select_state = SELECT_REF;
          REF_SELD = 1'b1;
          select_next();
        end else begin
          select_state = SELECT_JOIN_RING;
          REF_SELD = 1'b0;
          sync_edges = 0;
        end
      end
    end
  end

  // Escape from a stopped ring
  always @(posedge REF) begin
    if (select_state == SELECT_LEAVE_RING) begin
      escape_count++;
      if (escape_count >= 4) begin
        ring_div = 1'b0;
        select_state = SELECT_JOIN_REF;
        sync_edges = 0;
      end
    end
  end

  initial REF_SELD = 1'b0;

endmodule
