// A flop with both an asynchronous set and reset, which no cell of the library can take after dfflibmap
module unmappable_top (input clk, input set_n, input rst_n, input d, output reg q);
  always @(posedge clk or negedge set_n or negedge rst_n)
    if (!rst_n) q <= 1'b0;
    else if (!set_n) q <= 1'b1;
    else q <= d;
endmodule
