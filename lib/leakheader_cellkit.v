// leakheader_cellkit: behavioural models written by cellkit.views.verilog
// (do not edit; regenerate with python -m cellkit.views). Supplies are implicit.
`timescale 1ns/1ps

`celldefine
module lhc_fill_1;
endmodule
`endcelldefine

`celldefine
module lhc_fill_2;
endmodule
`endcelldefine

`celldefine
module lhc_fill_4;
endmodule
`endcelldefine

`celldefine
module lhc_fill_1_vddl;
endmodule
`endcelldefine

`celldefine
module lhc_fill_2_vddl;
endmodule
`endcelldefine

`celldefine
module lhc_fill_4_vddl;
endmodule
`endcelldefine

`celldefine
module lhc_inv_1 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
  specify
    (A -=> Y) = (0, 0);
  endspecify
endmodule
`endcelldefine

`celldefine
module lhc_inv_2 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
  specify
    (A -=> Y) = (0, 0);
  endspecify
endmodule
`endcelldefine

`celldefine
module lhc_inv_4 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
  specify
    (A -=> Y) = (0, 0);
  endspecify
endmodule
`endcelldefine

`celldefine
module lhc_inv_1_vdd (A, Y);
  input A;
  output Y;
  assign Y = ~A;
  specify
    (A -=> Y) = (0, 0);
  endspecify
endmodule
`endcelldefine
