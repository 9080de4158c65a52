// A flop clocked on the falling edge, which dfflibmap can only build from a library flop and an inverter
module negedge_top (input clk, input rst_n, input d, output reg q);
  always @(negedge clk or negedge rst_n)
    if (!rst_n) q <= 1'b0;
    else q <= d;
endmodule
