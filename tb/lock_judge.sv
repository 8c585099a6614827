// Lock judgement from the model's signals

`timescale 1ns/1fs

module lock_judge (
  input logic ref_clock,
  input logic fb,
  input logic locked,
  input real  f_vco
);

  // Limits of a good lock
  localparam real FREQ_LIMIT_PCT = 0.1;
  localparam real SETTLE_LIMIT_PS = 2.0;
  localparam real STATIC_LIMIT_PS = 50.0;
  localparam real SETTLE_START_NS = 1000.0;
  localparam real SETTLE_STOP_NS = 2000.0;

  // Figures of the last judgement
  real freq_error_pct, phase_settle_ps, static_error_ps;
  bit  lock_ok;
  int  samples, reference_edges;

  real t_reference = 0.0, t_feedback = 0.0, period = 0.0;
  bit  reference_seen = 1'b0, reference_open = 1'b0, feedback_open = 1'b0;
  bit  judging = 1'b0, listening = 1'b0, reference_counted = 1'b0, lock_dropped = 1'b0;
  real errors [$];

  // Pair each reference rise with the fb rise within half a period of it. A pair belongs to the
  // judged span when its reference edge does, so an fb edge that lags the last one still counts.
  always @(posedge ref_clock) begin
    if (reference_seen) period = $realtime - t_reference;
    reference_seen = 1'b1;
    reference_counted = listening;
    if (listening) reference_edges++;
    if (feedback_open && period > 0.0 && $realtime - t_feedback < period / 2) begin
      if (reference_counted) errors.push_back((t_feedback - $realtime) * 1e3);
      feedback_open = 1'b0;
      reference_open = 1'b0;
    end else begin
      reference_open = 1'b1;
    end
    t_reference = $realtime;
  end

  always @(posedge fb) begin
    if (reference_open && period > 0.0 && $realtime - t_reference < period / 2) begin
      if (reference_counted) errors.push_back(($realtime - t_reference) * 1e3);
      reference_open = 1'b0;
      feedback_open = 1'b0;
    end else begin
      feedback_open = 1'b1;
      t_feedback = $realtime;
    end
  end

  always @(negedge locked) if (judging) lock_dropped = 1'b1;

  function automatic real offset_pct(input real f, input real target_hz);
    real x;
    x = (f / target_hz - 1.0) * 100.0;
    return x < 0 ? -x : x;
  endfunction

  // Judge the lock whose flag rose just now, 2 us from the call
  task automatic judge(input real target_hz, input string label, output bit ok);
    real late, distance;
    string prefix;

    // Read the oscillator at the flag and 1 us later
    judging = 1'b1;
    lock_dropped = locked !== 1'b1;
    freq_error_pct = offset_pct(f_vco, target_hz);
    #(SETTLE_START_NS);
    late = offset_pct(f_vco, target_hz);
    if (late > freq_error_pct || late != late) freq_error_pct = late;

    // Collect the phase errors of the second microsecond
    errors.delete();
    reference_edges = 0;
    listening = 1'b1;
    #(SETTLE_STOP_NS - SETTLE_START_NS);
    listening = 1'b0;
    #(period / 2);
    judging = 1'b0;
    samples = errors.size();

    // Compare every sample with the last
    phase_settle_ps = 1e9;
    static_error_ps = 1e9;
    if (samples > 0) begin
      static_error_ps = errors[samples - 1];
      phase_settle_ps = 0.0;
      foreach (errors[i]) begin
        distance = errors[i] - static_error_ps;
        if (distance < 0) distance = -distance;
        if (distance > phase_settle_ps) phase_settle_ps = distance;
      end
    end

    // Pass only if every reference edge found its fb edge and the flag held
    lock_ok = !lock_dropped && target_hz > 0 && samples > 0 && samples == reference_edges &&
              freq_error_pct <= FREQ_LIMIT_PCT && phase_settle_ps <= SETTLE_LIMIT_PS &&
              static_error_ps <= STATIC_LIMIT_PS && static_error_ps >= -STATIC_LIMIT_PS;
    ok = lock_ok;

    prefix = "";
    if (label != "") prefix = {label, " "};
    $display("%sfreq_error_pct = %.5f", prefix, freq_error_pct);
    $display("%sphase_settle_ps = %.3f", prefix, phase_settle_ps);
    $display("%sstatic_error_ps = %.3f", prefix, static_error_ps);
    $display("%sphase_samples = %0d of %0d", prefix, samples, reference_edges);
    $display("%slock_ok = %0d", prefix, lock_ok);
  endtask

endmodule
