// Register block
module nelquad_regs (
  input  logic       clk90,
  input  logic       rst90_n,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,

  input  logic [3:0] band,
  input  logic [7:0] status,
  input  logic [7:0] count,
  input  logic [7:0] drift,

  output logic       enable,
  output logic       mode,
  output logic       restart,
  output logic       band_override,
  output logic [3:0] band_value,
  output logic [1:0] icp_trim,
  output logic [1:0] tail_trim
);
  localparam logic [2:0] CTRL   = 3'd0;
  localparam logic [2:0] BAND   = 3'd1;
  localparam logic [2:0] STATUS = 3'd2;
  localparam logic [2:0] TRIM   = 3'd3;
  localparam logic [2:0] COUNT  = 3'd4;
  localparam logic [2:0] DRIFT  = 3'd5;

  // write
  always_ff @(posedge clk90 or negedge rst90_n)
    if (!rst90_n) begin
      enable        <= 1'b1;
      mode          <= 1'b0;
      restart       <= 1'b0;
      band_override <= 1'b0;
      band_value    <= 4'd8;
      icp_trim      <= 2'd0;
      tail_trim     <= 2'd0;
    end else begin
      restart <= 1'b0;
      if (reg_we)
        case (reg_addr)
          CTRL: begin
            enable        <= reg_wdata[0];
            mode          <= reg_wdata[1];
            restart       <= reg_wdata[2];
            band_override <= reg_wdata[3];
          end
          BAND: band_value <= reg_wdata[3:0];
          TRIM: begin
            icp_trim  <= reg_wdata[1:0];
            tail_trim <= reg_wdata[3:2];
          end
          default: ;
        endcase
    end

  // read, one cycle after the address
  always_ff @(posedge clk90 or negedge rst90_n)
    if (!rst90_n)
      reg_rdata <= '0;
    else
      case (reg_addr)
        CTRL:    reg_rdata <= {4'd0, band_override, 1'b0, mode, enable};
        BAND:    reg_rdata <= {4'd0, band};
        STATUS:  reg_rdata <= status;
        TRIM:    reg_rdata <= {4'd0, tail_trim, icp_trim};
        COUNT:   reg_rdata <= count;
        DRIFT:   reg_rdata <= drift;
        default: reg_rdata <= '0;
      endcase
endmodule
