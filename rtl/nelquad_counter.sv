// Gated fb2 counter
module nelquad_counter #(
  parameter int WIDTH = 8
) (
  input  logic             clk90,
  input  logic             rst90_n,
  input  logic             fb2,
  input  logic             rstfb_n,
  input  logic             gate,
  output logic [WIDTH-1:0] count
);
  logic             gate_fb;
  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] gray;
  logic [WIDTH-1:0] gray_90;
  logic [WIDTH-1:0] value;
  logic [WIDTH-1:0] base;
  logic             gate_seen;

  // bring the gate into the fb2 domain
  nelquad_sync gate_sync (
    .clk(fb2), .rst_n(rstfb_n), .d(gate), .q(gate_fb)
  );

  // count fb2 edges while the gate is seen
  always_ff @(posedge fb2 or negedge rstfb_n)
    if (!rstfb_n) begin
      binary <= '0;
      gray   <= '0;
    end else if (gate_fb) begin
      binary <= binary + 1'b1;
      gray   <= (binary + 1'b1) ^ ((binary + 1'b1) >> 1);
    end

  // cross the Gray count into clk90
  nelquad_sync #(.WIDTH(WIDTH)) gray_sync (
    .clk(clk90), .rst_n(rst90_n), .d(gray), .q(gray_90)
  );

  // convert back to binary
  always_comb
    for (int i = 0; i < WIDTH; i++)
      value[i] = ^(gray_90 >> i);

  // take the count as a difference from the value at the gate's rise
  // The counter is never cleared, so no clear has to cross into the fb2 domain, and a
  // stopped fb2 reads as zero.
  always_ff @(posedge clk90 or negedge rst90_n)
    if (!rst90_n) begin
      gate_seen <= 1'b0;
      base      <= '0;
    end else begin
      gate_seen <= gate;
      if (gate && !gate_seen)
        base <= value;
    end

  assign count = value - base;
endmodule
