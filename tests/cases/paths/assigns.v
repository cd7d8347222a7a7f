module counter(clk, reset_n, count);
  input clk;
  wire clk;
  input reset_n;
  wire reset_n;
  output [3:0] count;
  wire [3:0] count;
  wire _00_;
  wire [3:0] _13_;
  wire [3:0] _14_;
  assign _13_[3:1] = count[3:1];
  assign _14_[0] = _13_[0];
endmodule
