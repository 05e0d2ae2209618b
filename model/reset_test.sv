// Icarus reset test that counts unknown output bits of sar_ctrl from the assertion of reset on.
`timescale 1ns / 1ps

module reset_test;

  localparam real HALF_PERIOD = 2.083333;
  localparam real QUARTER     = HALF_PERIOD / 2.0;
  localparam real SETTLE      = 0.001;    // ns, past the zero-delay updates of an edge
  localparam real DECIDE      = 0.4;      // ns from CLKC's rise to a comparator output
  localparam int  SHOWN       = 10;

  // Every input is unknown until reset is asserted
  logic        clk = 1'bx;
  logic        rst_n = 1'bx;
  logic        outp = 1'bx;
  logic        outn = 1'bx;
  logic [1:0]  gain = 2'bxx;
  logic        sample, clkc, done, sell;
  logic [14:1] dp, dn, dpb, dnb;
  logic [8:0]  code;
  logic [1:0]  gainq;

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

  // COMPARATOR
  // Outputs low while CLKC is low and unknown while CLKC is unknown. A
  // decision follows each rise of CLKC, and one in seven sets neither output.
  int decisions = 0;

  always @(clkc) begin
    if (clkc === 1'b0) begin
      outp = 1'b0;
      outn = 1'b0;
    end else if (clkc !== 1'b1) begin
      outp = 1'bx;
      outn = 1'bx;
    end else begin
      #(DECIDE);
      if (clkc === 1'b1) begin
        case (decisions % 7)
          0, 3, 5: outp = 1'b1;
          1, 2, 6: outn = 1'b1;
          default: ;
        endcase
        decisions++;
      end
    end
  end

  // UNKNOWN OUTPUT BITS
  int unknowns = 0;
  int shown = 0;
  int checks = 0;

  function automatic int unknown_bits(input logic [13:0] value, input int width);
    int count;
    count = 0;
    for (int k = 0; k < width; k++)
      if (value[k] !== 1'b0 && value[k] !== 1'b1)
        count++;
    return count;
  endfunction

  task automatic tally(input string name, input logic [13:0] value, input int width);
    int count;
    count = unknown_bits(value, width);
    if (count > 0 && shown < SHOWN) begin
      $display("unknown: %0d bits of %s at %0.3f ns", count, name, $realtime);
      shown++;
    end
    unknowns += count;
  endtask

  task automatic check_outputs();
    tally("SAMPLE", {13'd0, sample}, 1);
    tally("CLKC", {13'd0, clkc}, 1);
    tally("DP", dp, 14);
    tally("DN", dn, 14);
    tally("DPB", dpb, 14);
    tally("DNB", dnb, 14);
    tally("SELL", {13'd0, sell}, 1);
    tally("CODE", {5'd0, code}, 9);
    tally("DONE", {13'd0, done}, 1);
    tally("GAINQ", {12'd0, gainq}, 2);
    checks++;
  endtask

  // STIMULUS
  // Reset is asserted while the clock is still unknown and released in CLK's
  // low phase. A second reset falls in the middle of a decision. Outputs are
  // checked just after every clock edge and midway between edges.
  localparam real RESET_TIME  = 2.0 * HALF_PERIOD;
  localparam real CLOCK_START = 4.0 * HALF_PERIOD;

  int  dones = 0;
  int  dones_first = 0;
  bit  running = 1'b1;

  initial begin
    #(CLOCK_START);
    clk = 1'b0;
    while (running)
      #(HALF_PERIOD) clk = ~clk;
  end

  initial begin
    #(RESET_TIME + SETTLE);
    while ($realtime < CLOCK_START) begin
      check_outputs();
      #(QUARTER);
    end
  end

  always @(clk) begin
    if (running && rst_n !== 1'bx) begin
      #(SETTLE);
      check_outputs();
      #(QUARTER - SETTLE);
      check_outputs();
    end
  end

  // GAIN steps through 01, 10, 11 and 00 at every DONE, so SELL and both
  // arrays' lines take each state
  always @(posedge done)
    if (rst_n === 1'b1) begin
      dones++;
      gain = gain + 2'd1;
    end

  initial begin
    #(RESET_TIME);
    rst_n = 1'b0;
    gain  = 2'b01;
    #(CLOCK_START - RESET_TIME + 8.5 * HALF_PERIOD);
    rst_n = 1'b1;
    repeat (40) @(posedge clk);
    dones_first = dones;

    // second reset a quarter cycle into the fifth decision
    for (int cycle = 0; cycle < 12 && sample !== 1'b1; cycle++)
      @(negedge clk);
    for (int cycle = 0; cycle < 12 && sample !== 1'b0; cycle++)
      @(negedge clk);
    repeat (5) @(posedge clk);
    #(QUARTER);
    rst_n = 1'b0;
    #(3.0 * HALF_PERIOD);
    rst_n = 1'b1;
    dones = 0;
    repeat (30) @(posedge clk);
    running = 1'b0;

    if (unknowns == 0 && (checks == 0 || dones_first < 2 || dones < 2))
      $fatal(1, "reset_test: %0d checks, and %0d and %0d conversions after the two resets",
             checks, dones_first, dones);
    $display("reset_unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule
