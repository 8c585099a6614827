// Reference watchdog
module nelquad_watchdog (
  input  logic clk90,
  input  logic rst90_n,
  input  logic fb2,
  input  logic rstfb_n,
  output logic lost,
  output logic lost_90
);
  logic       toggle;
  logic       toggle_fb;
  logic       toggle_last;
  logic [3:0] quiet;
  logic       ack;
  logic       ack_fb;

  // toggle every clk90 cycle
  always_ff @(posedge clk90 or negedge rst90_n)
    if (!rst90_n)
      toggle <= 1'b0;
    else
      toggle <= ~toggle;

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
