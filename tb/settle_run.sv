// Settling run of the model

`timescale 1ns/1fs

module settle_run;

  logic ref_clock = 1'b0;
  logic core_en = 1'b1, cp_en = 1'b1, hold = 1'b0;
  logic full_en = 1'b1, half_en = 1'b0, seq_en = 1'b0;
  logic [3:0] band = 4'd0;
  logic fb, fb2, clk90, seq, vwin_lo, vwin_hi;
  real vctrl, f_vco;

  nelquad_model model (
    .\ref (ref_clock), .core_en, .cp_en, .hold, .full_en, .half_en, .seq_en, .band,
    .fb, .fb2, .clk90, .seq, .vwin_lo, .vwin_hi, .vctrl, .f_vco
  );

  real fb_edges [$];
  real ref_edges [$];
  real control [$];

  always @(posedge fb) fb_edges.push_back($realtime * 1e-9);

  function automatic real cpu_seconds();
    int fd, count, ticks_user, ticks_system, skip;
    string pid, name, state;
    fd = $fopen("/proc/self/stat", "r");
    if (fd == 0) $fatal(1, "cannot read the process CPU time");
    count = $fscanf(fd, "%s %s %s %d %d %d %d %d %d %d %d %d %d %d", pid, name, state,
                    skip, skip, skip, skip, skip, skip, skip, skip, skip, ticks_user, ticks_system);
    $fclose(fd);
    if (count != 14) $fatal(1, "cannot parse the process CPU time");
    // Linux counts these fields in ticks of 1/100 s
    return (ticks_user + ticks_system) / 100.0;
  endfunction

  initial begin
    int band_code, cycles, j;
    real v_start, fb_ns, error_ps, period, first_ref, edge_time, error;

    // Read the run settings
    if (!$value$plusargs("band=%d", band_code) || band_code < 0 || band_code > 15)
      $fatal(1, "give +band=N with N from 0 to 15");
    if (!$value$plusargs("v_start=%g", v_start)) $fatal(1, "give +v_start=V");
    if (!$value$plusargs("fb_ns=%g", fb_ns)) $fatal(1, "give +fb_ns=T, the first fb edge");
    if (!$value$plusargs("error_ps=%g", error_ps))
      $fatal(1, "give +error_ps=E, fb less ref at the first edge");
    if (!$value$plusargs("cycles=%d", cycles) || cycles < 1) $fatal(1, "give +cycles=N with N at least 1");

    // Place the first fb edge with the pump on and the detector idle, as the transistor run starts
    wait (model.fit_ready);
    band = band_code;
    period = 1.0 / model.f_ref;
    first_ref = fb_ns * 1e-9 - error_ps * 1e-12;
    if (fb_ns <= 0.2 || first_ref <= 0.2e-9) $fatal(1, "the first edges must come after 0.2 ns");
    #0.1;
    model.preset(v_start, fb_ns * 1e-9);

    // Drive the reference and sample vctrl half a cycle after each edge
    for (int k = 0; k < cycles; k++) begin
      edge_time = first_ref + k * period;
      #(edge_time * 1e9 - $realtime);
      ref_edges.push_back($realtime * 1e-9);
      ref_clock = 1'b1;
      #(period * 0.5e9);
      control.push_back(model.vctrl_now());
      ref_clock = 1'b0;
    end

    // Report fb less ref at every reference edge, from the nearest fb edge
    if (fb_edges.size() == 0) $fatal(1, "fb never rose");
    j = 0;
    for (int k = 0; k < cycles; k++) begin
      while (j + 1 < fb_edges.size() &&
             (fb_edges[j + 1] - ref_edges[k]) ** 2 < (fb_edges[j] - ref_edges[k]) ** 2) j++;
      error = fb_edges[j] - ref_edges[k];
      $display("cycle %0d error_ps %.4f vctrl_v %.6f", k, error * 1e12, control[k]);
    end
    $display("cpu_s = %.2f", cpu_seconds());
    $finish;
  end

endmodule
