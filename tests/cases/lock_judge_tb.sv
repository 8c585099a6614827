// Lock judge on synthetic edges

`timescale 1ns/1fs

module lock_judge_tb;

  localparam real FLAG_NS = 500.0;

  logic ref_clock = 1'b0, fb = 1'b0, locked = 1'b0;
  real  f_vco = 0.0;

  lock_judge judge (.ref_clock, .fb, .locked, .f_vco);

  real target = 5.76e9, static_ps = 0.0, drift_ps = 0.0, freq_pct = 0.0, late_freq_pct = 0.0;
  real period;
  int  skip_edge = -1, drop_lock = 0;
  bit  ok;

  // Phase error of the fb edge near time t: static, then a ramp of drift_ps over the judged microsecond
  function automatic real error_ns(input real t);
    real ramp;
    ramp = (t - FLAG_NS - 1000.0) / 1000.0;
    if (ramp < 0) ramp = 0;
    if (ramp > 1) ramp = 1;
    return (static_ps + drift_ps * ramp) * 1e-3;
  endfunction

  // Reference edges from absolute times
  initial begin
    #1;
    for (int k = 1; k < 1000; k++) begin
      #(k * period - $realtime);
      ref_clock = 1'b1;
      #(period / 2);
      ref_clock = 1'b0;
    end
  end

  // fb edges around them, one left out if asked
  initial begin
    #1;
    for (int k = 1; k < 1000; k++) begin
      #(k * period + error_ns(k * period) - $realtime);
      if (k != skip_edge) fb = 1'b1;
      #(period / 2);
      fb = 1'b0;
    end
  end

  initial begin
    void'($value$plusargs("target=%g", target));
    void'($value$plusargs("static_ps=%g", static_ps));
    void'($value$plusargs("drift_ps=%g", drift_ps));
    void'($value$plusargs("freq_pct=%g", freq_pct));
    void'($value$plusargs("late_freq_pct=%g", late_freq_pct));
    void'($value$plusargs("skip_edge=%d", skip_edge));
    void'($value$plusargs("drop_lock=%d", drop_lock));
    period = 32 / target * 1e9;

    // Raise the flag, then move the oscillator half a microsecond later
    f_vco = target * (1 + freq_pct / 100);
    #(FLAG_NS);
    locked = 1'b1;
    fork
      judge.judge(target, "", ok);
      begin
        #500 f_vco = target * (1 + late_freq_pct / 100);
        #1000 if (drop_lock) locked = 1'b0;
      end
    join
    $finish;
  end

endmodule
