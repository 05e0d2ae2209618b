// Vector ports around sar_ctrl for ngspice's d_cosim, which takes at most 32 bits a port.

module sar_ctrl_cosim (
  input  logic [3:0]  din,         // clk rst_n outp outn
  output logic [31:0] dout,        // sample conv dp[14:0] dn[14:0]
  output logic [9:0]  result       // code[8:0] done
);

  sar_ctrl u_ctrl (
    .clk    (din[3]),
    .rst_n  (din[2]),
    .outp   (din[1]),
    .outn   (din[0]),
    .sample (dout[31]),
    .conv   (dout[30]),
    .dp     (dout[29:15]),
    .dn     (dout[14:0]),
    .code   (result[9:1]),
    .done   (result[0])
  );

endmodule
