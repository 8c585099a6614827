// Lock from reset, controller and model

`timescale 1ns/1fs

module lock_run;

  localparam int DRIFT = 5;

  logic       ref_clock = 1'b0;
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

  nelquad_ctrl ctrl (
    .clk90, .rst_n, .fb2, .seq, .vwin_lo, .vwin_hi, .reg_addr, .reg_wdata, .reg_we,
    .reg_rdata, .locked, .error, .core_en, .cp_en, .hold, .full_en, .half_en, .seq_en,
    .band, .icp_trim, .tail_trim
  );

  nelquad_model model (
    .\ref (ref_clock), .core_en, .cp_en, .hold, .full_en, .half_en, .seq_en, .band,
    .fb, .fb2, .clk90, .seq, .vwin_lo, .vwin_hi, .vctrl, .f_vco
  );

  lock_judge judge (.ref_clock, .fb, .locked, .f_vco);

  real target, stop_us, after_lock_us, start_delay_ns, period, t_release, t_lock;
  bit  reference_on = 1'b0, lock_seen = 1'b0, error_seen = 1'b0, judged = 1'b0, lock_ok;
  real t_error;

  // Drive the reference from absolute edge times, so that no rounding builds up
  initial begin
    longint k;
    wait (reference_on);
    k = 0;
    forever begin
      #(k * period * 1e9 - $realtime);
      ref_clock = 1'b1;
      #(period * 0.5e9);
      ref_clock = 1'b0;
      k++;
    end
  end

  // Judge the first lock from its flag on
  always @(posedge locked) if (rst_n === 1'b1 && !lock_seen) begin
    lock_seen = 1'b1;
    t_lock = $realtime;
    judge.judge(target, "", lock_ok);
    judged = 1'b1;
  end

  always @(posedge error) if (rst_n === 1'b1 && !error_seen) begin
    error_seen = 1'b1;
    t_error = $realtime;
  end

  initial begin
    // Read the run settings
    stop_us = 40.0;
    after_lock_us = 0.0;
    if (!$value$plusargs("target=%g", target) || !(target > 0)) $fatal(1, "give +target=HZ");
    void'($value$plusargs("stop_us=%g", stop_us));
    void'($value$plusargs("after_lock_us=%g", after_lock_us));

    // Move the core's start against the reference, which sets the phase of fb2 against the
    // controller's count windows
    rst_n = 1'bx;
    wait (model.fit_ready);
    if ($value$plusargs("start_delay_ns=%g", start_delay_ns)) begin
      if (!(start_delay_ns >= 0)) $fatal(1, "start_delay_ns must not be negative");
      model.start_delay_ns = start_delay_ns;
    end

    // Start the reference, then reset with it running
    period = model.n_div / target;
    reference_on = 1'b1;
    #10 rst_n = 1'b0;
    #200 rst_n = 1'b1;
    t_release = $realtime;

    // Run past the judgement and after_lock_us past the lock, or to stop_us if no lock comes
    // first, then read DRIFT
    fork
      #(stop_us * 1e3);
      begin
        wait (judged);
        if (t_lock + after_lock_us * 1e3 > $realtime) #(t_lock + after_lock_us * 1e3 - $realtime);
      end
    join_any
    disable fork;
    reg_addr = DRIFT;
    repeat (3) @(posedge clk90);

    // A lock found at stop_us is still judged in full
    wait (judged || !lock_seen);

    if (error_seen)
      $fatal(1, "error raised %.3f us after reset release (band %0d)", (t_error - t_release) / 1e3, band);
    if (!lock_seen)
      $fatal(1, "no lock within %.1f us of reset release (band %0d, vctrl %.3f V)", stop_us, band, vctrl);
    $display("lock_us = %.3f", (t_lock - t_release) / 1e3);
    $display("start_delay_ns = %.4f", model.start_delay_ns);
    $display("band = %0d", band);
    $display("drift = %0d", reg_rdata);
    $finish;
  end

endmodule
