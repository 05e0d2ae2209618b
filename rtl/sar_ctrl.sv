// Synchronous SAR controller for sar9 whose line latches take the comparator outputs and drive the DAC.

module sar_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        outp,        // comparator, return to zero
  input  logic        outn,
  input  logic [1:0]  gain,        // range step, taken as SAMPLE rises
  output logic        sample,
  output logic        clkc,        // comparator clock
  output logic [14:1] dp,          // b half lines are inverted in sar9_analog
  output logic [14:1] dn,
  output logic [14:1] dpb,         // array B, line for line as dp and dn
  output logic [14:1] dnb,
  output logic        sell,        // drivers' rail on VREFL
  output logic [8:0]  code,
  output logic        done,
  output logic [1:0]  gainq        // step of the conversion in CODE
);

  // SEQUENCE
  // step counts falling edges: 11, 0 and 1 sample, 2 to 10 decide. HOLD_A and
  // HOLD_B follow reset and keep SAMPLE low for at least a cycle so the
  // bootstrap capacitors charge before the first track. Every register
  // decodes the present step, which leaves the adder out of its path.
  localparam logic [3:0] LAST   = 4'd11;
  localparam logic [3:0] HOLD_A = 4'd12;
  localparam logic [3:0] HOLD_B = 4'd13;

  logic [3:0] step, step_next;
  logic [9:1] pointer;             // one-hot, bit k is decision k
  logic       conv;
  logic       clear_n;             // line latches released, from a cycle before decision 1
  logic       copied;              // decisions 1 to 8 wait in the copy
  logic       keep_last;           // decision 9's pair holds
  logic [1:0] step_gain;           // range step of the conversion that samples now
  logic [8:1] pointer_b;           // array B's own pointer, empty at +6 and +9 dB

  always_comb begin
    unique case (step)
      LAST:    step_next = 4'd0;
      HOLD_A:  step_next = HOLD_B;
      HOLD_B:  step_next = LAST;
      default: step_next = step + 4'd1;
    endcase
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step       <= HOLD_A;
      sample     <= 1'b0;
      conv       <= 1'b0;
      clear_n    <= 1'b0;
      pointer    <= '0;
      copied     <= 1'b0;
      keep_last  <= 1'b0;
      step_gain  <= 2'b00;
      pointer_b  <= '0;
    end else begin
      step       <= step_next;
      sample     <= step == 4'd10 || step == LAST || step == 4'd0 || step == HOLD_B;
      conv       <= step >= 4'd1 && step <= 4'd9;
      clear_n    <= step <= 4'd9;
      pointer    <= '0;
      if (step >= 4'd1 && step <= 4'd9)
        pointer[step] <= 1'b1;
      copied     <= pointer[9];
      keep_last  <= step >= 4'd1 && step <= 4'd10;
      if (step == 4'd10 || step == HOLD_B)
        step_gain <= gain;
      pointer_b  <= '0;
      if (step >= 4'd1 && step <= 4'd8 && !step_gain[1])
        pointer_b[step] <= 1'b1;
    end
  end

  // SELL moves only while the tops track, so the rail settles before the hold
  assign sell = step_gain[0];

  // COMPARATOR CLOCK
  // CLKC leaves through a latch-based gate on the same tree as the line
  // latches, so the latch of a decision always closes before the comparator
  // resets. Reset stops it at once, so the comparator is idle from then on.
  logic conv_held;

  always_latch begin
    if (!clk)
      conv_held = conv;
  end

  assign clkc = clk && conv_held && rst_n;

  // LINE LATCHES
  // One latch from a comparator output to each line, open while CLK is high
  // in its own decision. They are cleared through their own reset from
  // SAMPLE's rise, so the lines are in their sampling state even while the
  // comparator's last decision is still on OUTP or OUTN, and D carries no
  // gate. The clear lets go a cycle before decision 1, while every latch is
  // closed.
  logic [9:1] open;
  logic [8:1] open_b;

  for (genvar k = 1; k <= 9; k++) begin : g_open
    assign open[k] = clk && pointer[k];
  end

  // Array B's gates follow its own pointer, which stays empty at +6 and +9 dB,
  // so its lines hold their sampling state there. Its latches are array A's
  // and open on the same edge.
  for (genvar k = 1; k <= 8; k++) begin : g_open_b
    assign open_b[k] = clk && pointer_b[k];
  end

  sar_line_array u_lines_a (
    .outp    (outp),
    .outn    (outn),
    .open    (open[8:1]),
    .clear_n (clear_n),
    .dp      (dp),
    .dn      (dn)
  );

  sar_line_array u_lines_b (
    .outp    (outp),
    .outn    (outn),
    .open    (open_b),
    .clear_n (clear_n),
    .dp      (dpb),
    .dn      (dnb)
  );

  // Decision 9 drives no line and holds until the code loads
  logic high_last, low_last;

  sar_line_latch u_high_last (.d(outp), .gate(open[9]), .clear_n(keep_last), .q(high_last));
  sar_line_latch u_low_last (.d(outn), .gate(open[9]), .clear_n(keep_last), .q(low_last));

  // RESULT
  // A decision that did not resolve sets neither latch. The code then takes
  // that bit as 1 and every lower bit as 0, which is the threshold the DAC
  // was left at, instead of an error of up to a quarter of full scale.
  function automatic logic [8:0] resolved_code(input logic [9:1] h, input logic [9:1] l);
    logic [8:0] value;
    logic       open_bit;
    value    = '0;
    open_bit = 1'b0;
    for (int k = 1; k <= 9; k++) begin
      if (!open_bit) begin
        if (!h[k] && !l[k]) begin
          value[9-k] = 1'b1;
          open_bit   = 1'b1;
        end else begin
          value[9-k] = h[k];
        end
      end
    end
    return value;
  endfunction

  // Decisions 1 to 8 are copied as their latches clear at SAMPLE's rise, and
  // the code loads a cycle later. The copy taps array A's b half lines, whose
  // kit cells load them less than the a halves' buffers. The step is copied
  // on the same edge, before the next conversion's step replaces it, so GAINQ
  // names the step that the code was converted in. Both registers idle for
  // the rest of the conversion, so their falling-edge clocks are gated.
  logic       copy_clock, code_clock;
  logic [8:1] high_copy, low_copy;
  logic [1:0] step_copy;
  logic       loaded;

  sar_clock_gate u_copy_gate (
    .clock  (!clk),
    .enable (pointer[9]),
    .gated  (copy_clock)
  );

  sar_clock_gate u_code_gate (
    .clock  (!clk),
    .enable (copied),
    .gated  (code_clock)
  );

  always_ff @(posedge copy_clock) begin
    for (int k = 1; k <= 6; k++) begin
      high_copy[k] <= dn[15-2*k];
      low_copy[k]  <= dp[15-2*k];
    end
    high_copy[7] <= dp[2];
    low_copy[7]  <= dn[2];
    high_copy[8] <= dp[1];
    low_copy[8]  <= dn[1];
    step_copy    <= step_gain;
  end

  always_ff @(posedge code_clock or negedge rst_n) begin
    if (!rst_n) begin
      code  <= '0;
      gainq <= 2'b00;
    end else begin
      code  <= resolved_code({high_last, high_copy}, {low_last, low_copy});
      gainq <= step_copy;
    end
  end

  // DONE rises half a cycle after the code load, so CODE has that long to settle
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      loaded <= 1'b0;
    else
      loaded <= copied;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      done <= 1'b0;
    else
      done <= loaded;
  end

endmodule

// Latch-based clock gate: the enable is taken while the clock is low, so the
// gated clock has no runt pulse. Synthesis takes the kit's gate.
module sar_clock_gate (
  input  logic clock,
  input  logic enable,
  output logic gated
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_2 u_gate (.CLK(clock), .GATE(enable), .GCLK(gated));
`else
  logic enable_held;

  always_latch begin
    if (!clock)
      enable_held = enable;
  end

  assign gated = clock && enable_held;
`endif

endmodule

// The 28 line latches of one array.
module sar_line_array (
  input  logic        outp,
  input  logic        outn,
  input  logic [8:1]  open,        // gate of decision k's latches
  input  logic        clear_n,
  output logic [14:1] dp,
  output logic [14:1] dn
);

  // Line 16-2k is the a half and 15-2k the b half of the pair switched after
  // decision k. The a half and the other side's b half take the same output
  // in latches of their own, so each port sees one latch and one line load.
  for (genvar k = 1; k <= 6; k++) begin : g_pair
    sar_line_latch u_a_p (.d(outp), .gate(open[k]), .clear_n(clear_n), .q(dp[16-2*k]));
    sar_line_latch u_a_n (.d(outn), .gate(open[k]), .clear_n(clear_n), .q(dn[16-2*k]));
    sar_line_latch u_b_p (.d(outn), .gate(open[k]), .clear_n(clear_n), .q(dp[15-2*k]));
    sar_line_latch u_b_n (.d(outp), .gate(open[k]), .clear_n(clear_n), .q(dn[15-2*k]));
  end

  // Lines 2 and 1 are the monotonic capacitors of decisions 7 and 8
  for (genvar k = 7; k <= 8; k++) begin : g_single
    sar_line_latch u_p (.d(outp), .gate(open[k]), .clear_n(clear_n), .q(dp[9-k]));
    sar_line_latch u_n (.d(outn), .gate(open[k]), .clear_n(clear_n), .q(dn[9-k]));
  end

endmodule

// Line latch with an asynchronous clear. Synthesis takes the kit's latch,
// because a clear written as an if on the latch would become a gate on D,
// and its largest size, for the D to Q delay into a line.
module sar_line_latch (
  input  logic d,
  input  logic gate,
  input  logic clear_n,
  output logic q
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlrtp_4 u_latch (.D(d), .GATE(gate), .RESET_B(clear_n), .Q(q));
`else
  // The clear branch reads as a full assignment to the latch check
  /* verilator lint_off NOLATCH */
  always_latch begin
    if (!clear_n)
      q = 1'b0;
    else if (gate)
      q = d;
  end
  /* verilator lint_on NOLATCH */
`endif

endmodule
