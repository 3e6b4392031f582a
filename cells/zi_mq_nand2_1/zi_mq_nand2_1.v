// zi_mq_nand2_1: MQSERL two-input NAND, transparent while VPHI is high
`timescale 1ns / 1ps
`default_nettype none
module zi_mq_nand2_1 (A, B, Y, VPHI, VPHIB, VPWR, VGND);
  input A;
  input B;
  output reg Y;
  input VPHI;
  input VPHIB;
  input VPWR;
  input VGND;

  always @*
    if (VPHI)
      Y = !(A & B);
endmodule
`default_nettype wire
