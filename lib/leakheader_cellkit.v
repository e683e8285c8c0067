// leakheader_cellkit: behavioural models written by cellkit.views.verilog
// (do not edit; regenerate with python -m cellkit.views). Supplies are implicit.
`timescale 1ns/1ps

`celldefine
module lhc_aoi21_1 (A1, A2, B1, Y);
  input A1, A2, B1;
  output Y;
  assign Y = ~(((A1 & A2) | B1));
  specify
    (A1 -=> Y) = (0, 0);
    (A2 -=> Y) = (0, 0);
    (B1 -=> Y) = (0, 0);
  endspecify
endmodule
`endcelldefine

`celldefine
module lhc_buf_2 (A, Y);
  input A;
  output Y;
  assign Y = A;
  specify
    (A +=> Y) = (0, 0);
  endspecify
endmodule
`endcelldefine

`celldefine
module lhc_buf_2_vddl (A, Y);
  input A;
  output Y;
  assign Y = A;
  specify
    (A +=> Y) = (0, 0);
  endspecify
endmodule
`endcelldefine

`celldefine
module lhc_dfrn_1 (CLK, D, RESET_B, Q, QN);
  input CLK, D, RESET_B;
  output Q, QN;
  reg iq;
  reg notifier;  // toggled by failing timing checks (ignored by this model)
  always @(negedge CLK or negedge RESET_B)
    if (!RESET_B) iq <= 1'b0;
    else iq <= D;
  assign Q = iq;
  assign QN = ~iq;
  specify
    (negedge CLK => (Q +: D)) = (0, 0);
    (negedge CLK => (QN -: D)) = (0, 0);
    (RESET_B +=> Q) = (0, 0);
    (RESET_B -=> QN) = (0, 0);
    $setup(D, negedge CLK &&& (RESET_B == 1'b1), 0, notifier);
    $hold(negedge CLK, D &&& (RESET_B == 1'b1), 0, notifier);
    $recovery(posedge RESET_B, negedge CLK, 0, notifier);
    $width(negedge CLK, 0, 0, notifier);
    $width(posedge CLK, 0, 0, notifier);
    $width(negedge RESET_B, 0, 0, notifier);
  endspecify
endmodule
`endcelldefine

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
module lhc_header_1;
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

`celldefine
module lhc_inv_1_hv (A, Y);
  input A;
  output Y;
  assign Y = ~A;
  specify
    (A -=> Y) = (0, 0);
  endspecify
endmodule
`endcelldefine

`celldefine
module lhc_lsconv_1 (A, Y);
  input A;
  output Y;
  assign Y = A;
  specify
    (A +=> Y) = (0, 0);
  endspecify
endmodule
`endcelldefine

`celldefine
module lhc_nand2en_1 (A, EN, Y);
  input A, EN;
  output Y;
  assign Y = ~((A & EN));
  specify
    (A -=> Y) = (0, 0);
    (EN -=> Y) = (0, 0);
  endspecify
endmodule
`endcelldefine

`celldefine
module lhc_nand2en_1_vdd (A, EN, Y);
  input A, EN;
  output Y;
  assign Y = ~((A & EN));
  specify
    (A -=> Y) = (0, 0);
    (EN -=> Y) = (0, 0);
  endspecify
endmodule
`endcelldefine

`celldefine
module lhc_nand2en_1_hv (A, EN, Y);
  input A, EN;
  output Y;
  assign Y = ~((A & EN));
  specify
    (A -=> Y) = (0, 0);
    (EN -=> Y) = (0, 0);
  endspecify
endmodule
`endcelldefine

`celldefine
module lhc_nor2_1 (A, B, Y);
  input A, B;
  output Y;
  assign Y = ~((A | B));
  specify
    (A -=> Y) = (0, 0);
    (B -=> Y) = (0, 0);
  endspecify
endmodule
`endcelldefine

`celldefine
module lhc_tap;
endmodule
`endcelldefine

`celldefine
module lhc_tap_vddl;
endmodule
`endcelldefine

`celldefine
module lhc_tiehi (L_HI);
  output L_HI;
  assign L_HI = 1'b1;
endmodule
`endcelldefine

`celldefine
module lhc_tielo (L_LO);
  output L_LO;
  assign L_LO = 1'b0;
endmodule
`endcelldefine
