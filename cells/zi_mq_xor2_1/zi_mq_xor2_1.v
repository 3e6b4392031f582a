// zi_mq_xor2_1: MQSERL two-input XOR, two stages deep, transparent while VPHI is high
`timescale 1ns / 1ps
`default_nettype none
module zi_mq_xor2_1 (A, B, Y, VPHI, VPHIB, VPWR, VGND);
  input A;
  input B;
  output reg Y;
  input VPHI;
  input VPHIB;
  input VPWR;
  input VGND;

  always @*
    if (VPHI)
      Y = A ^ B;
endmodule
`default_nettype wire
