// nelquad controller
module nelquad_ctrl (
  input  logic       clk90,
  input  logic       rst_n,
  input  logic       fb2,
  input  logic       seq,
  input  logic       vwin_lo,
  input  logic       vwin_hi,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic       locked,
  output logic       error,
  output logic       core_en,
  output logic       cp_en,
  output logic       hold,
  output logic       full_en,
  output logic       half_en,
  output logic       seq_en,
  output logic [3:0] band,
  output logic [1:0] icp_trim,
  output logic [1:0] tail_trim
);
  logic       rst90_n;
  logic       rstfb_n;
  logic       enable;
  logic       mode;
  logic       restart;
  logic       band_override;
  logic [3:0] band_value;
  logic       seq_90;
  logic       vwin_lo_90;
  logic       vwin_hi_90;
  logic       lost;
  logic       lost_90;
  logic       gate_short;
  logic       gate_long;
  logic [7:0] short_count;
  logic [9:0] long_count;
  logic       locked_90;
  logic       cp_en_90;
  logic       hold_90;
  logic       seq_ok;
  logic       searching;
  logic       error_oob;
  logic       error_seq;
  logic       ref_lost;
  logic [7:0] count_last;
  logic [7:0] drift;

  // reset release in each domain
  nelquad_reset_sync reset_90 (.clk(clk90), .rst_n(rst_n), .rst_sync_n(rst90_n));
  nelquad_reset_sync reset_fb (.clk(fb2), .rst_n(rst_n), .rst_sync_n(rstfb_n));

  // sequence flop, asynchronous to clk90
  nelquad_sync seq_sync (.clk(clk90), .rst_n(rst90_n), .d(seq), .q(seq_90));

  // window comparators, registered
  // The comparators decide when ref falls, a quarter cycle before the clk90 edge, and are taken
  // as settled 2 ns later. That leaves too little for the sequencer's logic, so they go straight
  // into flops.
  always_ff @(posedge clk90 or negedge rst90_n)
    if (!rst90_n) begin
      vwin_lo_90 <= 1'b0;
      vwin_hi_90 <= 1'b0;
    end else begin
      vwin_lo_90 <= vwin_lo;
      vwin_hi_90 <= vwin_hi;
    end

  // fb2 counters, 64 and 256 cycle windows
  nelquad_counter #(.WIDTH(8)) short_counter (
    .clk90(clk90), .rst90_n(rst90_n), .fb2(fb2), .rstfb_n(rstfb_n),
    .gate(gate_short), .count(short_count)
  );

  nelquad_counter #(.WIDTH(10)) long_counter (
    .clk90(clk90), .rst90_n(rst90_n), .fb2(fb2), .rstfb_n(rstfb_n),
    .gate(gate_long), .count(long_count)
  );

  nelquad_watchdog watchdog (
    .clk90(clk90), .rst90_n(rst90_n), .fb2(fb2), .rstfb_n(rstfb_n),
    .lost(lost), .lost_90(lost_90)
  );

  nelquad_sequencer sequencer (
    .clk90(clk90), .rst90_n(rst90_n),
    .enable(enable), .mode(mode), .restart(restart),
    .band_override(band_override), .band_value(band_value),
    .seq_90(seq_90), .vwin_lo(vwin_lo_90), .vwin_hi(vwin_hi_90), .lost_90(lost_90),
    .short_count(short_count), .long_count(long_count),
    .gate_short(gate_short), .gate_long(gate_long),
    .core_en(core_en), .cp_en(cp_en_90), .hold(hold_90),
    .full_en(full_en), .half_en(half_en), .seq_en(seq_en), .band(band),
    .locked(locked_90), .seq_ok(seq_ok), .searching(searching),
    .error_oob(error_oob), .error_seq(error_seq), .ref_lost(ref_lost),
    .count_last(count_last), .drift(drift)
  );

  // STATUS takes the watchdog flag through its synchroniser, because the register is a clk90 flop.
  nelquad_regs regs (
    .clk90(clk90), .rst90_n(rst90_n),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
    .band(band),
    .status({2'b00, ref_lost | lost_90, error_seq, error_oob, searching, seq_ok,
             locked_90 && !lost_90}),
    .count(count_last), .drift(drift),
    .enable(enable), .mode(mode), .restart(restart),
    .band_override(band_override), .band_value(band_value),
    .icp_trim(icp_trim), .tail_trim(tail_trim)
  );

  // The watchdog acts while clk90 is stopped, so its flag gates the outputs directly.
  assign locked = locked_90 && !lost;
  assign hold   = hold_90 || lost;
  assign cp_en  = cp_en_90 && !lost;
  assign error  = error_oob || error_seq;
endmodule
