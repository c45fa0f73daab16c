// Output inverter of the domino bit, two drives of the kit's unit inverter.
`timescale 1ns/1ps
`celldefine
module kodyn_out_x2 (A, Y);
  input A;
  output Y;

  not (Y, A);

  specify
    (A => Y) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine
