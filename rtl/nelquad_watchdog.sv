// Reference watchdog
module nelquad_watchdog (
  input  logic clk90,
  input  logic rst90_n,
  input  logic fb2,
  input  logic rstfb_n,
  output logic lost,
  output logic lost_90
);
  logic       half;
  logic       toggle;
  logic       toggle_fb;
  logic       toggle_last;
  logic [3:0] quiet;
  logic       ack;
  logic       ack_fb;

  // Toggle every second clk90 cycle: toggle and half form a two-flop Johnson counter (00, 01, 11,
  // 10). In lock fb2's edges sit on clk90's, and the first synchroniser flop may read the toggle as it
  // was just before or just after each clk90 edge. A toggle that changed every cycle could then read
  // old, new, old, new: the same value at every fb2 edge, as if the reference had stopped. Held for
  // two cycles, it reads the same at three fb2 edges in a row at most, whichever way the flop
  // resolves, and stays below 8 quiet cycles with fb2 up to about three times clk90's rate. Its last
  // change comes no later than clk90's last edge, so a stop raises the flag by the 12th fb2 edge.
  always_ff @(posedge clk90 or negedge rst90_n)
    if (!rst90_n) begin
      half   <= 1'b0;
      toggle <= 1'b0;
    end else begin
      half   <= ~toggle;
      toggle <= half;
    end

  nelquad_sync toggle_sync (
    .clk(fb2), .rst_n(rstfb_n), .d(toggle), .q(toggle_fb)
  );

  nelquad_sync ack_sync (
    .clk(fb2), .rst_n(rstfb_n), .d(ack), .q(ack_fb)
  );

  // count fb2 cycles without a toggle
  // Setting lost wins over the acknowledge, because with clk90 stopped the acknowledge
  // can be left high.
  always_ff @(posedge fb2 or negedge rstfb_n)
    if (!rstfb_n) begin
      toggle_last <= 1'b0;
      quiet       <= '0;
      lost        <= 1'b0;
    end else begin
      toggle_last <= toggle_fb;
      if (toggle_fb != toggle_last)
        quiet <= '0;
      else if (quiet != 4'd8)
        quiet <= quiet + 1'b1;

      if (quiet == 4'd8)
        lost <= 1'b1;
      else if (ack_fb)
        lost <= 1'b0;
    end

  // acknowledge in clk90 once seen
  nelquad_sync lost_sync (
    .clk(clk90), .rst_n(rst90_n), .d(lost), .q(lost_90)
  );

  always_ff @(posedge clk90 or negedge rst90_n)
    if (!rst90_n)
      ack <= 1'b0;
    else
      ack <= lost_90;
endmodule
