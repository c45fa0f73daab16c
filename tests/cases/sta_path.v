// Falling-edge flops around one cpg bit, for the timed rising Y path.
module sta_path (clk, d_in, rs_in, y_out);
  input clk, d_in, rs_in;
  output y_out;
  wire clk_n, d0, rs0, y;

  sg13g2_inv_1 clock_inverter (.A(clk), .Y(clk_n));
  sg13g2_dfrbp_1 launch_d (.CLK(clk_n), .D(d_in), .RESET_B(1'b1), .Q(d0), .Q_N());
  sg13g2_dfrbp_1 launch_rs (.CLK(clk_n), .D(rs_in), .RESET_B(1'b1), .Q(rs0), .Q_N());
  kodyn_cpgmux8_x2 bit (.CLK(clk), .RS0(rs0), .RS1(1'b0), .RS2(1'b0), .RS3(1'b0), .RS4(1'b0),
    .RS5(1'b0), .RS6(1'b0), .RS7(1'b0), .D0(d0), .D1(1'b0), .D2(1'b0), .D3(1'b0), .D4(1'b0),
    .D5(1'b0), .D6(1'b0), .D7(1'b0), .Y(y));
  sg13g2_dfrbp_1 capture (.CLK(clk_n), .D(y), .RESET_B(1'b1), .Q(y_out), .Q_N());
endmodule
