// Controller reset test

`timescale 1ns/1ps

module reset_tb;

  logic       clk90 = 1'b0;
  logic       clock_on = 1'b0;
  logic       rst_n;
  logic       fb2;
  logic       seq;
  logic       vwin_lo;
  logic       vwin_hi;
  logic [2:0] reg_addr;
  logic [7:0] reg_wdata;
  logic       reg_we;

  logic [7:0] reg_rdata;
  logic       locked, error, core_en, cp_en, hold, full_en, half_en, seq_en;
  logic [3:0] band;
  logic [1:0] icp_trim, tail_trim;

  nelquad_ctrl dut (
    .clk90, .rst_n, .fb2, .seq, .vwin_lo, .vwin_hi, .reg_addr, .reg_wdata, .reg_we,
    .reg_rdata, .locked, .error, .core_en, .cp_en, .hold, .full_en, .half_en, .seq_en,
    .band, .icp_trim, .tail_trim
  );

  always begin
    if (!clock_on) wait (clock_on);
    #5.556 clk90 = ~clk90;
  end

  string names [12] = '{"reg_rdata", "locked", "error", "core_en", "cp_en", "hold", "full_en",
                        "half_en", "seq_en", "band", "icp_trim", "tail_trim"};
  bit    unknown [12];

  // Mark every output that holds an X or Z bit now.
  task automatic sample(input string phase);
    bit bad [12];
    int count;
    bad[0]  = $isunknown(reg_rdata);
    bad[1]  = $isunknown(locked);
    bad[2]  = $isunknown(error);
    bad[3]  = $isunknown(core_en);
    bad[4]  = $isunknown(cp_en);
    bad[5]  = $isunknown(hold);
    bad[6]  = $isunknown(full_en);
    bad[7]  = $isunknown(half_en);
    bad[8]  = $isunknown(seq_en);
    bad[9]  = $isunknown(band);
    bad[10] = $isunknown(icp_trim);
    bad[11] = $isunknown(tail_trim);
    count = 0;
    foreach (bad[i])
      if (bad[i]) begin
        count++;
        if (!unknown[i]) $display("  %s unknown (%s)", names[i], phase);
        unknown[i] = 1'b1;
      end
    if (phase != "") $display("%-40s %0d unknown", phase, count);
  endtask

  initial begin
    int total;

    // reset with no clock and every other input unknown
    #1 rst_n = 1'b0;
    #1 sample("reset, clk90 stopped");

    // reset with clk90 and fb2 running
    clock_on = 1'b1;
    fork
      forever #5.3 fb2 = (fb2 === 1'b1) ? 1'b0 : 1'b1;
    join_none
    #200 sample("reset, clk90 running");

    // after release, register port idle, vwin and seq still unknown
    reg_addr  = '0;
    reg_wdata = '0;
    reg_we    = 1'b0;
    @(negedge clk90) rst_n = 1'b1;
    repeat (60) begin
      @(negedge clk90);
      sample("");
    end
    sample("released, 60 cycles");

    total = 0;
    foreach (unknown[i]) total += unknown[i];
    $display("unknown_outputs = %0d", total);
    $finish;
  end

endmodule
