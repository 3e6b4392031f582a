module zi_mq_inv_1 (A, Y, VPHI);
  input A;
  output Y;
  input VPHI;
endmodule
