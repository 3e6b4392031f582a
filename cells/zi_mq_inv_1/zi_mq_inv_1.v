// zi_mq_inv_1: MQSERL inverter, transparent while VPHI is high
`timescale 1ns / 1ps
`default_nettype none
module zi_mq_inv_1 (A, Y, VPHI, VPHIB, VPWR, VGND);
  input A;
  output reg Y;
  input VPHI;
  input VPHIB;
  input VPWR;
  input VGND;

  always @*
    if (VPHI)
      Y = !A;
endmodule
`default_nettype wire
