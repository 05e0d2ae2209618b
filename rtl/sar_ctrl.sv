// Synchronous SAR controller for sar9 whose bit latches take the comparator outputs and drive the DAC.

module sar_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        outp,        // comparator, return to zero
  input  logic        outn,
  output logic        sample,
  output logic        conv,
  output logic [14:0] dp,
  output logic [14:0] dn,
  output logic [8:0]  code,
  output logic        done
);

  // SEQUENCE
  // step counts falling edges: 11, 0 and 1 sample, 2 to 10 decide. HOLD_A and
  // HOLD_B follow reset and keep SAMPLE low for at least a cycle so the
  // bootstrap capacitors charge before the first track.
  localparam logic [3:0] LAST   = 4'd11;
  localparam logic [3:0] HOLD_A = 4'd12;
  localparam logic [3:0] HOLD_B = 4'd13;

  logic [3:0] step, step_next;
  logic [9:1] pointer;             // one-hot, bit k is decision k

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
      step    <= HOLD_A;
      sample  <= 1'b0;
      conv    <= 1'b0;
      pointer <= '0;
    end else begin
      step    <= step_next;
      sample  <= step_next == LAST || step_next == 4'd0 || step_next == 4'd1;
      conv    <= step_next >= 4'd2 && step_next <= 4'd10;
      pointer <= '0;
      if (step_next >= 4'd2 && step_next <= 4'd10)
        pointer[step_next - 4'd1] <= 1'b1;
    end
  end

  // BIT LATCHES
  // Open while CLK is high in the bit's own decision, with the comparator
  // output on D. The comparator returns to zero only after CLKC falls, which
  // is after CLK falls, so each latch closes on its decision. CONV low clears
  // them, which puts the drivers in their sampling state.
  logic [9:1] high, low;

  for (genvar k = 1; k <= 9; k++) begin : g_bit
    always_latch begin
      if (!conv) begin
        high[k] = 1'b0;
        low[k]  = 1'b0;
      end else if (clk && pointer[k]) begin
        high[k] = outp;
        low[k]  = outn;
      end
    end
  end

  // DAC LINES
  // Line 2j+4 is the a half and 2j+3 the b half of the pair switched after
  // decision 6-j. Lines 2 and 1 are the monotonic capacitors of decisions 7
  // and 8, line 0 the dummy. The drivers invert, so a 0 puts a plate at VREF.
  always_comb begin
    dp = '0;
    dn = '0;
    for (int j = 0; j <= 5; j++) begin
      dp[2*j+4] = high[6-j];
      dn[2*j+4] = low[6-j];
      dp[2*j+3] = !low[6-j];
      dn[2*j+3] = !high[6-j];
    end
    dp[2] = high[7];
    dn[2] = low[7];
    dp[1] = high[8];
    dn[1] = low[8];
  end

  // RESULT
  // A decision that did not resolve sets neither latch. The code then takes
  // that bit as 1 and every lower bit as 0, which is the threshold the DAC
  // was left at, instead of an error of up to a quarter of full scale.
  function automatic logic [8:0] resolved_code(input logic [9:1] h, input logic [9:1] l);
    logic [8:0] value;
    logic       open;
    value = '0;
    open  = 1'b0;
    for (int k = 1; k <= 9; k++) begin
      if (!open) begin
        if (!h[k] && !l[k]) begin
          value[9-k] = 1'b1;
          open       = 1'b1;
        end else begin
          value[9-k] = h[k];
        end
      end
    end
    return value;
  endfunction

  // DONE rises half a cycle after the code load, so CODE has that long to settle
  logic finishing, loaded;

  assign finishing = conv && step_next == LAST;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code   <= '0;
      loaded <= 1'b0;
    end else begin
      if (finishing)
        code <= resolved_code(high, low);
      loaded <= finishing;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      done <= 1'b0;
    else
      done <= loaded;
  end

endmodule
