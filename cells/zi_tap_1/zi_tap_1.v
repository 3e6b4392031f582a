// zi_tap_1: well and substrate tap, no logic
`timescale 1ns / 1ps
`default_nettype none
module zi_tap_1 (VPHI, VPHIB, VPWR, VGND);
  input VPHI;
  input VPHIB;
  input VPWR;
  input VGND;
endmodule
`default_nettype wire
