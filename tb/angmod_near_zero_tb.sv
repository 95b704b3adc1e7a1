//------------------------------------------------------------------------------
// angmod_near_zero_tb.sv    Worst decimated word over a DC sweep
//------------------------------------------------------------------------------
// Usage: iverilog -g2012 -s angmod_near_zero_tb -o nz.vvp rtl/angmod_clock_gate.sv
//        rtl/angmod_sinc2.sv model/angmod_model.sv tb/angmod_near_zero_tb.sv
//        && vvp -n nz.vvp
//        +params=FILE +seed=N [+words=N]

`timescale 1ns / 1ps

module angmod_near_zero_tb;

  localparam real PERIOD = 976.5625;
  localparam int  RATIO  = 256;
  localparam real LSB    = 64.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  real         xin = 0.0;
  logic        bit_line;
  logic [16:0] word;
  logic        valid;

  always #(PERIOD / 2.0) clk = ~clk;

  // Stimulus moves a quarter period after the rising edge, clear of both
  // edges, because the model samples its input on the falling one.
  task automatic next_cycle();
    @(posedge clk);
    #(PERIOD / 4.0);
  endtask

  angmod_model model (
    .clk     (clk),
    .xin     (xin),
    .bit_out (bit_line)
  );

  angmod_sinc2 dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .bit_in (bit_line),
    .word   (word),
    .valid  (valid)
  );

  //---------------------------------------------------------------- state range

  // The comparator's input at each decision, dither included, against the
  // levels at which the loop testbench reads the OTA's gain
  real state_peak = 0.0;

  always @(posedge clk)
    #1 if ((model.state_at_decision > state_peak) || (-model.state_at_decision > state_peak))
      state_peak = (model.state_at_decision > 0.0) ? model.state_at_decision
                                                   : -model.state_at_decision;

  //---------------------------------------------------------------- word errors

  int  words_per_input = 48;
  int  judging = 1;
  int  words = 0;
  real worst = -1.0;
  real worst_input = 0.0;
  real worst_word = 0.0;

  always @(posedge clk)
    if (rst_n && valid === 1'b1 && judging) begin
      real error;
      error = real'(word) - 32768.0 * (1.0 + xin);
      if (error < 0.0)
        error = -error;
      if (error > worst) begin
        worst       = error;
        worst_input = xin;
        worst_word  = real'(word);
      end
      words++;
    end

  // Each input restarts the decimator and runs until the given number of
  // words, so every valid word has its whole window at that input.
  task automatic run_level(real level, int count);
    int count_before;
    next_cycle();
    xin = level;
    rst_n = 1'b0;
    repeat (2) next_cycle();
    rst_n = 1'b1;
    count_before = words;
    repeat ((count + 1) * RATIO + 2) next_cycle();
    if (judging && words - count_before != count) begin
      $display("ERROR %0d words at xin = %f, %0d expected",
               words - count_before, level, count);
      $fatal(1);
    end
  endtask

  //---------------------------------------------------------------- sweep

  // Steps of 0.05 FS across the range, and of 2.5e-4 FS within 0.01 FS of
  // 0, ±1/4, ±1/3 and ±1/2 FS, where a first-order loop idles. Inputs rise
  // so that each starts near the last one.
  localparam int  CENTRES  = 7;
  localparam real FINE     = 2.5e-4;
  localparam int  FINE_RUN = 40;

  real centres [CENTRES] = '{-0.5, -1.0 / 3.0, -0.25, 0.0, 0.25, 1.0 / 3.0, 0.5};
  int  inputs = 0;

  task automatic run_fine(real centre);
    for (int k = -FINE_RUN; k <= FINE_RUN; k++) begin
      run_level(centre + FINE * k, words_per_input);
      inputs++;
    end
  endtask

  task automatic run_sweep();
    int  next = 0;
    real level;
    for (int j = -18; j <= 18; j++) begin
      level = 0.05 * j;
      while (next < CENTRES && centres[next] + FINE * FINE_RUN < level - 1e-9) begin
        run_fine(centres[next]);
        next++;
      end
      if (next < CENTRES && level >= centres[next] - FINE * FINE_RUN - 1e-9)
        continue;
      run_level(level, words_per_input);
      inputs++;
    end
    while (next < CENTRES) begin
      run_fine(centres[next]);
      next++;
    end
  endtask

  //---------------------------------------------------------------- comparator offset

  // The state centres on the comparator's threshold, so the coarse sweep is
  // repeated with the offset at the specification's three-sigma bound each
  // way. Only the state is read, over a few words a level.
  localparam real OFFSET_BOUND = 0.030;
  localparam int  OFFSET_WORDS = 8;

  real state_peak_nominal;
  real state_peak_plus;
  real state_peak_minus;

  task automatic run_offset(real offset, output real peak);
    model.offset_v = offset;
    state_peak = 0.0;
    for (int j = -18; j <= 18; j++)
      run_level(0.05 * j, OFFSET_WORDS);
    peak = state_peak;
  endtask

  initial begin
    real largest;
    void'($value$plusargs("words=%d", words_per_input));

    run_sweep();
    state_peak_nominal = state_peak;

    judging = 0;
    run_offset(OFFSET_BOUND, state_peak_plus);
    run_offset(-OFFSET_BOUND, state_peak_minus);
    largest = state_peak_nominal;
    if (state_peak_plus > largest)
      largest = state_peak_plus;
    if (state_peak_minus > largest)
      largest = state_peak_minus;

    $display("inputs = %0d", inputs);
    $display("words = %0d", words);
    $display("near_zero_counts = %0.1f", worst);
    $display("near_zero_input = %0.5f", worst_input);
    $display("near_zero_word = %0.0f", worst_word);
    $display("near_zero_lsb = %0.3f", worst / LSB);
    $display("state_peak_nominal_v = %0.4f", state_peak_nominal);
    $display("state_peak_plus_v = %0.4f", state_peak_plus);
    $display("state_peak_minus_v = %0.4f", state_peak_minus);
    $display("state_peak_v = %0.4f", largest);
    $finish;
  end

endmodule
