// nelquad analog real-number model

`timescale 1ns/1fs

module nelquad_model #(
  parameter string FIT = "",
  parameter bit CORE_DEAD = 1'b0,
  parameter int START_Q_LEADS_I = 0,
  parameter real ICP_SCALE = 1.0,
  parameter real START_DELAY_NS = 3.0
) (
  input  logic \ref ,
  input  logic core_en, cp_en, hold, full_en, half_en, seq_en,
  input  logic [3:0] band,
  output logic fb, fb2, clk90, seq, vwin_lo, vwin_hi,
  output real vctrl, f_vco
);

  // Bench knobs, writable at run time
  bit  core_dead = CORE_DEAD;
  int  start_q_leads_i = START_Q_LEADS_I;
  real icp_scale = ICP_SCALE;
  real f_shift = 0.0;
  real start_delay_ns = START_DELAY_NS;

  // Fit parameters
  string corner = "";
  real vdd, f_ref, icp_up, icp_dn, pfd_reset, r_filter, c1, c2;
  real v_lo, v_hi, v_hold, hold_tau, mode_shift, osc_vmin, osc_vmax;
  int  n_div;
  real osc_global [5];
  real osc_band [16][4];
  bit  band_measured [16];
  real r_hold;
  bit  fit_ready = 1'b0;

  // Integration settings
  localparam real STEP_MAX = 8e-9;
  localparam real STEP_MIN = 0.1e-9;
  localparam real STEP_TOLERANCE = 1e-6;
  localparam real GAIN_BOUND = 1e9;
  localparam real IDLE_HORIZON = 1e-6;
  localparam real ACTIVE_HORIZON = 10e-9;
  localparam real F_FLOOR = 1e8;

  // Loop state, times in seconds, phase in VCO cycles since the last fb rise
  real t_state = 0.0;
  real v_c2 = 0.0, v_c1 = 0.0;
  real phase = 0.0;
  bit  running = 1'b0, i_leads_q = 1'b1;
  bit  start_pending = 1'b0;
  real t_start = 0.0;
  int  starts = 0;
  bit  up = 1'b0, dn = 1'b0, reset_pending = 1'b0;
  real t_reset_end = 0.0;

  // Filter segment since seg_t0, for vctrl (2) and C1 (1):
  // v = k0 + k1 tau + kf e^(lam_fast tau) + ks e^(lam_slow tau)
  real seg_t0 = 0.0, lam_fast, lam_slow;
  real k0_2, k1_2, kf_2, ks_2, k0_1, k1_1, kf_1, ks_1;
  real seg_current = 0.0;
  real seg_f_shift = 0.0;
  real quiet_amplitude;
  real f_state = 0.0;

  // Last Simpson substep of the segment: phase = pa + fa s + c1s s^2 / 2 + c2s s^3 / 3
  bit  last_valid = 1'b0;
  real last_ta, last_h, last_pa, last_fa, last_c1s, last_c2s;

  // Scheduler
  int  generation = 0, wake = 0;
  real t_wake = 0.0;
  bit  wake_at_rise = 1'b0;

  initial begin
    fb = 1'b0;
    fb2 = 1'b0;
    clk90 = 1'b0;
    seq = 1'b0;
    vwin_lo = 1'bx;
    vwin_hi = 1'bx;
    vctrl = 0.0;
    f_vco = 0.0;
  end

  // ---------------------------------------------------------------- fit file

  function automatic bit finite(input real x);
    return x == x && x < 1e300 && x > -1e300;
  endfunction

  task automatic fail_fit(input string path, input int line_number, input string why);
    if (line_number > 0)
      $fatal(1, "fit file %s, line %0d: %s", path, line_number, why);
    else
      $fatal(1, "fit file %s: %s", path, why);
  endtask

  localparam int KEYS = 17;
  localparam int SCALARS = 13;
  string keys [KEYS] = '{"vdd", "f_ref", "icp_up", "icp_dn", "pfd_reset", "r_filter", "c1", "c2",
                         "v_lo", "v_hi", "v_hold", "hold_tau", "mode_shift_hz", "corner", "n_div",
                         "osc_range", "osc_global"};

  function automatic int key_index(input string key);
    for (int i = 0; i < KEYS; i++)
      if (keys[i] == key) return i;
    return -1;
  endfunction

  task automatic read_fit(input string path);
    int fd, count, line_number, index, slot, whole;
    string line, key, rest, name;
    real x [5];
    real scalar [SCALARS];
    bit seen [KEYS];

    fd = $fopen(path, "r");
    if (fd == 0) fail_fit(path, 0, "cannot be opened");
    line_number = 0;
    while ($fgets(line, fd) > 0) begin
      line_number++;
      if ($sscanf(line, "%s", key) < 1 || key.substr(0, 0) == "#") continue;
      slot = key_index(key);
      if (slot >= 0) begin
        if (seen[slot]) fail_fit(path, line_number, {key, " given twice"});
        seen[slot] = 1'b1;
      end

      // Scalar records hold one number each
      if (slot >= 0 && slot < SCALARS) begin
        count = $sscanf(line, "%s %g %s", key, x[0], rest);
        if (count != 2 || !finite(x[0])) fail_fit(path, line_number, {key, " needs one number"});
        scalar[slot] = x[0];
      end else if (key == "corner") begin
        count = $sscanf(line, "%s %s %s", key, name, rest);
        if (count != 2) fail_fit(path, line_number, "corner needs one name");
        corner = name;
      end else if (key == "n_div") begin
        count = $sscanf(line, "%s %d %s", key, whole, rest);
        if (count != 2 || whole < 2 || whole % 2 != 0)
          fail_fit(path, line_number, "n_div needs one even count");
        n_div = whole;
      end else if (key == "osc_range") begin
        count = $sscanf(line, "%s %g %g %s", key, x[0], x[1], rest);
        if (count != 3 || !finite(x[0]) || !finite(x[1]) || x[1] <= x[0])
          fail_fit(path, line_number, "osc_range needs VMIN below VMAX");
        osc_vmin = x[0];
        osc_vmax = x[1];
      end else if (key == "osc_global") begin
        count = $sscanf(line, "%s %g %g %g %g %g %s", key, x[0], x[1], x[2], x[3], x[4], rest);
        if (count != 6) fail_fit(path, line_number, "osc_global needs A B G1 G2 G3");
        for (int i = 0; i < 5; i++) begin
          if (!finite(x[i])) fail_fit(path, line_number, "osc_global holds a value that is not finite");
          osc_global[i] = x[i];
        end
      end else if (key == "osc_band") begin
        count = $sscanf(line, "%s %d %g %g %g %g %s", key, index, x[0], x[1], x[2], x[3], rest);
        if (count != 6 || index < 0 || index > 15)
          fail_fit(path, line_number, "osc_band needs BAND (0 to 15) C0 C1 C2 C3");
        if (band_measured[index]) fail_fit(path, line_number, "osc_band given twice for one band");
        for (int i = 0; i < 4; i++) begin
          if (!finite(x[i])) fail_fit(path, line_number, "osc_band holds a value that is not finite");
          osc_band[index][i] = x[i];
        end
        band_measured[index] = 1'b1;
      end else begin
        fail_fit(path, line_number, {"unknown key ", key});
      end
    end
    $fclose(fd);

    // Check that every record is present and in range
    for (int i = 0; i < KEYS; i++)
      if (!seen[i]) fail_fit(path, 0, {"no ", keys[i], " record"});
    vdd = scalar[0];
    f_ref = scalar[1];
    icp_up = scalar[2];
    icp_dn = scalar[3];
    pfd_reset = scalar[4];
    r_filter = scalar[5];
    c1 = scalar[6];
    c2 = scalar[7];
    v_lo = scalar[8];
    v_hi = scalar[9];
    v_hold = scalar[10];
    hold_tau = scalar[11];
    mode_shift = scalar[12];
    if (vdd <= 0 || f_ref <= 0) fail_fit(path, 0, "vdd and f_ref must be positive");
    if (icp_up <= 0 || icp_dn <= 0) fail_fit(path, 0, "pump currents must be positive");
    if (pfd_reset < 0 || pfd_reset > 0.5 / f_ref) fail_fit(path, 0, "pfd_reset outside 0 to half a reference cycle");
    if (r_filter <= 0 || c1 <= 0 || c2 <= 0 || hold_tau <= 0) fail_fit(path, 0, "filter values must be positive");
    if (!(0 < v_lo && v_lo < v_hi && v_hi < vdd)) fail_fit(path, 0, "v_lo and v_hi must lie in order inside the supply");
    if (!(0 < v_hold && v_hold < vdd)) fail_fit(path, 0, "v_hold outside the supply");
    if (mode_shift > 0.05 * f_ref * n_div || mode_shift < -0.05 * f_ref * n_div)
      fail_fit(path, 0, "mode_shift_hz beyond 5 % of the output frequency");
    for (int b = 0; b < 16; b++)
      for (int i = 0; i <= 4; i++) begin
        real f;
        f = curve(b, osc_vmin + i * (osc_vmax - osc_vmin) / 4);
        if (!finite(f) || f <= F_FLOOR)
          fail_fit(path, 0, $sformatf("oscillator curve of band %0d is not a positive frequency", b));
      end

    // The hold switch and the ladder behind it form one resistance into vctrl. With C1 behind R
    // it sets the slow time constant, so hold_tau = (R + r_hold) C1.
    r_hold = hold_tau / c1 - r_filter;
    if (r_hold < 100.0) begin
      $display("fit file %s: hold_tau %g s is below R C1, the hold resistance is set to 100 ohm", path, hold_tau);
      r_hold = 100.0;
    end

  endtask

  // ---------------------------------------------------------------- oscillator curve

  function automatic real global_poly(input int b, input real v);
    return osc_global[0] + osc_global[1] * b + osc_global[2] * v + osc_global[3] * v * v
           + osc_global[4] * v * v * v;
  endfunction

  function automatic real curve_inside(input int b, input real v);
    real p;
    if (band_measured[b])
      return osc_band[b][0] + osc_band[b][1] * v + osc_band[b][2] * v * v + osc_band[b][3] * v * v * v;
    p = global_poly(b, v);
    return p > 0 ? 1.0 / $sqrt(p) : 0.0;
  endfunction

  function automatic real slope_inside(input int b, input real v);
    real p;
    if (band_measured[b])
      return osc_band[b][1] + 2 * osc_band[b][2] * v + 3 * osc_band[b][3] * v * v;
    p = global_poly(b, v);
    if (p <= 0) return 0.0;
    return -0.5 * (osc_global[2] + 2 * osc_global[3] * v + 3 * osc_global[4] * v * v) / (p * $sqrt(p));
  endfunction

  // Band curve with the edge slope carried on outside the measured span
  function automatic real curve(input int b, input real v);
    if (v < osc_vmin) return curve_inside(b, osc_vmin) + slope_inside(b, osc_vmin) * (v - osc_vmin);
    if (v > osc_vmax) return curve_inside(b, osc_vmax) + slope_inside(b, osc_vmax) * (v - osc_vmax);
    return curve_inside(b, v);
  endfunction

  // Curve of the band in use, refreshed when the band changes
  int  curve_band = -1;
  bit  curve_measured;
  real curve_c [4];
  real f_at_vmin, slope_at_vmin, f_at_vmax, slope_at_vmax;

  task automatic select_curve();
    int b;
    b = band;
    if (b == curve_band) return;
    curve_band = b;
    curve_measured = band_measured[b];
    if (curve_measured) begin
      for (int i = 0; i < 4; i++) curve_c[i] = osc_band[b][i];
    end else begin
      curve_c[0] = osc_global[0] + osc_global[1] * b;
      for (int i = 1; i < 4; i++) curve_c[i] = osc_global[i + 1];
    end
    f_at_vmin = curve_inside(b, osc_vmin);
    slope_at_vmin = slope_inside(b, osc_vmin);
    f_at_vmax = curve_inside(b, osc_vmax);
    slope_at_vmax = slope_inside(b, osc_vmax);
  endtask

  function real oscillator(input real v);
    real f;
    if (!running) return 0.0;
    if (v < osc_vmin) begin
      f = f_at_vmin + slope_at_vmin * (v - osc_vmin);
    end else if (v > osc_vmax) begin
      f = f_at_vmax + slope_at_vmax * (v - osc_vmax);
    end else begin
      f = curve_c[0] + v * (curve_c[1] + v * (curve_c[2] + v * curve_c[3]));
      if (!curve_measured) f = f > 0 ? 1.0 / $sqrt(f) : 0.0;
    end
    f = f + seg_f_shift;
    return f > F_FLOOR ? f : F_FLOOR;
  endfunction

  // ---------------------------------------------------------------- filter

  // Modes of the filter with the hold switch open (0) and closed (1): the rates and the
  // projector of the fast mode, rows C2 and C1
  real mode_fast [2], mode_slow [2], mode_quiet [2];
  real project_22 [2], project_21 [2], project_12 [2], project_11 [2];

  task automatic filter_modes();
    real g_hold, a11, a12, a21, a22, trace, det, scale;
    for (int h = 0; h < 2; h++) begin
      g_hold = h ? 1.0 / r_hold : 0.0;
      a11 = -(1.0 / r_filter + g_hold) / c2;
      a12 = 1.0 / (r_filter * c2);
      a21 = 1.0 / (r_filter * c1);
      a22 = -1.0 / (r_filter * c1);
      trace = a11 + a22;
      det = g_hold / (r_filter * c1 * c2);
      mode_fast[h] = (trace - $sqrt(trace * trace - 4 * det)) / 2;
      mode_slow[h] = det / mode_fast[h];
      mode_quiet[h] = 2880 * STEP_TOLERANCE / (GAIN_BOUND * mode_fast[h] ** 4 * STEP_MAX ** 5);
      scale = 1.0 / (mode_fast[h] - mode_slow[h]);
      project_22[h] = (a11 - mode_slow[h]) * scale;
      project_21[h] = a12 * scale;
      project_12[h] = a21 * scale;
      project_11[h] = (a22 - mode_slow[h]) * scale;
    end
  endtask

  task automatic clamp_rails();
    if (v_c2 > vdd) v_c2 = vdd;
    if (v_c2 < 0) v_c2 = 0;
    if (v_c1 > vdd) v_c1 = vdd;
    if (v_c1 < 0) v_c1 = 0;
  endtask

  // Start a segment at t_state with the present pump current, hold switch and band. Each node
  // splits into its fast part (uf from the state, wf from the input b) and the rest.
  task begin_segment();
    real b, uf_2, wf_2, uf_1, wf_1;
    int h;

    if (v_c2 > vdd || v_c2 < 0 || v_c1 > vdd || v_c1 < 0) clamp_rails();
    if (band != curve_band) select_curve();
    seg_f_shift = f_shift;
    if (half_en === 1'b1 && full_en !== 1'b1) seg_f_shift += mode_shift;

    seg_current = 0.0;
    if (cp_en === 1'b1 && hold !== 1'b1)
      seg_current = icp_scale * ((up ? icp_up : 0.0) - (dn ? icp_dn : 0.0));
    h = hold === 1'b1;
    b = (seg_current + (h ? v_hold / r_hold : 0.0)) / c2;
    lam_fast = mode_fast[h];
    lam_slow = mode_slow[h];
    quiet_amplitude = mode_quiet[h];

    uf_2 = project_22[h] * v_c2 + project_21[h] * v_c1;
    wf_2 = project_22[h] * b;
    uf_1 = project_12[h] * v_c2 + project_11[h] * v_c1;
    wf_1 = project_12[h] * b;
    kf_2 = uf_2 + wf_2 / lam_fast;
    kf_1 = uf_1 + wf_1 / lam_fast;
    if (h) begin
      ks_2 = v_c2 - uf_2 + (b - wf_2) / lam_slow;
      k0_2 = -wf_2 / lam_fast - (b - wf_2) / lam_slow;
      ks_1 = v_c1 - uf_1 - wf_1 / lam_slow;
      k0_1 = -wf_1 / lam_fast + wf_1 / lam_slow;
      k1_2 = 0.0;
      k1_1 = 0.0;
    end else begin
      ks_2 = 0.0;
      k0_2 = v_c2 - uf_2 - wf_2 / lam_fast;
      k1_2 = b - wf_2;
      ks_1 = 0.0;
      k0_1 = v_c1 - uf_1 - wf_1 / lam_fast;
      k1_1 = -wf_1;
    end
    seg_t0 = t_state;
    last_valid = 1'b0;
    f_state = oscillator(v_c2);
    f_vco = f_state;
  endtask

  function real control_at(input real t);
    real tau;
    tau = t - seg_t0;
    if (lam_slow == 0.0) return k0_2 + k1_2 * tau + kf_2 * $exp(lam_fast * tau);
    return k0_2 + kf_2 * $exp(lam_fast * tau) + ks_2 * $exp(lam_slow * tau);
  endfunction

  function real c1_at(input real t);
    real tau;
    tau = t - seg_t0;
    if (lam_slow == 0.0) return k0_1 + k1_1 * tau + kf_1 * $exp(lam_fast * tau);
    return k0_1 + kf_1 * $exp(lam_fast * tau) + ks_1 * $exp(lam_slow * tau);
  endfunction

  // vctrl at the present simulation time, for a bench that samples it between events
  function automatic real vctrl_now();
    real t;
    t = $realtime * 1e-9;
    return control_at(t > seg_t0 ? t : seg_t0);
  endfunction

  // ---------------------------------------------------------------- phase

  function real last_phase(input real s);
    return last_pa + s * (last_fa + s * (last_c1s / 2 + s * last_c2s / 3));
  endfunction

  // Substep for Simpson's rule. Its error is about h^5 / 2880 times the fourth derivative of the
  // frequency, which the fast filter mode sets, so the step grows as that mode decays.
  function real substep(input real t);
    real amplitude, rate;
    amplitude = kf_2;
    if (amplitude < 0) amplitude = -amplitude;
    if (amplitude < quiet_amplitude) return STEP_MAX;
    amplitude = amplitude * $exp(lam_fast * (t - seg_t0));
    if (amplitude < quiet_amplitude) return STEP_MAX;
    rate = lam_fast * lam_fast;
    rate = GAIN_BOUND * amplitude * rate * rate;
    if (rate * STEP_MIN ** 5 > 2880 * STEP_TOLERANCE) return STEP_MIN;
    return $pow(2880 * STEP_TOLERANCE / rate, 0.2);
  endfunction

  // Integrate the phase from t_state toward t_limit. Stops at the next fb rise (phase reaching
  // n_div) if it comes first, with hit set and t_hit at its time.
  task integrate(input real t_limit, output bit hit, output real t_hit,
                           output real phase_end);
    real ta, pa, fa, fm, f_end, h, tb, pb, s, c1s, c2s, g;
    ta = t_state;
    pa = phase;
    hit = 1'b0;
    t_hit = t_limit;
    phase_end = phase;
    if (!running || t_limit <= ta) return;
    if (pa >= n_div) begin
      hit = 1'b1;
      t_hit = ta;
      return;
    end
    fa = f_state;
    while (ta < t_limit) begin
      h = substep(ta);
      tb = ta + h < t_limit ? ta + h : t_limit;
      h = tb - ta;
      fm = oscillator(control_at(ta + h / 2));
      f_end = oscillator(control_at(tb));
      c1s = (4 * fm - 3 * fa - f_end) / h;
      c2s = 2 * (fa + f_end - 2 * fm) / (h * h);
      last_valid = 1'b1;
      last_ta = ta;
      last_h = h;
      last_pa = pa;
      last_fa = fa;
      last_c1s = c1s;
      last_c2s = c2s;
      pb = last_phase(h);
      if (pb >= n_div) begin
        // Newton on the cubic phase of this substep
        s = (n_div - pa) / (pb - pa) * h;
        for (int i = 0; i < 4; i++) begin
          g = last_phase(s) - n_div;
          s = s - g / (fa + c1s * s + c2s * s * s);
          if (s < 0) s = 0;
          if (s > h) s = h;
          if (g < 1e-9 && g > -1e-9) break;
        end
        hit = 1'b1;
        t_hit = ta + s;
        phase_end = n_div;
        return;
      end
      ta = tb;
      pa = pb;
      fa = f_end;
    end
    phase_end = pa;
  endtask

  task move_to(input real t);
    v_c2 = control_at(t);
    v_c1 = c1_at(t);
    t_state = t;
    vctrl = v_c2;
  endtask

  // Move the state to time t, which no fb rise may precede
  task advance(input real t);
    real t_hit, phase_end;
    bit hit;
    if (t <= t_state) return;
    if (last_valid && t >= last_ta && t <= last_ta + last_h) begin
      phase = last_phase(t - last_ta);
    end else begin
      integrate(t, hit, t_hit, phase_end);
      phase = phase_end;
    end
    move_to(t);
  endtask

  // ---------------------------------------------------------------- events

  task schedule();
    real horizon, t_next, t_hit, phase_end, delay;
    bit rise;
    horizon = (seg_current != 0.0 || hold === 1'b1) ? ACTIVE_HORIZON : IDLE_HORIZON;
    t_next = t_state + horizon;
    if (reset_pending && t_reset_end < t_next) t_next = t_reset_end;
    if (start_pending && t_start < t_next) t_next = t_start;
    integrate(t_next, rise, t_hit, phase_end);
    if (rise) t_next = t_hit;
    t_wake = t_next;
    wake_at_rise = rise;
    generation++;
    delay = t_next * 1e9 - $realtime;
    if (delay < 0) delay = 0;
    wake <= #(delay) generation;
  endtask

  task pfd_check(input real t);
    if (up && dn && !reset_pending) begin
      reset_pending = 1'b1;
      t_reset_end = t + pfd_reset;
    end
  endtask

  task update_seq();
    if (core_en !== 1'b1) seq = 1'b0;
    else if (running && seq_en === 1'b1) seq = i_leads_q;
  endtask

  // fb rise at t_state: T4 and the pfd. The fall is placed half a divider cycle later at the
  // present frequency, which saves an event a cycle and changes nothing the model computes.
  task fb_rise();
    phase = phase - n_div;
    if (phase < 0) phase = 0;
    fb = 1'b1;
    fb <= #((n_div / 2) / oscillator(v_c2) * 1e9) 1'b0;
    fb2 = ~fb2;
    if (!reset_pending) dn = 1'b1;
    pfd_check(t_state);
  endtask

  // Internal events: fb rise, end of the pfd reset, core start
  always @(wake) begin
    if (wake == generation) begin
      if (wake_at_rise) begin
        phase = n_div;
        move_to(t_wake);
        fb_rise();
      end else begin
        advance(t_wake);
        if (running && phase >= n_div) fb_rise();
      end
      if (reset_pending && t_reset_end <= t_state + 1e-18) begin
        reset_pending = 1'b0;
        up = 1'b0;
        dn = 1'b0;
      end
      if (start_pending && t_start <= t_state + 1e-18) begin
        start_pending = 1'b0;
        running = 1'b1;
        phase = 0.0;
        f_vco = oscillator(v_c2);
        update_seq();
      end
      begin_segment();
      schedule();
    end
  end

  // Reference edge: T5 and the pfd
  always @(posedge \ref ) if (fit_ready) begin
    advance($realtime * 1e-9);
    clk90 = ~clk90;
    if (!clk90) begin
      vwin_lo = v_c2 < v_lo;
      vwin_hi = v_c2 > v_hi;
    end
    if (!reset_pending) up = 1'b1;
    pfd_check(t_state);
    begin_segment();
    schedule();
  end

  // Core enable: start after a delay, stop at once
  always @(core_en) if (fit_ready) begin
    advance($realtime * 1e-9);
    if (core_en === 1'b1) begin
      if (!core_dead && !running && !start_pending) begin
        start_pending = 1'b1;
        t_start = t_state + start_delay_ns * 1e-9;
        i_leads_q = starts >= start_q_leads_i;
        starts++;
      end
    end else begin
      running = 1'b0;
      start_pending = 1'b0;
      f_vco = 0.0;
    end
    update_seq();
    begin_segment();
    schedule();
  end

  // Other inputs and knobs that change the loop
  always @(cp_en or hold or band or seq_en or full_en or half_en or f_shift or icp_scale) if (fit_ready) begin
    advance($realtime * 1e-9);
    update_seq();
    begin_segment();
    schedule();
  end

  // Preset for runs that start in lock: vctrl and C1 at v_start, the core running I-leads-Q, and
  // the divider placed so that fb rises at t_fb (seconds) if vctrl stays put until then
  task automatic preset(input real v_start, input real t_fb);
    real cycles, f;
    advance($realtime * 1e-9);
    v_c2 = v_start;
    v_c1 = v_start;
    start_pending = 1'b0;
    running = 1'b1;
    i_leads_q = 1'b1;
    f = oscillator(v_start);
    cycles = f * (t_fb - t_state);
    if (cycles < 0) $fatal(1, "preset: the first fb edge lies in the past");
    phase = n_div - (cycles - $floor(cycles / n_div) * n_div);
    fb = phase < n_div / 2;
    if (fb) fb <= #((n_div / 2 - phase) / f * 1e9) 1'b0;
    vctrl = v_c2;
    f_vco = f;
    update_seq();
    begin_segment();
    schedule();
  endtask

  // Read the fit before anything moves
  initial begin
    string path;
    path = FIT;
    void'($value$plusargs("fit=%s", path));
    if (path == "") $fatal(1, "no fit file: give +fit=PATH");
    void'($value$plusargs("core_dead=%d", core_dead));
    void'($value$plusargs("start_q_leads_i=%d", start_q_leads_i));
    void'($value$plusargs("icp_scale=%g", icp_scale));
    void'($value$plusargs("f_shift=%g", f_shift));
    read_fit(path);
    filter_modes();
    v_c2 = v_hold;
    v_c1 = v_hold;
    vctrl = v_hold;
    fit_ready = 1'b1;
    if (core_en === 1'b1 && !core_dead) begin
      start_pending = 1'b1;
      t_start = START_DELAY_NS * 1e-9;
      i_leads_q = start_q_leads_i <= 0;
      starts = 1;
    end
    begin_segment();
    schedule();
  end

endmodule
