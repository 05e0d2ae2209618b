// Real-number model of sar9's sampler, split DAC and comparator, with parameters from block runs.

// IDEAL_B_SHARE is array B's share of each line pair in the ideal steps, before
// load() reads a block run. The controller's testbench sets it to zero.
module sar9_front #(
  parameter real IDEAL_B_SHARE = 0.97 / 1.97
) (
  input  logic        clkc,        // comparator clock, from the controller
  input  logic        sample,
  input  logic [14:1] dp,          // low in the sampling state, b halves inverted ahead of the drivers
  input  logic [14:1] dn,
  input  logic [14:1] dpb,         // array B, as array A's lines
  input  logic [14:1] dnb,
  input  logic        sell,        // VREFL on the drivers' rail
  input  real         level,       // differential input, V
  input  real         amplitude,   // differential sine, V peak
  input  real         frequency,   // Hz
  input  real         phase,       // rad
  output logic        outp,
  output logic        outn
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real PI        = 3.14159265358979;
  localparam real HALF_LSB  = 0.9 / 512.0;     // V, the input of the block run's decision time
  localparam real HIGH_TIME = 2.083333;        // ns of CLK high, while the bit latch is open
  localparam int  GRID      = 7;

  // PARAMETERS
  // Ideal values until load() reads a block-run file: binary steps, settled
  // lines, a clean sampler and a quiet comparator with no offset.
  real step_p [1:14];              // top-plate step of each line, from its sampling state, V
  real step_n [1:14];
  real stepb_p [1:14];             // the same for array B's lines
  real stepb_n [1:14];
  bit  low_reference;              // the block run's rail was VREFL
  real decide_grid [0:GRID-1];     // decision times of the settled tables, ns
  real settled_p [1:14][0:GRID-1]; // share of the step present at the next decision
  real settled_n [1:14][0:GRID-1];
  real sampler [0:7];              // held error on {1, v, v^2, v^3, s, v s, v^2 s, c}, v in V, s in V/ns, c in V/ns^2
  real ct_p, ct_n;                 // loaded top capacitance, F
  real temperature;                // C
  real offset;                     // comparator input offset, V
  real noise;                      // comparator input noise, V rms
  real t_decide;                   // ns, for a half-LSB input
  real tau;                        // ns, latch regeneration
  real v_unresolved;               // |input| that does not resolve before CLKC falls, V
  bit  noise_on;
  longint unsigned seed;

  // Line k's cap in units, and whether its plate starts at VREF
  function automatic int units(input int line);
    if (line <= 2)
      return line;
    return 2 ** ((line - 1) / 2);
  endfunction

  function automatic bit starts_high(input int line);
    return line <= 2 || line % 2 == 0;
  endfunction

  task automatic set_ideal(input real vref);
    for (int line = 1; line <= 14; line++) begin
      step_p[line]    = (starts_high(line) ? -1.0 : 1.0) * vref * units(line) / 256.0 * (1.0 - IDEAL_B_SHARE);
      step_n[line]    = step_p[line];
      stepb_p[line]   = (starts_high(line) ? -1.0 : 1.0) * vref * units(line) / 256.0 * IDEAL_B_SHARE;
      stepb_n[line]   = stepb_p[line];
      for (int index = 0; index < GRID; index++) begin
        settled_p[line][index] = 1.0;
        settled_n[line][index] = 1.0;
      end
    end
    for (int index = 0; index < GRID; index++)
      decide_grid[index] = 0.1 + 0.15 * index;
    foreach (sampler[k])
      sampler[k] = 0.0;
    ct_p         = 10.3e-12;
    ct_n         = 10.3e-12;
    low_reference = 1'b0;
    temperature  = 27.0;
    offset       = 0.0;
    noise        = 0.0;
    t_decide     = 0.4;
    tau          = 0.05;
    v_unresolved = 0.0;
  endtask

  initial begin
    set_ideal(0.9);
    noise_on = 1'b0;
    seed     = 64'd1;
  end

  // One "name value" pair a line, or "settled_p LINE POINT value" for the
  // tables. Every line must parse and every name must be known, and each
  // step and sampler term must appear, so a short file fails loudly.
  task automatic load(input string path);
    int    file, count, line, index, point;
    string text, name;
    real   value;
    bit    seen [1:14];
    bit    seen_b [1:14];
    bit    sampler_seen [0:7];

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "sar9_front: no parameter file %s", path);
    line = 0;
    while ($fgets(text, file) > 0) begin
      line++;
      if (text == "\n" || text == "")
        continue;
      void'($sscanf(text, "%s", name));
      if (name == "settled_p" || name == "settled_n") begin
        count = $sscanf(text, "%s %d %d %f", name, index, point, value);
        if (count != 4 || index < 1 || index > 14 || point < 0 || point >= GRID)
          $fatal(1, "sar9_front: %s line %0d does not parse: %s", path, line, text);
        if (name == "settled_p")
          settled_p[index][point] = value;
        else
          settled_n[index][point] = value;
        continue;
      end
      count = $sscanf(text, "%s %f", name, value);
      if (count != 2)
        $fatal(1, "sar9_front: %s line %0d does not parse: %s", path, line, text);
      if ($sscanf(name, "step_p_%d", index) == 1 && index >= 1 && index <= 14) begin
        step_p[index] = value;
        seen[index]   = 1'b1;
      end else if ($sscanf(name, "step_n_%d", index) == 1 && index >= 1 && index <= 14)
        step_n[index] = value;
      else if ($sscanf(name, "stepb_p_%d", index) == 1 && index >= 1 && index <= 14) begin
        stepb_p[index] = value;
        seen_b[index]  = 1'b1;
      end else if ($sscanf(name, "stepb_n_%d", index) == 1 && index >= 1 && index <= 14)
        stepb_n[index] = value;
      else if ($sscanf(name, "decide_grid_%d", point) == 1 && point >= 0 && point < GRID)
        decide_grid[point] = value * 1e9;
      else if ($sscanf(name, "sampler_%d", index) == 1 && index >= 0 && index <= 7) begin
        sampler[index]      = value;
        sampler_seen[index] = 1'b1;
      end
      else begin
        case (name)
          "ct_p_f":          ct_p = value;
          "ct_n_f":          ct_n = value;
          "temperature_c":   temperature = value;
          "offset_v":        offset = value;
          "noise_v":         noise = value;
          "t_decide_s":      t_decide = value * 1e9;
          "tau_s":           tau = value * 1e9;
          "v_unresolved_v":  v_unresolved = value;
          "noise_on":        noise_on = value != 0.0;
          "low_reference":   low_reference = value != 0.0;
          "seed":            seed = longint'(value);
          default: $fatal(1, "sar9_front: %s line %0d has unknown name %s", path, line, name);
        endcase
      end
    end
    $fclose(file);
    foreach (seen[k])
      if (!seen[k])
        $fatal(1, "sar9_front: %s has no step_p_%0d", path, k);
    foreach (seen_b[k])
      if (!seen_b[k])
        $fatal(1, "sar9_front: %s has no stepb_p_%0d", path, k);
    foreach (sampler_seen[k])
      if (!sampler_seen[k])
        $fatal(1, "sar9_front: %s has no sampler_%0d", path, k);
  endtask

  // RANDOM DRAWS
  // xorshift64* and Box-Muller, so a seed gives the same draws in any simulator
  function automatic real uniform();
    longint unsigned word;
    seed ^= seed >> 12;
    seed ^= seed << 25;
    seed ^= seed >> 27;
    word = (seed * 64'h2545F4914F6CDD1D) >> 11;
    return (real'(word) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gauss();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * PI * uniform());
  endfunction

  // SAMPLER
  // The switch opens on SAMPLE's fall. Its held error depends on the input,
  // its slope and its curvature, since Ron(v) C dv/dt and the tracking's loss
  // of amplitude are lost by a static transfer.
  real held;

  function automatic real sampler_error(input real v, input real s, input real c);
    return sampler[0] + sampler[1] * v + sampler[2] * v * v + sampler[3] * v * v * v
         + sampler[4] * s + sampler[5] * v * s + sampler[6] * v * v * s + sampler[7] * c;
  endfunction

  always @(negedge sample) begin
    real t, angle, omega, v, s, c, ktc;
    t     = $realtime * 1e-9;
    omega = 2.0 * PI * frequency;
    angle = omega * t + phase;
    v     = level + amplitude * $sin(angle);
    s     = amplitude * omega * $cos(angle) * 1e-9;
    c     = -amplitude * omega * omega * $sin(angle) * 1e-18;
    held  = v + sampler_error(v, s, c);
    if (noise_on) begin
      ktc  = $sqrt(BOLTZMANN * (temperature + 273.15) * (1.0 / ct_p + 1.0 / ct_n));
      held = held + ktc * gauss();
    end
  end

  // DAC
  // A line counts once it leaves its sampling state. One that moved since the
  // last decision counts with its settled share, which also holds the rail's
  // droop, read at the time that decision took. Array B's lines take the
  // shares of array A's, since the two move together wherever B switches.
  logic [14:1] fresh_p, fresh_n, freshb_p, freshb_n;
  logic [14:1] last_dp, last_dn, last_dpb, last_dnb;
  real         last_decide;

  function automatic real share(input real shares [0:GRID-1], input real decide);
    if (decide <= decide_grid[0])
      return shares[0];
    for (int index = 1; index < GRID; index++)
      if (decide <= decide_grid[index])
        return shares[index - 1] + (shares[index] - shares[index - 1])
             * (decide - decide_grid[index - 1]) / (decide_grid[index] - decide_grid[index - 1]);
    return shares[GRID - 1];
  endfunction

  function automatic real top_difference();
    real value;
    value = held;
    for (int line = 1; line <= 14; line++) begin
      if (dp[line])
        value += step_p[line] * (fresh_p[line] ? share(settled_p[line], last_decide) : 1.0);
      if (dn[line])
        value -= step_n[line] * (fresh_n[line] ? share(settled_n[line], last_decide) : 1.0);
      if (dpb[line])
        value += stepb_p[line] * (freshb_p[line] ? share(settled_p[line], last_decide) : 1.0);
      if (dnb[line])
        value -= stepb_n[line] * (freshb_n[line] ? share(settled_n[line], last_decide) : 1.0);
    end
    return value;
  endfunction

  initial begin
    fresh_p     = '0;
    fresh_n     = '0;
    freshb_p    = '0;
    freshb_n    = '0;
    last_dp     = '0;
    last_dn     = '0;
    last_dpb    = '0;
    last_dnb    = '0;
    last_decide = 0.0;
  end

  always @(dp or dn or dpb or dnb) begin
    fresh_p  = fresh_p | (dp ^ last_dp);
    fresh_n  = fresh_n | (dn ^ last_dn);
    freshb_p = freshb_p | (dpb ^ last_dpb);
    freshb_n = freshb_n | (dnb ^ last_dnb);
    last_dp  = dp;
    last_dn  = dn;
    last_dpb = dpb;
    last_dnb = dnb;
  end

  // COMPARATOR
  // Decides at CLKC's rise, later for a smaller input as the latch
  // regenerates, and returns to zero when CLKC falls. An input inside
  // v_unresolved, or one that would take past the high phase, raises neither
  // output, as a latch still balanced when the bit latch closes would.
  real  input_difference;

  initial begin
    outp = 1'b0;
    outn = 1'b0;
  end

  // The steps are those of the block run's rail, so a conversion on the
  // other reference has no parameters here
  always @(posedge clkc) begin
    real decided, magnitude, delay;
    if (sell !== low_reference)
      $fatal(1, "sar9_front: SELL is %b in a conversion whose parameters are for %s", sell,
             low_reference ? "VREFL" : "VREF");
    input_difference = top_difference();
    fresh_p  = '0;
    fresh_n  = '0;
    freshb_p = '0;
    freshb_n = '0;
    decided = input_difference - offset;
    if (noise_on)
      decided += noise * gauss();
    magnitude = decided < 0.0 ? -decided : decided;
    if (magnitude <= v_unresolved || magnitude < 1e-30)
      delay = HIGH_TIME;
    else
      delay = t_decide + tau * $ln(HALF_LSB / magnitude);
    if (delay < decide_grid[0])
      delay = decide_grid[0];
    last_decide = delay;
    if (delay < HIGH_TIME) begin
      #(delay);
      if (clkc && decided > 0.0)
        outp = 1'b1;
      else if (clkc && decided < 0.0)
        outn = 1'b1;
    end
  end

  always @(negedge clkc) begin
    outp = 1'b0;
    outn = 1'b0;
  end

endmodule
