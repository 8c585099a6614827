// Controller logic testbench around the model

`timescale 1ns/1fs

module logic_tb;

  localparam real LOCK_LIMIT_US = 20.0;
  localparam real SEARCH_MARGIN = 0.006;
  localparam real WALK_FALL_US = 2.5;

  // target range and centre
  localparam real F_LOW    = 5.62e9;
  localparam real F_CENTRE = 5.76e9;
  localparam real F_HIGH   = 5.90e9;

  // tie targets off the hold point, in counts of the 256-cycle window
  localparam real TIE_FAST_COUNTS = 1.5;
  localparam real TIE_SLOW_COUNTS = 0.25;

  // STATUS bits
  localparam int LOCKED    = 0;
  localparam int SEQ_OK    = 1;
  localparam int SEARCHING = 2;
  localparam int ERROR_OOB = 3;
  localparam int ERROR_SEQ = 4;
  localparam int REF_LOST  = 5;

  // sequencer codes watched by the monitor
  localparam int STATE_EDGES  = 3;
  localparam int STATE_SEARCH = 6;
  localparam int TRIAL_LONG   = 2;

  logic       ref_clock = 1'b0;
  logic       ref_on = 1'b0;
  real        ref_half_ns = 2.7778;
  real        target_now = 0.0;
  logic       rst_n;
  logic [2:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  logic       reg_we = 1'b0;

  logic [7:0] reg_rdata;
  logic       locked, error, core_en, cp_en, hold, full_en, half_en, seq_en;
  logic [3:0] band;
  logic [1:0] icp_trim, tail_trim;
  logic       fb, fb2, clk90, seq, vwin_lo, vwin_hi;
  real        vctrl, f_vco;

  nelquad_ctrl dut (
    .clk90, .rst_n, .fb2, .seq, .vwin_lo, .vwin_hi, .reg_addr, .reg_wdata, .reg_we,
    .reg_rdata, .locked, .error, .core_en, .cp_en, .hold, .full_en, .half_en, .seq_en,
    .band, .icp_trim, .tail_trim
  );

  nelquad_model model (
    .\ref (ref_clock), .core_en, .cp_en, .hold, .full_en, .half_en, .seq_en, .band,
    .fb, .fb2, .clk90, .seq, .vwin_lo, .vwin_hi, .vctrl, .f_vco
  );

  lock_judge judge (.ref_clock(ref_clock), .fb(fb), .locked(locked), .f_vco(f_vco));

  // counter under test on its own clocks
  logic       unit_clk90 = 1'b0;
  logic       unit_fb2 = 1'b0;
  logic       unit_rst_n = 1'b0;
  logic       unit_gate = 1'b0;
  logic       unit_on = 1'b0;
  logic [7:0] unit_count;
  real        unit_fb2_half = 5.5556;

  nelquad_counter #(.WIDTH(8)) unit_counter (
    .clk90(unit_clk90), .rst90_n(unit_rst_n), .fb2(unit_fb2), .rstfb_n(unit_rst_n),
    .gate(unit_gate), .count(unit_count)
  );

  always begin
    if (!unit_on) wait (unit_on);
    #5.5556 unit_clk90 = ~unit_clk90;
  end

  always begin
    if (!unit_on) wait (unit_on);
    #(unit_fb2_half) unit_fb2 = ~unit_fb2;
  end

  // Watchdog, and a second controller, on their own clocks. wd_ref runs at 90 MHz; wd_clk90 follows
  // it while wd_ref_on is set, which changes only while wd_ref is low, so a stop leaves clk90 low
  // after a whole cycle. fb2 rises one period after each wd_ref rise plus wd_offset and a spread drawn
  // uniformly over +-wd_spread (fixed seed), so in lock its edges sit on clk90's and each
  // synchroniser resolves either way at random; with wd_ratio other than 1 it runs free instead.
  localparam real WD_PERIOD = 11.1111;
  logic       wd_ref = 1'b0;
  logic       wd_run = 1'b0;
  logic       wd_ref_on = 1'b0;
  logic       wd_fb_on = 1'b0;
  logic       wd_fb2 = 1'b0;
  logic       wd_rst_n = 1'b0;
  real        wd_offset = 0.0;
  real        wd_spread = 0.0;
  real        wd_ratio = 1.0;
  int         wd_seed = 36;
  logic       wd_clk90;
  logic       wd_lost, wd_lost_90;
  int         wd_flags = 0;
  int         watchdog_false_flags = -1;

  assign wd_clk90 = wd_ref && wd_ref_on;

  nelquad_watchdog unit_watchdog (
    .clk90(wd_clk90), .rst90_n(wd_rst_n), .fb2(wd_fb2), .rstfb_n(wd_rst_n),
    .lost(wd_lost), .lost_90(wd_lost_90)
  );

  always @(posedge wd_lost) wd_flags++;

  always begin
    if (!wd_run) wait (wd_run);
    #(WD_PERIOD / 2) wd_ref = ~wd_ref;
  end

  function automatic real wd_uniform();
    return ($random(wd_seed) & 32'h7fffffff) / 2147483648.0;
  endfunction

  always @(posedge wd_ref) if (wd_fb_on && wd_ratio == 1.0) begin
    real delay;
    delay = WD_PERIOD + wd_offset + wd_spread * (2.0 * wd_uniform() - 1.0);
    wd_fb2 <= #(delay) 1'b1;
    wd_fb2 <= #(delay + WD_PERIOD / 2) 1'b0;
  end

  always begin
    if (!(wd_fb_on && wd_ratio != 1.0)) wait (wd_fb_on && wd_ratio != 1.0);
    #(WD_PERIOD / wd_ratio / 2) wd_fb2 = ~wd_fb2;
  end

  // The second controller sees fb2 while its core is on: the gate moves only while fb2 is low.
  logic       sc_rst_n;
  logic       sc_core_on = 1'b0;
  logic       sc_fb2;
  logic [7:0] sc_rdata;
  logic       sc_locked, sc_error, sc_core_en, sc_cp_en, sc_hold, sc_full_en, sc_half_en, sc_seq_en;
  logic [3:0] sc_band;
  logic [1:0] sc_icp_trim, sc_tail_trim;
  int         sc_flags = 0;
  int         sc_falls = 0;

  always @(negedge wd_fb2) sc_core_on = sc_core_en === 1'b1;
  assign sc_fb2 = wd_fb2 && sc_core_on;

  nelquad_ctrl unit_ctrl (
    .clk90(wd_clk90), .rst_n(sc_rst_n), .fb2(sc_fb2), .seq(sc_core_en), .vwin_lo(1'b0),
    .vwin_hi(1'b0), .reg_addr(3'd0), .reg_wdata(8'd0), .reg_we(1'b0), .reg_rdata(sc_rdata),
    .locked(sc_locked), .error(sc_error), .core_en(sc_core_en), .cp_en(sc_cp_en), .hold(sc_hold),
    .full_en(sc_full_en), .half_en(sc_half_en), .seq_en(sc_seq_en), .band(sc_band),
    .icp_trim(sc_icp_trim), .tail_trim(sc_tail_trim)
  );

  always @(posedge unit_ctrl.lost) sc_flags++;
  always @(negedge sc_locked) sc_falls++;

  // reference source
  always begin
    if (!ref_on) wait (ref_on);
    #(ref_half_ns) ref_clock = ~ref_clock;
  end

  // results
  int  failures = 0;
  int  checks = 0;
  bit  oob_flagged = 1'b0;
  bit  oob_all = 1'b1;
  real t_release = 0.0;

  // search monitor
  int  search_band = -1;
  int  long_trials = 0;
  int  tie_fast = 0;
  int  tie_slow = 0;
  int  core_starts = 0;
  int  band_steps_locked = 0;
  bit  lost_lock = 1'b0;

  // bands of the fit
  int  pickable [16];
  int  pickable_count = 0;
  int  tie_band = -1;

  real pump_us = 0.0;

  always @(negedge hold)
    if (search_band < 0) begin
      search_band = band;
      long_trials = dut.sequencer.long_trials;
      pump_us = ($realtime - t_release) / 1000.0;
    end

  always @(posedge clk90)
    if (dut.sequencer.state == STATE_SEARCH && dut.sequencer.trial == TRIAL_LONG && dut.sequencer.long_done &&
        band == tie_band) begin
      if (dut.sequencer.long_fast)
        tie_fast++;
      else
        tie_slow++;
    end

  always @(posedge core_en) core_starts++;

  always @(band) if (locked === 1'b1) band_steps_locked++;

  always @(negedge locked) lost_lock = 1'b1;

  // ---------------------------------------------------------------- helpers

  function automatic real cpu_seconds();
    int fd, count, user_ticks, system_ticks, skip;
    string pid, name, state;
    fd = $fopen("/proc/self/stat", "r");
    if (fd == 0) $fatal(1, "cannot read the process CPU time");
    count = $fscanf(fd, "%s %s %s %d %d %d %d %d %d %d %d %d %d %d", pid, name, state,
                    skip, skip, skip, skip, skip, skip, skip, skip, skip, user_ticks, system_ticks);
    $fclose(fd);
    if (count != 14) $fatal(1, "cannot parse the process CPU time");
    // Linux gives these in ticks of 10 ms
    return (user_ticks + system_ticks) / 100.0;
  endfunction

  task automatic finish();
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("oob_flagged = %0d", oob_flagged);
    if (watchdog_false_flags >= 0) $display("watchdog_false_flags = %0d", watchdog_false_flags);
    $display("cpu_s = %.2f", cpu_seconds());
    $finish;
  endtask

  function automatic real hold_point(input int b);
    return model.curve(b, model.v_hold);
  endfunction

  // Find the bands whose window range meets the target range, where a search can end, and take
  // the middle one for the ties.
  task automatic find_bands();
    real low, high;
    pickable_count = 0;
    for (int b = 0; b < 16; b++) begin
      low = model.curve(b, model.v_lo);
      high = model.curve(b, model.v_hi);
      if (low > high) begin
        high = low;
        low = model.curve(b, model.v_hi);
      end
      if (low <= F_HIGH && high >= F_LOW) begin
        pickable[pickable_count] = b;
        pickable_count++;
      end
    end
    if (pickable_count == 0) $fatal(1, "no band of the fit reaches %.2f to %.2f GHz inside the window", F_LOW * 1e-9, F_HIGH * 1e-9);
    tie_band = pickable[pickable_count / 2];
  endtask

  function automatic real now_us();
    return ($realtime - t_release) / 1000.0;
  endfunction

  // Stop at the first failure, because every later case starts from the state this one left.
  task automatic check(input string name, input bit ok, input string detail);
    checks++;
    $display("case %-22s %s  %s", name, ok ? "pass" : "FAIL", detail);
    if (!ok) begin
      failures++;
      finish();
    end
  endtask

  task automatic set_target(input real target_hz);
    target_now = target_hz;
    ref_half_ns = 0.5e9 * model.n_div / target_hz;
    ref_on = 1'b1;
  endtask

  // Reset the controller with the reference running and clear the monitor.
  task automatic start_run(input real target_hz);
    set_target(target_hz);
    rst_n = 1'b0;
    #100;
    search_band = -1;
    long_trials = 0;
    core_starts = 0;
    band_steps_locked = 0;
    lost_lock = 1'b0;
    rst_n = 1'b1;
    t_release = $realtime;
  endtask

  task automatic wait_for(input int what, input real limit_us, output real at_us);
    real t_end;
    t_end = $realtime + limit_us * 1000.0;
    while ($realtime < t_end) begin
      #10;
      if ((what == 0 && locked === 1'b1) || (what == 1 && error === 1'b1) ||
          (what == 2 && (locked === 1'b1 || error === 1'b1)) || (what == 3 && locked !== 1'b1))
        break;
    end
    at_us = now_us();
  endtask

  task automatic reg_write(input logic [2:0] address, input logic [7:0] data);
    @(negedge clk90);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge clk90);
    reg_we = 1'b0;
  endtask

  task automatic reg_read(input logic [2:0] address, output logic [7:0] data);
    @(negedge clk90);
    reg_addr = address;
    @(negedge clk90);
    data = reg_rdata;
  endtask

  // Write a register that moves the band or the mode, then wait for locked to fall and for the
  // relock or an error. vctrl's lowest and highest values on the way are kept.
  task automatic relock_after(input logic [2:0] address, input logic [7:0] data, output real fall_us,
                              output real lock_us, output real v_low, output real v_high);
    real t_write, v;
    reg_write(address, data);
    t_write = $realtime;
    fall_us = -1.0;
    v_low = model.vctrl_now();
    v_high = v_low;
    while ($realtime < t_write + 12000.0) begin
      #10;
      v = model.vctrl_now();
      if (v < v_low) v_low = v;
      if (v > v_high) v_high = v;
      if (fall_us < 0.0 && locked !== 1'b1) fall_us = ($realtime - t_write) / 1000.0;
      if (error === 1'b1 || (fall_us >= 0.0 && locked === 1'b1)) break;
    end
    lock_us = ($realtime - t_write) / 1000.0;
  endtask

  // Judge the lock that was just flagged, over the 2 us from the flag
  task automatic judge_now(input string name, output bit ok);
    ok = 1'b0;
    if (locked === 1'b1) judge.judge(target_now, name, ok);
  endtask

  // A relock after a register write, judged like a lock from reset
  task automatic relock_judged(input string name, input logic [2:0] address, input logic [7:0] data,
                               output real fall_us, output real lock_us, output real v_low,
                               output real v_high, output bit judged);
    relock_after(address, data, fall_us, lock_us, v_low, v_high);
    judge_now(name, judged);
  endtask

  // Bands the search may pick: the fastest band slow at v_hold, or its neighbour where the
  // target lies within the long count's resolution of a hold point.
  function automatic bit search_ok(input real target_hz, input int picked);
    int best;
    best = 15;
    for (int b = 15; b >= 0; b--)
      if (hold_point(b) <= target_hz) best = b;
    if (picked == best) return 1'b1;
    if (picked == best + 1 && (target_hz - hold_point(best)) / target_hz < SEARCH_MARGIN) return 1'b1;
    if (picked == best - 1 && (hold_point(best - 1) - target_hz) / target_hz < SEARCH_MARGIN)
      return 1'b1;
    return 1'b0;
  endfunction

  // A lock judged on time from t_release, error, the band searched, the long trials, and the
  // oscillator's frequency and phase error over the 2 us after the flag.
  task automatic judge_lock(input string name, input real target_hz, input real lock_us);
    bit ok, judged;
    ok = locked === 1'b1 && error === 1'b0 && lock_us <= LOCK_LIMIT_US &&
         search_ok(target_hz, search_band) && long_trials <= 3;
    judge_now(name, judged);
    check(name, ok && judged,
          $sformatf("target %.4f GHz, lock %.2f us, band %0d searched %0d, pump from %.2f us, long trials %0d, error %b, judged %0d",
                    target_hz * 1e-9, lock_us, band, search_band, pump_us, long_trials, error, judged));
  endtask

  task automatic lock_case(input string name, input real target_hz, output real lock_us);
    start_run(target_hz);
    wait_for(2, LOCK_LIMIT_US + 5.0, lock_us);
    judge_lock(name, target_hz, lock_us);
  endtask

  // ---------------------------------------------------------------- cases

  // Windows of 64 clk90 cycles at fb2 from 0.9 to 1.1 times clk90, each at a new phase, must
  // read the floor or the ceiling of the true count.
  task automatic case_counter();
    int bad, low, high;
    real ratio;
    bad = 0;
    unit_on = 1'b1;
    repeat (4) @(posedge unit_clk90);
    unit_rst_n = 1'b1;
    for (int i = 0; i <= 40; i++) begin
      ratio = 0.9 + 0.005 * i;
      unit_fb2_half = 5.5556 / ratio;
      #(1.37 * i);
      @(posedge unit_clk90) unit_gate <= 1'b1;
      repeat (64) @(posedge unit_clk90);
      unit_gate <= 1'b0;
      repeat (8) @(posedge unit_clk90);
      low = $rtoi($floor(64.0 * ratio + 1e-9));
      high = $rtoi($ceil(64.0 * ratio - 1e-9));
      if (unit_count < low || unit_count > high) begin
        bad++;
        $display("  count %0d at fb2 / clk90 = %.3f, expected %0d to %0d", unit_count, ratio, low, high);
      end
    end
    unit_on = 1'b0;
    check("count_crossing", bad == 0, $sformatf("41 windows at fb2 / clk90 from 0.900 to 1.100, %0d outside the floor and ceiling", bad));
  endtask

  // Reference watchdog. While both clocks run it must never flag, whichever way its synchronisers
  // resolve: fb2 on clk90 with a random spread of +-1 ps and of +-0.1 ps for 200 us each, fixed
  // offsets of +2 ps and +-100 ps, and fb2 running free at 0.9 to 1.1 and at 1.5 and 2 times clk90.
  // A second controller on the same clocks locks at clk90's rate and holds lock for 100 us with the
  // spread of +-1 ps (without a lock within 40 us it still runs the 100 us and counts the flags).
  // A stopped clk90 must raise the flag by the WD_STOP_EDGES-th fb2 rise after its last rising edge
  // (two synchroniser flops, 8 quiet cycles, the flag's flop, and the toggle's last change up to a
  // cycle before clk90's last edge), and the flag must clear once clk90 runs again.
  localparam int WD_STOP_EDGES = 12;

  task automatic wd_restart();
    wd_rst_n = 1'b0;
    #20;
    wd_rst_n = 1'b1;
    repeat (4) @(posedge wd_ref);
    wd_flags = 0;
  endtask

  task automatic wd_hold(input real offset_ns, input real spread_ns, input real ratio, input real us,
                         output int flags);
    wd_offset = offset_ns;
    wd_spread = spread_ns;
    wd_ratio = ratio;
    wd_restart();
    #(us * 1000.0);
    flags = wd_flags;
  endtask

  task automatic case_watchdog();
    int  wide, narrow, fixed, free, flags, late, stuck, stops;
    int  edges, worst;
    real t_edge, lock_us;
    real offsets [4] = '{0.0, 0.002, -0.1, 0.1};
    wd_run = 1'b1;
    wd_ref_on = 1'b1;
    wd_fb_on = 1'b1;

    wd_hold(0.0, 0.001, 1.0, 200.0, wide);
    wd_hold(0.0, 0.0001, 1.0, 200.0, narrow);
    fixed = 0;
    for (int i = 1; i < 4; i++) begin
      wd_hold(offsets[i], 0.0, 1.0, 20.0, flags);
      fixed += flags;
    end
    free = 0;
    for (int i = 0; i <= 42; i++) begin
      wd_hold(0.0, 0.0, i <= 40 ? 0.9 + 0.005 * i : 0.5 * (i - 38), 2.0, flags);
      free += flags;
    end

    // stops after 20 to 35 cycles at each offset, with the spread of +-1 ps
    worst = 0;
    late = 0;
    stuck = 0;
    stops = 0;
    for (int i = 0; i < 16; i++) begin
      wd_offset = offsets[i % 4];
      wd_spread = 0.001;
      wd_ratio = 1.0;
      wd_restart();
      repeat (20 + i) @(posedge wd_ref);
      t_edge = $realtime;
      @(negedge wd_ref) wd_ref_on = 1'b0;
      while (wd_lost !== 1'b1 && $realtime < t_edge + 40.0 * WD_PERIOD) #0.01;
      // fb2 rises a whole number of periods after t_edge, give or take the offset
      edges = $rtoi(($realtime - t_edge) / WD_PERIOD + 0.5);
      if (edges > worst) worst = edges;
      if (wd_lost !== 1'b1 || edges > WD_STOP_EDGES) late++;
      repeat (2) @(posedge wd_ref);
      @(negedge wd_ref) wd_ref_on = 1'b1;
      repeat (16) @(posedge wd_ref);
      if (wd_lost !== 1'b0) stuck++;
      stops++;
    end

    // the whole controller, from reset into lock and 100 us in lock
    wd_offset = 0.0;
    wd_spread = 0.001;
    wd_ratio = 1.0;
    wd_ref_on = 1'b1;
    sc_rst_n = 1'b0;
    #100;
    sc_flags = 0;
    sc_falls = 0;
    t_edge = $realtime;
    sc_rst_n = 1'b1;
    while (sc_locked !== 1'b1 && $realtime < t_edge + 40000.0) #10;
    lock_us = ($realtime - t_edge) / 1000.0;
    #100000;
    wd_run = 1'b0;
    wd_fb_on = 1'b0;

    watchdog_false_flags = wide + narrow + fixed + free + sc_flags;
    check("watchdog_coincident", wide + narrow + fixed + free == 0,
          $sformatf("loss flags with both clocks running: %0d in 200 us at +-1 ps, %0d in 200 us at +-0.1 ps, %0d at +2 and +-100 ps, %0d with fb2 free at 0.9 to 2 times clk90",
                    wide, narrow, fixed, free));
    check("watchdog_stop", late == 0 && stuck == 0,
          $sformatf("%0d stops: flag by fb2 rise %0d after clk90's last rise (limit %0d), %0d late, %0d not cleared 16 cycles after the return",
                    stops, worst, WD_STOP_EDGES, late, stuck));
    check("watchdog_ctrl_lock", lock_us < 40.0 && sc_falls == 0 && sc_flags == 0 && sc_error === 1'b0,
          $sformatf("controller on clk90's rate at +-1 ps: lock %.2f us after reset (bound 40), then 100 us; %0d loss flags and %0d falls of locked in all, error %b",
                    lock_us, sc_flags, sc_falls, sc_error));
  endtask

  // Target 5.76 GHz: reset in mid-search, then registers, mode changes, reference stop, drift,
  // restart and enable, each from the state the one before left.
  task automatic chain_576();
    real at_us, t_stop, fall_us, relock_us, v_low, v_high;
    logic [7:0] value, status;
    int steps_seen;
    bit ok, in_search, reset_values, hold_closed, half_judged, full_judged;

    // reset in mid-search
    start_run(F_CENTRE);
    #5000;
    in_search = dut.searching === 1'b1;
    rst_n = 1'b0;
    #50;
    reset_values = core_en === 1'b0 && cp_en === 1'b0 && hold === 1'b1 && seq_en === 1'b0 &&
                   band === 4'd8 && locked === 1'b0 && error === 1'b0 && full_en === 1'b0 &&
                   half_en === 1'b0 && reg_rdata === 8'd0 && icp_trim === 2'd0 && tail_trim === 2'd0;
    #150;
    search_band = -1;
    long_trials = 0;
    rst_n = 1'b1;
    t_release = $realtime;
    wait_for(2, LOCK_LIMIT_US + 5.0, at_us);
    check("reset_mid_search", in_search && reset_values,
          $sformatf("searching when reset %0d, outputs at reset values %0d", in_search, reset_values));
    judge_lock("lock_5.76GHz", F_CENTRE, at_us);

    // read back after lock
    reg_read(3'd0, value);
    check("reg_ctrl", value == 8'h01, $sformatf("CTRL 0x%02h", value));
    reg_read(3'd2, status);
    check("reg_status", status == 8'h03, $sformatf("STATUS 0x%02h", status));
    reg_read(3'd1, value);
    check("reg_band", value == 8'(band), $sformatf("BAND 0x%02h, band %0d", value, band));
    reg_read(3'd6, value);
    reg_read(3'd7, status);
    check("reg_unused", value == 8'h00 && status == 8'h00, $sformatf("6: 0x%02h, 7: 0x%02h", value, status));

    // trims
    reg_write(3'd3, 8'h09);
    reg_read(3'd3, value);
    check("reg_trim", value == 8'h09 && icp_trim == 2'd1 && tail_trim == 2'd2,
          $sformatf("TRIM 0x%02h, icp_trim %0d, tail_trim %0d", value, icp_trim, tail_trim));
    reg_write(3'd3, 8'h00);

    // half mode and back, each change a relock
    relock_judged("reg_half_mode_half", 3'd0, 8'h03, fall_us, at_us, v_low, v_high, half_judged);
    reg_read(3'd0, value);
    ok = value == 8'h03 && half_en === 1'b1 && full_en === 1'b0 && fall_us >= 0.0 && fall_us < 0.1 &&
         locked === 1'b1 && error === 1'b0 && half_judged;
    relock_judged("reg_half_mode_full", 3'd0, 8'h01, fall_us, relock_us, v_low, v_high, full_judged);
    check("reg_half_mode", ok && half_en === 1'b0 && full_en === 1'b1 && fall_us >= 0.0 && fall_us < 0.1 &&
          locked === 1'b1 && error === 1'b0 && full_judged,
          $sformatf("CTRL 0x%02h in half mode, relock %.2f us, back in full mode (full_en %0d half_en %0d) relock %.2f us, judged %0d and %0d",
                    value, at_us, full_en, half_en, relock_us, half_judged, full_judged));

    // reference stopped for 5 us
    #1000;
    t_stop = $realtime;
    ref_on = 1'b0;
    while (locked === 1'b1 && $realtime < t_stop + 1000.0) #1;
    fall_us = ($realtime - t_stop) / 1000.0;
    #(5000.0 - ($realtime - t_stop));
    hold_closed = hold === 1'b1 && cp_en === 1'b0;
    t_release = $realtime;
    ref_on = 1'b1;
    #1000;
    reg_read(3'd2, status);
    search_band = -1;
    long_trials = 0;
    wait_for(2, LOCK_LIMIT_US, at_us);
    check("ref_stop", fall_us <= 0.2 && hold_closed && status[REF_LOST],
          $sformatf("locked fell %.3f us after the stop, hold closed %0d, STATUS 0x%02h 1 us after the return",
                    fall_us, hold_closed, status));
    judge_lock("ref_return_lock", F_CENTRE, at_us);

    // oscillator drifts 150 MHz slow and back, so vctrl crosses v_hi and then v_lo
    #500;
    band_steps_locked = 0;
    lost_lock = 1'b0;
    for (int i = 1; i <= 150; i++) begin
      model.f_shift = -1.0e6 * i;
      #50;
    end
    for (int i = 149; i >= 0; i--) begin
      model.f_shift = -1.0e6 * i;
      #50;
    end
    #1000;
    steps_seen = band_steps_locked;
    reg_read(3'd5, value);
    check("drift", !lost_lock && locked === 1'b1 && error === 1'b0 && steps_seen >= 2 && value == steps_seen,
          $sformatf("150 MHz down and back over 15 us, %0d band steps while locked, DRIFT %0d, lock lost %0d",
                    steps_seen, value, lost_lock));
    reg_read(3'd4, value);
    check("reg_count", value >= 8'd254 || value <= 8'd2, $sformatf("COUNT 0x%02h", value));

    // restart turns the core off and searches again
    reg_write(3'd0, 8'h05);
    @(negedge clk90);
    ok = core_en === 1'b0 && error === 1'b0;
    reg_read(3'd0, value);
    #2000;
    reg_read(3'd2, status);
    check("reg_restart", ok && value == 8'h01 && core_en === 1'b1 && status == 8'h06,
          $sformatf("core off and error clear %0d, CTRL 0x%02h, STATUS 0x%02h 2 us later", ok, value, status));


    // disable and enable
    reg_write(3'd0, 8'h00);
    #500;
    ok = core_en === 1'b0 && hold === 1'b1 && locked === 1'b0 && cp_en === 1'b0 && error === 1'b0;
    reg_write(3'd0, 8'h01);
    #2000;
    reg_read(3'd2, status);
    check("reg_enable", ok && core_en === 1'b1 && status[SEQ_OK],
          $sformatf("core off while disabled %0d, core on and STATUS 0x%02h 2 us after enable", ok, status));
  endtask

  // Lock at both ends of the range from reset, then jump to the middle of band 0's room above its
  // hold point. The band locked at the low end misses that target by more than the loss window
  // even with vctrl at the rail, so lock must be lost, and the new search must count band 0 and
  // find it slow. A target a quarter step above band 1's hold point then locks from reset on
  // band 1, where band 0's count must read fast.
  task automatic chain_jump();
    real at_us, fall_us, railed, jump_target, band1_target, reach;
    int band_before, jump_searched;
    bit searched;
    jump_target = model.curve(0, 0.5 * (model.v_hold + model.v_hi));
    band1_target = hold_point(1) + 0.25 * (hold_point(0) - hold_point(1));
    lock_case("lock_5.90GHz", F_HIGH, at_us);
    lock_case("lock_5.62GHz", F_LOW, at_us);
    #300;
    band_before = band;
    reach = model.curve(band_before, model.vdd);
    t_release = $realtime;
    search_band = -1;
    long_trials = 0;
    set_target(jump_target);
    wait_for(3, 10.0, fall_us);
    railed = vctrl;
    searched = 1'b0;
    fork : watch
      begin wait (dut.searching === 1'b1); searched = 1'b1; end
      begin #3000; end
    join_any
    disable watch;
    wait_for(2, LOCK_LIMIT_US, at_us);
    check("frequency_jump", searched && fall_us < 10.0 && band != band_before,
          $sformatf("%.4f to %.4f GHz (band %0d reaches %.4f GHz at vdd), lock lost %.2f us after the jump with vctrl at %.2f V, new search %0d, band %0d",
                    F_LOW * 1e-9, jump_target * 1e-9, band_before, reach * 1e-9, fall_us, railed, searched, band));
    jump_searched = search_band;
    judge_lock("jump_lock", jump_target, at_us);

    lock_case("lock_band1", band1_target, at_us);
    check("band0_counted", jump_searched == 0 && search_band == 1,
          $sformatf("band %0d searched for %.4f GHz (band 0 slow), band %0d searched for %.4f GHz (band 0 fast)",
                    jump_searched, jump_target * 1e-9, search_band, band1_target * 1e-9));
  endtask

  // Jump the target while locked, then judge the loss of lock and the new lock
  task automatic walk(input string name, input real from_hz, input real to_hz);
    real at_us, fall_us;
    int band_before, steps;
    bit searched;
    #300;
    band_before = band;
    band_steps_locked = 0;
    t_release = $realtime;
    set_target(to_hz);
    wait_for(3, 10.0, fall_us);
    steps = band_steps_locked;
    #50;
    searched = dut.searching === 1'b1;
    check(name, fall_us <= WALK_FALL_US && searched,
          $sformatf("%.4f to %.4f GHz from band %0d, locked fell %.2f us after the jump (limit %.1f us) after %0d band steps, new search %0d",
                    from_hz * 1e-9, to_hz * 1e-9, band_before, fall_us, WALK_FALL_US, steps, searched));

    // judge the new search from the loss of lock
    t_release = $realtime;
    search_band = -1;
    long_trials = 0;
    wait_for(2, LOCK_LIMIT_US + 5.0, at_us);
    judge_lock({name, "_lock"}, to_hz, at_us);
  endtask

  // Lock at 5.62 GHz, then jump to a quarter band step above band 1's hold point and back. Every
  // band between misses the new target with vctrl at the rail, so the vwin rule would step the band
  // once a holdoff and a vwin run (104 cycles) until it reaches it, while the 256-cycle loss windows
  // average over the steps. locked must fall at the second step, which leaves 1.2 us of margin to
  // WALK_FALL_US, and the new search must end on band 1 with band 0 counted fast, or lock at 5.62 GHz.
  task automatic case_walk_jump();
    real at_us, walk_target;
    walk_target = hold_point(1) + 0.25 * (hold_point(0) - hold_point(1));
    lock_case("walk_lock_5.62GHz", F_LOW, at_us);
    walk("walk_jump", F_LOW, walk_target);
    check("walk_jump_band", search_band == 1 && band == 4'd1,
          $sformatf("band %0d searched, band %0d at lock", search_band, band));

    // jump back to 5.62 GHz, which the vwin rule would reach with steps up
    walk("walk_down", walk_target, F_LOW);
  endtask

  // Two targets at the middle pickable band's hold point, where the short count reads 64 or one
  // off and a 64 goes on to the long count. TIE_FAST_COUNTS below it the long count must read fast
  // (257 or 258), and TIE_SLOW_COUNTS above it slow (255 or 256). Only the slow target's faster
  // neighbour lies within a band step, and it reads fast at any step above 0.5 %. Whether the short
  // count reads exactly 64 depends on the phase of fb2 against the window, so a target whose
  // search did not go long at the tie band is run again with the core started an eighth of an fb2
  // cycle later, up to five times.
  task automatic case_ties();
    real lock_us, eighth_ns, target;
    int  most_long, wrong, fast_before, slow_before;
    bit  fast_side;
    string name;
    tie_fast = 0;
    tie_slow = 0;
    most_long = 0;
    wrong = 0;
    eighth_ns = 0.25e9 * model.n_div / hold_point(tie_band);
    for (int side = 0; side < 2; side++) begin
      fast_side = side == 0;
      target = fast_side ? hold_point(tie_band) / (1.0 + TIE_FAST_COUNTS / 256.0)
                         : hold_point(tie_band) / (1.0 - TIE_SLOW_COUNTS / 256.0);
      name = $sformatf("tie_band%0d_%s", tie_band, fast_side ? "fast" : "slow");
      for (int phase = 0; phase < 6; phase++) begin
        model.start_delay_ns = model.START_DELAY_NS + phase * eighth_ns;
        fast_before = tie_fast;
        slow_before = tie_slow;
        lock_case(name, target, lock_us);
        if (long_trials > most_long) most_long = long_trials;
        if (fast_side) wrong += tie_slow - slow_before;
        else wrong += tie_fast - fast_before;
        if (tie_fast != fast_before || tie_slow != slow_before) break;
        $display("  no long count at band %0d, core start moved by %.2f ns", tie_band, (phase + 1) * eighth_ns);
      end
    end
    model.start_delay_ns = model.START_DELAY_NS;
    check("tie_outcomes", tie_fast > 0 && tie_slow > 0 && wrong == 0 && most_long <= 3,
          $sformatf("long counts at band %0d read fast %0d and slow %0d times, %0d against the target's side, at most %0d long trials in a search",
                    tie_band, tie_fast, tie_slow, wrong, most_long));
  endtask

  // Every target outside the bands must raise error_oob.
  task automatic oob_case(input string name, input real target_hz);
    real at_us;
    logic [7:0] status;
    bit ok;
    start_run(target_hz);
    wait_for(2, 40.0, at_us);
    reg_read(3'd2, status);
    ok = error === 1'b1 && status[ERROR_OOB] && !status[ERROR_SEQ] && !lost_lock;
    if (!ok) oob_all = 1'b0;
    check(name, ok, $sformatf("target %.4f GHz, error at %.2f us, STATUS 0x%02h, band %0d",
                              target_hz * 1e-9, at_us, status, band));
  endtask

  task automatic case_out_of_band();
    real step_low, step_high;
    step_low = model.curve(14, model.v_lo) - model.curve(15, model.v_lo);
    step_high = model.curve(0, model.v_hi) - model.curve(1, model.v_hi);
    oob_case("oob_below_band15", model.curve(15, model.v_lo) - 0.75 * step_low);
    oob_case("oob_above_band0", model.curve(0, model.v_hi) + 0.75 * step_high);
    oob_flagged = oob_all;
  endtask

  // With the pump dead and the oscillator moved 4 percent once the pump takes over, vctrl stays
  // inside vwin and no window counts 64 +-1, so only the timeout can end the acquisition.
  task automatic case_timeout();
    real at_us, t_pump;
    logic [7:0] status;
    model.icp_scale = 0.0;
    start_run(F_CENTRE);
    while (hold !== 1'b0 && now_us() < 20.0) #10;
    t_pump = $realtime;
    model.f_shift = 0.04 * F_CENTRE;
    wait_for(1, 30.0, at_us);
    at_us = ($realtime - t_pump) / 1000.0;
    reg_read(3'd2, status);
    check("no_lock_timeout", error === 1'b1 && status[ERROR_OOB] && !lost_lock && at_us >= 6.0 && at_us <= 7.5,
          $sformatf("error_oob %.2f us after the pump took over, STATUS 0x%02h, lock lost %0d",
                    at_us, status, lost_lock));
    model.icp_scale = 1.0;
    model.f_shift = 0.0;
  endtask

  task automatic case_sequence();
    real at_us;
    logic [7:0] status;

    // core that never starts
    model.core_dead = 1'b1;
    start_run(F_CENTRE);
    wait_for(1, 5.0, at_us);
    reg_read(3'd2, status);
    check("dead_core", error === 1'b1 && status[ERROR_SEQ] && !status[SEQ_OK] && !status[ERROR_OOB],
          $sformatf("error at %.2f us, STATUS 0x%02h", at_us, status));
    model.core_dead = 1'b0;

    // two starts Q-leads-I, then a good one
    model.start_q_leads_i = model.starts + 2;
    start_run(F_CENTRE);
    while (dut.seq_ok !== 1'b1 && error !== 1'b1 && now_us() < 5.0) #10;
    at_us = now_us();
    check("q_leads_i_twice", dut.seq_ok === 1'b1 && error === 1'b0 && core_starts == 3,
          $sformatf("seq_ok at %.2f us after %0d core starts", at_us, core_starts));

    // three starts Q-leads-I
    model.start_q_leads_i = model.starts + 3;
    start_run(F_CENTRE);
    wait_for(2, 5.0, at_us);
    reg_read(3'd2, status);
    check("q_leads_i_thrice", error === 1'b1 && status[ERROR_SEQ] && !status[SEQ_OK] && core_starts == 3
          && core_en === 1'b0, $sformatf("error at %.2f us after %0d core starts, STATUS 0x%02h",
          at_us, core_starts, status));
    model.start_q_leads_i = 0;
  endtask

  // Band and mode changes while locked, and a reference stop during the core check. The target
  // puts the lock point of the next faster band 30 mV above v_lo, so that the override's overshoot
  // takes vctrl below v_lo.
  task automatic chain_relock();
    real target, f, at_us, fall_us, lock_us, v_low, v_high, stop_ns;
    int  home, faster, far;
    logic [7:0] status;
    bit  judged;

    // band pair nearest 5.76 GHz
    home = -1;
    for (int b = 1; b < 16; b++) begin
      f = model.curve(b - 1, model.v_lo + 0.030);
      if (home < 0 || (f - F_CENTRE) ** 2 < (target - F_CENTRE) ** 2) begin
        home = b;
        target = f;
      end
    end
    faster = home - 1;
    far = home >= 3 ? home - 3 : home + 2;
    $display("relock: target %.4f GHz, band %0d at v_lo + 30 mV, v_lo %.3f V, v_hi %.3f V, mode shift %.1f MHz",
             target * 1e-9, faster, model.v_lo, model.v_hi, model.mode_shift * 1e-6);
    lock_case("relock_lock", target, at_us);
    check("relock_band", band === 4'(home), $sformatf("band %0d, expected %0d, vctrl %.3f V", band, home, vctrl));
    #1000;

    // half mode and back with the measured shift
    relock_judged("mode_half_relock", 3'd0, 8'h03, fall_us, lock_us, v_low, v_high, judged);
    check("mode_half_relock", fall_us >= 0.0 && fall_us < 0.1 && locked === 1'b1 && error === 1'b0 &&
          half_en === 1'b1 && full_en === 1'b0 && judged,
          $sformatf("locked fell %.2f us after the change, relock %.2f us, band %0d, vctrl %.3f to %.3f V, error %b, judged %0d",
                    fall_us, lock_us, band, v_low, v_high, error, judged));
    #1000;
    relock_judged("mode_full_relock", 3'd0, 8'h01, fall_us, lock_us, v_low, v_high, judged);
    check("mode_full_relock", fall_us >= 0.0 && fall_us < 0.1 && locked === 1'b1 && error === 1'b0 &&
          half_en === 1'b0 && full_en === 1'b1 && judged,
          $sformatf("locked fell %.2f us after the change, relock %.2f us, band %0d, vctrl %.3f to %.3f V, error %b, judged %0d",
                    fall_us, lock_us, band, v_low, v_high, error, judged));
    #1000;

    // override to the next faster band
    reg_write(3'd1, 8'(faster));
    relock_judged("override_next_band", 3'd0, 8'h09, fall_us, lock_us, v_low, v_high, judged);
    check("override_next_band", fall_us >= 0.0 && fall_us < 0.1 && locked === 1'b1 && error === 1'b0 &&
          band === 4'(faster) && judged,
          $sformatf("band %0d to %0d, relock %.2f us, vctrl down to %.3f V (v_lo %.3f V), error %b, judged %0d",
                    home, band, lock_us, v_low, model.v_lo, error, judged));
    #1000;

    // override to a band that cannot hold the target
    t_release = $realtime;
    reg_write(3'd1, 8'(far));
    wait_for(1, 12.0, at_us);
    reg_read(3'd2, status);
    check("override_out_of_reach", error === 1'b1 && status[ERROR_OOB] && !status[ERROR_SEQ] && band === 4'(far),
          $sformatf("band %0d, error_oob %.2f us after the override, STATUS 0x%02h, vctrl %.3f V",
                    band, at_us, status, vctrl));

    // reference stopped while the core's fb2 edges are counted, long enough that the count wraps
    // to a few edges
    reg_write(3'd0, 8'h05);
    while (!(dut.sequencer.state == STATE_EDGES && dut.sequencer.gate_short === 1'b1)) @(posedge clk90);
    repeat (4) @(posedge clk90);
    stop_ns = 250.0 * 2 * model.n_div / f_vco * 1e9;
    ref_on = 1'b0;
    #(stop_ns);
    t_release = $realtime;
    ref_on = 1'b1;
    #1000;
    reg_read(3'd2, status);
    search_band = -1;
    long_trials = 0;
    wait_for(2, LOCK_LIMIT_US, at_us);
    judge_now("ref_stop_core_check", judged);
    check("ref_stop_core_check", locked === 1'b1 && error === 1'b0 && status[REF_LOST] && !status[ERROR_SEQ] && judged,
          $sformatf("stop of %.2f us (250 fb2 edges) with the edge count open, STATUS 0x%02h after the return, lock %.2f us after it, error %b, judged %0d",
                    stop_ns * 1e-3, status, at_us, error, judged));
  endtask

  // Lock time over the range in 20 MHz steps, and at and 0.3 step either side of every hold
  // point in range.
  task automatic case_sweep();
    real lock_us, worst, worst_target, target, step;
    int  runs;
    worst = 0.0;
    runs = 0;
    for (int i = 0; i <= 14; i++) begin
      target = F_LOW + i * 0.02e9;
      lock_case($sformatf("sweep_%.2fGHz", target * 1e-9), target, lock_us);
      runs++;
      if (lock_us > worst) begin worst = lock_us; worst_target = target; end
    end
    for (int b = 1; b < 16; b++) begin
      step = hold_point(b - 1) - hold_point(b);
      for (int k = -1; k <= 1; k++) begin
        target = hold_point(b) + 0.3 * k * step;
        if (target >= F_LOW && target <= F_HIGH) begin
          lock_case($sformatf("sweep_band%0d_%+0.1fstep", b, 0.3 * k), target, lock_us);
          runs++;
          if (lock_us > worst) begin worst = lock_us; worst_target = target; end
        end
      end
    end
    $display("sweep: worst lock %.2f us at %.4f GHz over %0d targets", worst, worst_target * 1e-9, runs);
  endtask

  // ---------------------------------------------------------------- run

  initial begin
    string only;
    wait (model.fit_ready === 1'b1);
    find_bands();
    $display("logic bench: fit corner %s, window %.3f to %.3f V, hold %.3f V, bands %0d to %0d pickable",
             model.corner, model.v_lo, model.v_hi, model.v_hold, pickable[0], pickable[pickable_count - 1]);
    $display("  hold points: band 0 %.4f GHz, band 1 %.4f GHz, tie band %0d %.4f GHz (step %.1f MHz)",
             hold_point(0) * 1e-9, hold_point(1) * 1e-9, tie_band, hold_point(tie_band) * 1e-9,
             (hold_point(tie_band - 1) - hold_point(tie_band)) * 1e-6);
    if (!$value$plusargs("only=%s", only)) only = "";

    if (only == "sweep")
      case_sweep();
    else if (only == "relock")
      chain_relock();
    else if (only == "watchdog")
      case_watchdog();
    else begin
      if (only == "" || only == "counter") case_counter();
      if (only == "" || only == "576") chain_576();
      if (only == "" || only == "jump") chain_jump();
      if (only == "" || only == "walk") case_walk_jump();
      if (only == "" || only == "ties") case_ties();
      if (only == "" || only == "oob") case_out_of_band();
      if (only == "" || only == "oob") case_timeout();
      if (only == "" || only == "seq") case_sequence();
    end

    finish();
  end

endmodule
