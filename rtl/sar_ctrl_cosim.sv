// Vector ports around sar_ctrl for ngspice's d_cosim, which takes at most 32 bits a port.

module sar_ctrl_cosim (
  input  logic [5:0]  din,         // clk rst_n outp outn gain[1:0]
  output logic [31:0] dout,        // high9 low9 sample clkc dp[14:1] dn[14:1]
  output logic [30:0] doutb,       // sell dpb[14:1] dnb[14:1] gainq[1:0]
  output logic [9:0]  result       // code[8:0] done
);

  sar_ctrl u_ctrl (
    .clk    (din[5]),
    .rst_n  (din[4]),
    .outp   (din[3]),
    .outn   (din[2]),
    .gain   (din[1:0]),
    .sample (dout[29]),
    .clkc   (dout[28]),
    .dp     (dout[27:14]),
    .dn     (dout[13:0]),
    .dpb    (doutb[29:16]),
    .dnb    (doutb[15:2]),
    .sell   (doutb[30]),
    .code   (result[9:1]),
    .done   (result[0]),
    .gainq  (doutb[1:0])
  );

  // Decision 9's pair drives no line, so the benches read it here to count
  // decisions that set neither latch.
  assign dout[31] = u_ctrl.high_last;
  assign dout[30] = u_ctrl.low_last;

endmodule
