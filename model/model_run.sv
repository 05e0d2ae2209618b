// Converts a list of DC levels or a sine through the sar9 model and writes one code a line.

module model_run;

  // 240 MHz, 12 cycles a conversion
  localparam real HALF_PERIOD = 2.083333;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [8:0] code;
  logic       done;
  logic [1:0] gain = 2'b00;
  logic [1:0] gainq;
  real        level = 0.0;
  real        amplitude = 0.0;
  real        frequency = 0.0;
  real        phase = 0.0;

  sar9_model u_model (
    .clk       (clk),
    .rst_n     (rst_n),
    .gain      (gain),
    .level     (level),
    .amplitude (amplitude),
    .frequency (frequency),
    .phase     (phase),
    .code      (code),
    .done      (done),
    .gainq     (gainq)
  );

  always #(HALF_PERIOD) clk = ~clk;

  // STIMULUS
  // +levels=FILE gives one differential input a conversion. +sine=COUNT with
  // +amplitude= and +cycles= converts COUNT samples of a sine instead, its
  // frequency set from the simulated clock so that the record is coherent.
  // +gain= holds one gain step for the whole run.
  real   levels [$];
  real   cycles;
  int    conversions;
  int    output_file;
  string path;

  task automatic read_levels(input string name);
    int    file, line;
    string text;
    real   value;
    file = $fopen(name, "r");
    if (file == 0)
      $fatal(1, "model_run: no level file %s", name);
    line = 0;
    while ($fgets(text, file) > 0) begin
      line++;
      if ($sscanf(text, "%f", value) != 1)
        $fatal(1, "model_run: %s line %0d is not a number: %s", name, line, text);
      levels.push_back(value);
    end
    $fclose(file);
    if (levels.size() == 0)
      $fatal(1, "model_run: %s holds no level", name);
  endtask

  int step;

  initial begin
    if ($value$plusargs("gain=%d", step)) begin
      if (step < 0 || step > 3)
        $fatal(1, "model_run: +gain=%0d is no gain step", step);
      gain = 2'(step);
    end
    if ($value$plusargs("params=%s", path))
      u_model.u_front.load(path);
    if ($value$plusargs("levels=%s", path)) begin
      read_levels(path);
      conversions = levels.size();
      level       = levels[0];
    end else if ($value$plusargs("sine=%d", conversions)) begin
      if (!$value$plusargs("amplitude=%f", amplitude) || !$value$plusargs("cycles=%f", cycles))
        $fatal(1, "model_run: +sine needs +amplitude and +cycles");
      frequency = cycles / (conversions * 24.0 * HALF_PERIOD * 1e-9);
      void'($value$plusargs("phase=%f", phase));
    end else
      $fatal(1, "model_run: give +levels=FILE or +sine=COUNT");
    if (!$value$plusargs("codes=%s", path))
      $fatal(1, "model_run: give +codes=FILE");
    output_file = $fopen(path, "w");
    if (output_file == 0)
      $fatal(1, "model_run: cannot write %s", path);
    if ($value$plusargs("vcd=%s", path)) begin
      $dumpfile(path);
      $dumpvars(0, model_run);
    end

    #(5.0) rst_n = 1'b1;
  end

  // RECORD
  // CODE is read on DONE's rise, and the next level is applied then, while
  // the following conversion is still tracking.
  int converted = 0;

  always @(posedge done) begin
    if (gainq !== gain)
      $fatal(1, "model_run: GAINQ is %b in a run at step %0d", gainq, gain);
    $fdisplay(output_file, "%0d", code);
    converted++;
    if (converted == conversions) begin
      $fclose(output_file);
      $finish;
    end
    if (levels.size() > 0)
      level = levels[converted];
  end

endmodule
