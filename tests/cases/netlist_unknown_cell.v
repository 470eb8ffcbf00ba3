/* Register with SEL0 through a buffer, in the forms that write_verilog uses */
module arcwake_trim(clk, rst_n, trim, \sel[0] , \sel[1] , \sel[2] , \sel[3] , \sel[4] );
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input [4:0] trim;
  wire [4:0] trim;
  output \sel[0] ;
  output \sel[1] ;
  output \sel[2] ;
  output \sel[3] ;
  output \sel[4] ;
  wire \hold[0] ;
  sky130_fd_sc_hd__dfrtp_1 _0_ (
    .CLK(clk),
    .D(trim[0]),
    .Q(\hold[0] ),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__buf_1 _1_ (.A(\hold[0] ), .X(\sel[0] ));
  sky130_fd_sc_hd__dfrtp_1 _2_ (.CLK(clk), .D(trim[1]), .Q(\sel[1] ), .RESET_B(rst_n));
  sky130_fd_sc_hd__dfrtp_7 _3_ (.CLK(clk), .D(trim[2]), .Q(\sel[2] ), .RESET_B(rst_n));
  sky130_fd_sc_hd__dfrtp_1 _4_ (.CLK(clk), .D(trim[3]), .Q(\sel[3] ), .RESET_B(rst_n));
  // the reset code's one bit
  sky130_fd_sc_hd__dfstp_1 \bit_reg[4] (.CLK(clk), .D(trim[4]), .Q(\sel[4] ), .SET_B(rst_n));
endmodule
