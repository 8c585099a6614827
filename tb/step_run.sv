// Phase-step and settling runs of the model

`timescale 1ns/1fs

module step_run;

  localparam real FIRST_EDGE = 2e-9;
  localparam int STEPPED_FROM = 3;

  logic ref_clock = 1'b0;
  logic core_en = 1'b1, cp_en = 1'b0, hold = 1'b0;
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
    int band_code, cycles, j, half_code, pump_edge, first_reported, edges;
    real v_start, step_ps, period, edge_time, error, fb_ns, error_ps, first_ref, first_fb;
    bit settling;

    // Read the run settings
    cycles = 10;
    step_ps = 0.0;
    if (!$value$plusargs("band=%d", band_code) || band_code < 0 || band_code > 15)
      $fatal(1, "give +band=N with N from 0 to 15");
    if (!$value$plusargs("v_start=%g", v_start)) $fatal(1, "give +v_start=V");
    settling = $value$plusargs("fb_ns=%g", fb_ns);
    if (settling && !$value$plusargs("error_ps=%g", error_ps))
      $fatal(1, "give +error_ps=E, fb less ref at the first edge, with +fb_ns");
    if (!settling && !$value$plusargs("step_ps=%g", step_ps)) $fatal(1, "give +step_ps=P or +fb_ns=T");
    void'($value$plusargs("cycles=%d", cycles));
    if (cycles < 1) $fatal(1, "cycles must be at least 1");
    half_code = 0;
    void'($value$plusargs("half=%d", half_code));
    full_en = half_code == 0;
    half_en = half_code != 0;

    // Place the edges: a step run starts in lock and starts the pump after the second edge, a
    // settling run starts from the transistor run's first fb edge and error with the pump on
    if (settling) begin
      first_fb = fb_ns * 1e-9;
      first_ref = first_fb - error_ps * 1e-12;
      if (first_fb <= 0.2e-9 || first_ref <= 0.2e-9) $fatal(1, "the first edges must come after 0.2 ns");
      cp_en = 1'b1;
      pump_edge = -1;
      first_reported = 0;
    end else begin
      first_fb = FIRST_EDGE;
      first_ref = FIRST_EDGE;
      pump_edge = 1;
      first_reported = 2;
    end
    edges = cycles + first_reported;

    // Start the core at its preset
    wait (model.fit_ready);
    band = band_code;
    period = 1.0 / model.f_ref;
    #0.1;
    model.preset(v_start, first_fb);

    // Drive the reference and sample vctrl half a cycle after each edge
    for (int k = 0; k < edges; k++) begin
      edge_time = first_ref + k * period + (k >= STEPPED_FROM ? step_ps * 1e-12 : 0.0);
      #(edge_time * 1e9 - $realtime);
      ref_edges.push_back($realtime * 1e-9);
      ref_clock = 1'b1;
      #(period * 0.5e9);
      control.push_back(model.vctrl_now());
      ref_clock = 1'b0;
      if (k == pump_edge) cp_en = 1'b1;
    end

    // Report the phase error at every reported edge, cycle 1 the last before a step
    if (fb_edges.size() == 0) $fatal(1, "fb never rose");
    j = 0;
    for (int k = first_reported; k < edges; k++) begin
      while (j + 1 < fb_edges.size() &&
             (fb_edges[j + 1] - ref_edges[k]) ** 2 < (fb_edges[j] - ref_edges[k]) ** 2) j++;
      error = fb_edges[j] - ref_edges[k];
      if (error > period / 2 || error < -period / 2) $fatal(1, "no fb edge near reference edge %0d", k);
      $display("cycle %0d error_ps %.4f vctrl_v %.6f", settling ? k : k - 1, error * 1e12, control[k]);
    end
    $display("cpu_s = %.2f", cpu_seconds());
    $finish;
  end

endmodule
