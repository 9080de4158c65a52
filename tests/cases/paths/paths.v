// Timed-path testbench design: every cell is one of ours, so the path gate judges our models alone.
// The plain register and the latch are RTL that dfflibmap maps; the scan flops, the reset latch and the clock
// gate are instantiated. One input toggles every cycle and ripples through the chain.
module paths_top (
  input        clk,
  input        rst_n,
  input        d,
  input        en,
  input        scan_en,
  input        scan_in,
  input        set_n,
  output       q_open,
  output       q_both,
  output       qn_both,
  output       latch_q,
  output       scan_q,
  output       lockup_q,
  output [1:0] gated_q
);

  // shift chain
  reg [2:0] chain;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) chain <= 3'b0;
    else chain <= {chain[1:0], d};

  // Q loaded, Q_N left open
  reg open_q;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) open_q <= 1'b0;
    else open_q <= chain[2];
  assign q_open = open_q;

  // Q and Q_N loaded alike, as the tables were made
  sg13g2_dfrbp_2 both (.CLK(clk), .D(chain[1]), .RESET_B(rst_n), .Q(q_both), .Q_N(qn_both));

  // transparent while clk is high, so chain[2] passes through in the same cycle
  reg transparent;
  always @*
    if (clk) transparent = chain[2];
  assign latch_q = transparent;

  // gated clock
  wire gclk;
  sg13g2_slgcp_1 gate (.CLK(clk), .GATE(en), .SCE(1'b0), .GCLK(gclk));
  reg [1:0] gated;
  always @(posedge gclk or negedge rst_n)
    if (!rst_n) gated <= 2'b0;
    else gated <= {gated[0], chain[0]};
  assign gated_q = gated;

  // scan flops in functional mode, and a latch open while clk is low
  wire scan_mid;
  sg13g2_sdfrbpq_1 scan_first (.CLK(clk), .D(chain[1]), .SCD(scan_in), .SCE(scan_en), .RESET_B(rst_n), .Q(scan_mid));
  sg13g2_sdfbbp_1 scan_second (.CLK(clk), .D(scan_mid), .SCD(scan_in), .SCE(scan_en), .RESET_B(rst_n), .SET_B(set_n),
                               .Q(scan_q), .Q_N());
  sg13g2_dllrq_1 lockup (.GATE_N(clk), .D(scan_mid), .RESET_B(rst_n), .Q(lockup_q));

endmodule
