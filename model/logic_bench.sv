// Self-checking testbench of sar_ctrl around the ideal analog front, run in Verilator.

module logic_bench;

  localparam real HALF_PERIOD = 2.083333;
  localparam real PERIOD      = 2.0 * HALF_PERIOD;
  localparam real LSB         = 1.8 / 512.0;      // differential, V
  localparam real TOLERANCE   = 0.01;             // ns
  localparam real SETTLE      = 0.001;            // ns, past the zero-delay updates of an edge
  localparam real RETURN      = 0.3;              // ns, comparator output fall after CLKC falls
  localparam int  RANDOM_CONVERSIONS = 1000;
  localparam int  SHOWN_FAILURES     = 10;
  localparam int  STALL_CYCLES       = 40;
  localparam real GAIN_DELAY         = 0.5;      // ns, GAIN moves this long after CLK rises
  localparam int  MINIMUM_PER_STEP   = 100;      // checked conversions in each range step
  localparam int  MINIMUM_CHANGES    = 300;      // conversions in another step than the one before

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  real         level = 0.0;
  logic        sample, clkc, decided_p, decided_n, done;
  logic        outp = 1'b0;
  logic        outn = 1'b0;
  logic [1:0]  gain = 2'b00;
  logic [14:1] dp, dn, dpb, dnb;
  logic        sell;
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

  // The ideal front is one array on one reference. The bench checks array B's
  // lines against A's and SELL against the step itself.
  sar9_front #(.IDEAL_B_SHARE(0.0)) u_front (
    .clkc      (clkc),
    .sample    (sample),
    .dp        (dp),
    .dn        (dn),
    .dpb       (dpb),
    .dnb       (dnb),
    .sell      (1'b0),
    .level     (level),
    .amplitude (0.0),
    .frequency (0.0),
    .phase     (0.0),
    .outp      (decided_p),
    .outn      (decided_n)
  );

  // CLOCK
  // The edge times are kept by the process that makes the edges, so every
  // check triggered by an edge already sees its time.
  real last_rise = -1.0;
  real last_fall = -1.0;

  always begin
    #(HALF_PERIOD);
    clk = ~clk;
    if (clk)
      last_rise = $realtime;
    else
      last_fall = $realtime;
  end

  // COMPARATOR
  // The ideal comparator decides after CLKC rises. Its outputs return to zero
  // RETURN after CLKC falls, as a real one's do, so a latch that still loads
  // after CLK falls takes the wrong decision.
  always @(posedge decided_p)
    outp = 1'b1;

  always @(posedge decided_n)
    outn = 1'b1;

  always @(negedge clkc) begin
    #(RETURN);
    outp = 1'b0;
    outn = 1'b0;
  end

  // REFERENCE
  // The ideal binary converter. A decision within the comparator's dead band
  // sets neither latch, and the code is then that bit as 1 and zeros below.
  function automatic logic [8:0] ideal_code(input real input_level, input real dead_band);
    int trial, value;
    real difference;
    value = 0;
    for (int position = 8; position >= 0; position--) begin
      trial      = value + (1 << position);
      difference = input_level - real'(trial - 256) * LSB;
      if (difference > dead_band)
        value = trial;
      else if (difference >= -dead_band)
        return 9'(trial);
    end
    return 9'(value);
  endfunction

  // CONVERSION RECORDS
  // Slot 0 holds the conversion from the release of reset or the rise of SAMPLE
  // to the end of its last decision, slot 1 the decided one until DONE falls.
  typedef enum {IDLE, HOLD, TRACK, DECIDE, ENDED, LOADED, SHOWN} phase_t;

  typedef struct {
    phase_t     phase;
    int         number;
    bit         broken;
    real        released;
    real        track_start;
    real        track_end;
    real        ended;
    real        loaded;
    real        shown;
    real        input_level;
    real        dead_band;
    int         decisions;
    int         undecided;
    logic [8:0] expected;
    logic [1:0] step;              // GAIN at the edge where SAMPLE rose
  } conversion_t;

  localparam int CURRENT  = 0;
  localparam int FINISHED = 1;

  conversion_t slot [2];
  int  opened = 0;
  int  conversions = 0;
  int  failures = 0;
  int  unresolved_seen = 0;
  int  messages = 0;
  bit  carried = 1'b0;            // a fault seen in reset, owed to the next conversion
  bit  reported = 1'b0;           // checks still pending at $finish are dropped
  real code_changed = -1.0;
  int  step_conversions [4] = '{0, 0, 0, 0};
  int  step_changes = 0;
  bit  step_known = 1'b0;         // the last shown conversion followed without a reset
  logic [1:0] last_step;

  function automatic void complain(input int which, input string text);
    if (reported)
      return;
    if (messages < SHOWN_FAILURES) begin
      if (slot[which].phase == IDLE)
        $display("failure: at %0.3f ns, %s", $realtime, text);
      else
        $display("failure: conversion %0d at %0.3f ns, %s", slot[which].number, $realtime, text);
    end
    messages++;
    if (slot[which].phase == IDLE)
      carried = 1'b1;
    else
      slot[which].broken = 1'b1;
  endfunction

  function automatic void open_record(input phase_t phase);
    slot[CURRENT].phase     = phase;
    slot[CURRENT].number    = opened;
    slot[CURRENT].broken    = carried;
    slot[CURRENT].decisions = 0;
    slot[CURRENT].undecided = 0;
    carried = 1'b0;
    opened++;
  endfunction

  // A conversion counts once, however many rules it broke
  function automatic void close_record(input int which, input bit checked);
    if (checked || slot[which].broken) begin
      conversions++;
      if (slot[which].broken)
        failures++;
    end
    slot[which].phase = IDLE;
  endfunction

  function automatic bit near(input real time_value, input real target);
    return time_value > target - TOLERANCE && time_value < target + TOLERANCE;
  endfunction

  // RESET
  always @(negedge rst_n) begin
    if (slot[FINISHED].phase == SHOWN)
      close_record(FINISHED, 1'b1);
    else if (slot[FINISHED].phase != IDLE)
      close_record(FINISHED, 1'b0);
    if (slot[CURRENT].phase != IDLE)
      close_record(CURRENT, 1'b0);
  end

  always @(posedge rst_n) begin
    step_known = 1'b0;
    open_record(HOLD);
    slot[CURRENT].released = $realtime;
  end

  // SAMPLING STATE
  // In reset, in the hold after it and while SAMPLE is high every line of
  // both arrays must be 0, and CLKC must stay low outside the decisions.
  // SELL is 0 until the first step is taken and then the step's bit 0. In a
  // conversion at 0 or +3 dB array B's lines equal array A's at every
  // instant, and at +6 or +9 dB they stay in their sampling state.
  always @(clk or dp or dn or dpb or dnb or sell or sample or clkc or rst_n) begin
    #(SETTLE);
    if (!rst_n || slot[CURRENT].phase == HOLD) begin
      if (sample)
        complain(CURRENT, "SAMPLE is high in reset or in the hold after it");
      if (done)
        complain(CURRENT, "DONE is high in reset or in the hold after it");
    end
    if ((!rst_n || slot[CURRENT].phase == HOLD || sample) && (dp !== '0 || dn !== '0))
      complain(CURRENT, $sformatf("lines are not in their sampling state (DP %014b, DN %014b)", dp, dn));
    if ((!rst_n || slot[CURRENT].phase == HOLD || sample) && (dpb !== '0 || dnb !== '0))
      complain(CURRENT, $sformatf("array B's lines are not in their sampling state (DPB %014b, DNB %014b)",
                                  dpb, dnb));
    if (!rst_n || slot[CURRENT].phase == HOLD) begin
      if (sell !== 1'b0)
        complain(CURRENT, "SELL is not 0 in reset or in the hold after it");
    end else if (slot[CURRENT].phase inside {TRACK, DECIDE}) begin
      if (sell !== slot[CURRENT].step[0])
        complain(CURRENT, $sformatf("SELL is %b in a conversion at step %02b", sell, slot[CURRENT].step));
      if (slot[CURRENT].phase == DECIDE && slot[CURRENT].step[1] && (dpb !== '0 || dnb !== '0))
        complain(CURRENT, $sformatf("array B switched at step %02b (DPB %014b, DNB %014b)",
                                    slot[CURRENT].step, dpb, dnb));
      if (slot[CURRENT].phase == DECIDE && !slot[CURRENT].step[1] && (dpb !== dp || dnb !== dn))
        complain(CURRENT, $sformatf("array B's lines differ from array A's at step %02b (DPB %014b, DP %014b, DNB %014b, DN %014b)",
                                    slot[CURRENT].step, dpb, dp, dnb, dn));
    end
    if (clkc !== 1'b0 && (!rst_n || slot[CURRENT].phase != DECIDE))
      complain(CURRENT, "CLKC is high outside the decisions of a conversion");
  end

  // TRACK
  always @(posedge sample) begin
    if (!clk && near($realtime, last_fall)) begin
      if (slot[CURRENT].phase == DECIDE) begin
        if (slot[CURRENT].decisions != 9)
          complain(CURRENT, $sformatf("%0d CLKC pulses instead of 9", slot[CURRENT].decisions));
        if (!near($realtime - slot[CURRENT].track_end, 9.0 * PERIOD))
          complain(CURRENT, $sformatf("SAMPLE rose %0.3f ns after the track ended, not 9 cycles",
                                      $realtime - slot[CURRENT].track_end));
        if (slot[FINISHED].phase != IDLE) begin
          complain(FINISHED, "DONE never rose for this conversion");
          close_record(FINISHED, 1'b1);
        end
        slot[FINISHED]       = slot[CURRENT];
        slot[FINISHED].phase = ENDED;
        slot[FINISHED].ended = $realtime;
        open_record(TRACK);
      end else if (slot[CURRENT].phase == HOLD) begin
        if ($realtime - slot[CURRENT].released < PERIOD - TOLERANCE)
          complain(CURRENT, $sformatf("SAMPLE rose %0.3f ns after reset, less than a cycle",
                                      $realtime - slot[CURRENT].released));
        slot[CURRENT].phase = TRACK;
      end else begin
        complain(CURRENT, "SAMPLE rose outside the end of a conversion or a hold");
        if (slot[CURRENT].phase != IDLE)
          close_record(CURRENT, 1'b0);
        open_record(TRACK);
      end
    end else begin
      complain(CURRENT, "SAMPLE rose away from a falling clock edge");
      if (slot[CURRENT].phase != IDLE)
        close_record(CURRENT, 1'b0);
      open_record(TRACK);
    end
    slot[CURRENT].track_start = $realtime;
    slot[CURRENT].step        = gain;
  end

  // The front holds the input on this edge, so the expected code is fixed here
  always @(negedge sample) begin
    if (rst_n) begin
      if (slot[CURRENT].phase != TRACK)
        complain(CURRENT, "SAMPLE fell without a track");
      else if (!near($realtime - slot[CURRENT].track_start, 3.0 * PERIOD))
        complain(CURRENT, $sformatf("track of %0.3f ns instead of 3 cycles",
                                    $realtime - slot[CURRENT].track_start));
      if (clk || !near($realtime, last_fall))
        complain(CURRENT, "SAMPLE fell away from a falling clock edge");
      slot[CURRENT].phase       = DECIDE;
      slot[CURRENT].track_end   = $realtime;
      slot[CURRENT].input_level = level;
      slot[CURRENT].dead_band   = u_front.v_unresolved;
      slot[CURRENT].expected    = ideal_code(level, u_front.v_unresolved);
    end
  end

  // DECISIONS
  // A decision is one CLKC pulse, which must be a whole CLK high phase. It is
  // undecided when neither output rose.
  bit  deciding = 1'b0;
  bit  resolved = 1'b0;
  real clkc_rise = -1.0;

  always @(posedge clkc) begin
    clkc_rise = $realtime;
    deciding  = 1'b0;
    if (!clk || !near($realtime, last_rise))
      complain(CURRENT, "CLKC rose away from a rising clock edge");
    if (rst_n) begin
      if (slot[CURRENT].phase != DECIDE)
        complain(CURRENT, "a CLKC pulse outside a conversion");
      else begin
        slot[CURRENT].decisions++;
        if (slot[CURRENT].decisions == 1 && !near($realtime - slot[CURRENT].track_end, HALF_PERIOD))
          complain(CURRENT, "the first CLKC pulse does not follow the track by half a cycle");
        if (slot[CURRENT].decisions > 9)
          complain(CURRENT, $sformatf("CLKC pulse %0d in one conversion", slot[CURRENT].decisions));
        deciding = 1'b1;
        resolved = 1'b0;
      end
    end
  end

  always @(posedge decided_p or posedge decided_n)
    resolved = 1'b1;

  // A pulse that reset cuts short is no runt, since CLKC must be low in reset
  always @(negedge clkc) begin
    if (rst_n && (clk || !near($realtime, last_fall) || !near($realtime - clkc_rise, HALF_PERIOD)))
      complain(CURRENT, $sformatf("CLKC pulse of %0.3f ns, not a whole CLK high phase",
                                  $realtime - clkc_rise));
    if (deciding && rst_n && !resolved && slot[CURRENT].phase == DECIDE)
      slot[CURRENT].undecided++;
    deciding = 1'b0;
  end

  // CODE AND DONE
  // CODE loads at the falling edge a cycle after SAMPLE rises and must not
  // change at any other time out of reset. A code equal to the last one
  // shows no load, so its value is judged at DONE's rise.
  always @(negedge clk) begin
    if (slot[FINISHED].phase == ENDED && near($realtime, slot[FINISHED].ended + PERIOD)) begin
      slot[FINISHED].phase  = LOADED;
      slot[FINISHED].loaded = $realtime;
    end
  end

  always @(code) begin
    if (rst_n) begin
      if (!(slot[FINISHED].phase inside {ENDED, LOADED}
            && near($realtime, slot[FINISHED].ended + PERIOD)))
        complain(FINISHED, "CODE changed away from the falling edge a cycle after SAMPLE rose");
      if (done)
        complain(FINISHED, "CODE changed while DONE was high");
    end
    code_changed = $realtime;
  end

  always @(gainq) begin
    if (rst_n) begin
      if (!(slot[FINISHED].phase inside {ENDED, LOADED}
            && near($realtime, slot[FINISHED].ended + PERIOD)))
        complain(FINISHED, "GAINQ changed away from the falling edge a cycle after SAMPLE rose");
      if (done)
        complain(FINISHED, "GAINQ changed while DONE was high");
    end
    code_changed = $realtime;
  end

  always @(posedge done) begin
    if (slot[FINISHED].phase != LOADED)
      complain(CURRENT, "DONE rose with no conversion loaded");
    else begin
      slot[FINISHED].phase = SHOWN;
      slot[FINISHED].shown = $realtime;
      if (!near($realtime - slot[FINISHED].loaded, HALF_PERIOD))
        complain(FINISHED, $sformatf("DONE rose %0.3f ns after the code load, not half a cycle",
                                     $realtime - slot[FINISHED].loaded));
      if ($realtime - code_changed < HALF_PERIOD - TOLERANCE)
        complain(FINISHED, $sformatf("CODE changed %0.3f ns before DONE rose, under half a cycle",
                                     $realtime - code_changed));
      if (code !== slot[FINISHED].expected)
        complain(FINISHED, $sformatf("code %0d for %0.6f V (dead band %0.6f V), expected %0d",
                                     code, slot[FINISHED].input_level, slot[FINISHED].dead_band,
                                     slot[FINISHED].expected));
      if (gainq !== slot[FINISHED].step)
        complain(FINISHED, $sformatf("GAINQ %02b for a conversion at step %02b", gainq, slot[FINISHED].step));
      if (slot[FINISHED].undecided > 0)
        unresolved_seen++;
      step_conversions[slot[FINISHED].step]++;
      if (step_known && slot[FINISHED].step != last_step)
        step_changes++;
      last_step  = slot[FINISHED].step;
      step_known = 1'b1;
    end
  end

  always @(negedge done) begin
    if (rst_n && slot[FINISHED].phase == SHOWN) begin
      if (!near($realtime - slot[FINISHED].shown, PERIOD))
        complain(FINISHED, $sformatf("DONE high for %0.3f ns, not one cycle", $realtime - slot[FINISHED].shown));
      close_record(FINISHED, 1'b1);
    end
  end

  // WATCHDOG
  // A controller that stops converting ends the run with its failures counted
  int  idle_cycles = 0;
  bit  stalled = 1'b0;

  always @(posedge clk) begin
    if (!rst_n || done)
      idle_cycles = 0;
    else
      idle_cycles++;
    if (idle_cycles == STALL_CYCLES) begin
      complain(CURRENT, $sformatf("no DONE for %0d cycles", STALL_CYCLES));
      stalled = 1'b1;
      report();
    end
  end

  // ACTIVITY
  // Built in only for the controller's power run, which names the file
`ifdef ACTIVITY
  initial begin
    string path;
    if (!$value$plusargs("activity=%s", path))
      $fatal(1, "logic_bench: built for activity without +activity=PATH");
    $dumpfile(path);
    $dumpvars(0, u_ctrl);
  end
`endif

  // STIMULUS
  // xorshift64*, so the inputs do not depend on the simulator's own generator
  longint unsigned seed = 64'd88172645463325252;
  int issued = 0;
  int resets = 0;
  int unresolved_planned = 0;

  function automatic real uniform_from(ref longint unsigned state);
    state ^= state >> 12;
    state ^= state << 25;
    state ^= state >> 27;
    return real'((state * 64'h2545F4914F6CDD1D) >> 11) / 9007199254740992.0;
  endfunction

  function automatic real uniform();
    return uniform_from(seed);
  endfunction

  // Inputs at least 0.02 LSB from every threshold, up to 0.1 V past either end
  function automatic real random_level();
    real value, position;
    forever begin
      value    = -1.0 + 2.0 * uniform();
      position = value / LSB;
      if (position - $floor(position) > 0.02 && $ceil(position) - position > 0.02)
        return value;
    end
  endfunction

  // Half-integer codes
  function automatic real between_thresholds();
    return (real'(int'($floor(uniform() * 511.0)) - 256) + 0.5) * LSB;
  endfunction

  // Sets the input and the dead band of the conversion whose track begins now
  task automatic convert(input real value, input real dead_band);
    @(posedge sample);
    level = value;
    u_front.v_unresolved = dead_band;
    issued++;
  endtask

  // RANGE STEPS
  // GAIN moves after a random rising edge, about once a conversion, from a
  // generator of its own, so the input sequence above is unchanged and a
  // change lands in every cycle of a conversion over the run.
  longint unsigned gain_seed = 64'd2463534242;

  always @(posedge clk) begin
    if (uniform_from(gain_seed) < 1.0 / 12.0) begin
      #(GAIN_DELAY);
      gain = 2'(int'($floor(uniform_from(gain_seed) * 4.0)));
    end
  end

  real ends [12] = '{-0.9, -0.9 + 0.5 * LSB, -0.9 + 1.5 * LSB, -0.95, -1.8,
                   0.9, 0.9 - 0.5 * LSB, 0.9 - 1.5 * LSB, 0.95, 1.8,
                   0.5 * LSB, -0.5 * LSB};

  initial begin
    int weight, threshold;
    real offset, release_delay;

    #(5.0) rst_n = 1'b1;

    // RANGE ENDS
    foreach (ends[k])
      convert(ends[k], 0.0);

    // RANDOM INPUTS
    repeat (RANDOM_CONVERSIONS)
      convert(random_level(), 0.0);

    // UNRESOLVED DECISIONS
    // Mid-scale is exactly on the first threshold with nothing switched, so
    // the first decision sees zero. For each decision k an input a quarter
    // LSB from one of its thresholds, inside a 0.4 LSB dead band, leaves
    // decision k undecided while every earlier one sees at least 0.75 LSB.
    convert(0.0, 0.0);
    unresolved_planned++;
    convert(between_thresholds(), 0.0);
    for (int decision = 1; decision <= 9; decision++) begin
      weight = 1 << (9 - decision);
      for (int trial = 0; trial < 4; trial++) begin
        threshold = weight * (1 + 2 * int'($floor(uniform() * real'(256 / weight))));
        offset    = trial % 2 == 0 ? 0.25 : -0.25;
        convert((real'(threshold - 256) + offset) * LSB, 0.4 * LSB);
        unresolved_planned++;
        convert(between_thresholds(), 0.4 * LSB);
      end
    end

    // RESET IN EVERY CYCLE
    // Reset falls a quarter cycle into each phase of cycles 0 to 11 of a
    // conversion, counted from DONE's rise, and lasts 0.4 to 2.6 cycles so
    // that it ends in either phase. The next conversions must be right.
    for (int cycle = 0; cycle < 12; cycle++) begin
      for (int phase = 0; phase < 2; phase++) begin
        convert(random_level(), 0.0);
        @(posedge done);
        #(PERIOD * (real'(cycle) + (phase == 0 ? 0.25 : 0.75)));
        rst_n = 1'b0;
        resets++;
        release_delay = PERIOD * (0.4 + 0.55 * real'((2 * cycle + phase) % 5));
        #(release_delay);
        rst_n = 1'b1;
        repeat (3)
          convert(random_level(), 0.0);
      end
    end

    @(posedge sample);
    @(negedge done);
    #(PERIOD);
    report();
  end

  // REPORT
  function automatic void report();
    if (reported)
      return;
    for (int which = 0; which < 2; which++)
      if (slot[which].phase != IDLE && slot[which].broken)
        close_record(which, 1'b0);
    if (carried) begin
      failures++;
      carried = 1'b0;
    end
    // a run that checked less than it issued is not a pass
    if (!stalled && conversions < issued - resets) begin
      $display("failure: %0d conversions checked of %0d issued", conversions, issued - resets);
      failures++;
    end
    if (!stalled && unresolved_seen != unresolved_planned) begin
      $display("failure: %0d conversions had an undecided decision, %0d were planned",
               unresolved_seen, unresolved_planned);
      failures++;
    end
    for (int step = 0; step < 4; step++)
      if (!stalled && step_conversions[step] < MINIMUM_PER_STEP) begin
        $display("failure: %0d conversions at step %02b, fewer than %0d", step_conversions[step],
                 2'(step), MINIMUM_PER_STEP);
        failures++;
      end
    if (!stalled && step_changes < MINIMUM_CHANGES) begin
      $display("failure: %0d changes of step between conversions, fewer than %0d", step_changes,
               MINIMUM_CHANGES);
      failures++;
    end
    $display("failures = %0d", failures);
    $display("conversions = %0d", conversions);
    reported = 1'b1;
    $finish;
  endfunction

endmodule
