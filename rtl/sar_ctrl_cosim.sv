// Vector ports around sar_ctrl for ngspice's d_cosim, which takes at most 32 bits a port.

module sar_ctrl_cosim (
  input  logic [3:0]  din,         // clk rst_n outp outn
  output logic [31:0] dout,        // high9 low9 sample clkc dp[14:1] dn[14:1]
  output logic [9:0]  result       // code[8:0] done
);

  sar_ctrl u_ctrl (
    .clk    (din[3]),
    .rst_n  (din[2]),
    .outp   (din[1]),
    .outn   (din[0]),
    .sample (dout[29]),
    .clkc   (dout[28]),
    .dp     (dout[27:14]),
    .dn     (dout[13:0]),
    .code   (result[9:1]),
    .done   (result[0])
  );

  // Decision 9's pair drives no line, so the benches read it here to count
  // decisions that set neither latch.
  assign dout[31] = u_ctrl.high_last;
  assign dout[30] = u_ctrl.low_last;

endmodule
