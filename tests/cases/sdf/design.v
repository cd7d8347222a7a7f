/* Written for the SDF tests in the form of Yosys's write_verilog -noattr -noexpr */

module top(clk, reset_n, d, q);
  input clk;
  wire clk;
  input reset_n;
  wire reset_n;
  input d;
  wire d;
  output q;
  wire q;
  wire _0_;
  wire _1_;
  sky130_fd_sc_hd__inv_1 _2_ (
    .A(d),
    .Y(_0_)
  );
  sky130_fd_sc_hd__xor2_1 _3_ (
    .A(_0_),
    .B(q),
    .X(_1_)
  );
  sky130_fd_sc_hd__dfrtp_1 \state_reg[0]  (
    .CLK(clk),
    .D(_1_),
    .Q(q),
    .RESET_B(reset_n)
  );
endmodule
