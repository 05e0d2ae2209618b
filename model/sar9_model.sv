// sar9 as a real-number model: the controller's RTL around the analog front's model.

module sar9_model (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [1:0] gain,
  input  real        level,
  input  real        amplitude,
  input  real        frequency,
  input  real        phase,
  output logic [8:0] code,
  output logic       done,
  output logic [1:0] gainq
);

  logic        sample, clkc, outp, outn, sell;
  logic [14:1] dp, dn, dpb, dnb;

  sar_ctrl u_ctrl (
    .clk    (clk),
    .rst_n  (rst_n),
    .outp   (outp),
    .outn   (outn),
    .gain   (gain),
    .sample (sample),
    .clkc   (clkc),
    .dp     (dp),
    .dn     (dn),
    .dpb    (dpb),
    .dnb    (dnb),
    .sell   (sell),
    .code   (code),
    .done   (done),
    .gainq  (gainq)
  );

  sar9_front u_front (
    .clkc      (clkc),
    .sample    (sample),
    .dp        (dp),
    .dn        (dn),
    .dpb       (dpb),
    .dnb       (dnb),
    .sell      (sell),
    .level     (level),
    .amplitude (amplitude),
    .frequency (frequency),
    .phase     (phase),
    .outp      (outp),
    .outn      (outn)
  );

endmodule
