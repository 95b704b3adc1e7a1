//------------------------------------------------------------------------------
// angmod_sinc2_tb.sv    Self-checking decimator bench around the model
//------------------------------------------------------------------------------

`timescale 1ns / 1ps

module angmod_sinc2_tb;

  localparam real PERIOD      = 976.5625;
  localparam int  RATIO       = 256;
  localparam int  TAPS        = 2 * RATIO - 1;
  localparam int  STROBES     = 14;

  // A full-window word of a first-order loop is off its input by half the
  // change of the integrator state over each of the 256 boxcars that make the
  // triangle, so by less than 256 counts while the state spans under 2 FS.
  // Two words of one input then differ by less than 512 counts, and a word
  // over half a window is off by at least 1600 counts at -0.9 FS.
  localparam int  FIRST_WORD_TOLERANCE = 512;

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

  //---------------------------------------------------------------- bit history

  // Edge 1 is the first rising edge after reset is released. Each edge stores
  // the bit as the decimator registers it, before the model updates it.
  int          edge_count = 0;
  logic        history [0:1023];
  int          failures = 0;
  int          words = 0;
  logic [16:0] first_word;
  logic [16:0] last_word;
  logic        have_first;

  function automatic int triangle_sum(int newest);
    int sum = 0;
    for (int k = 0; k < TAPS; k++) begin
      int weight = (k < RATIO) ? k + 1 : TAPS - k;
      sum += weight * int'(history[(newest - k) & 1023]);
    end
    return sum;
  endfunction

  // A word loaded at edge 256*k + 1 covers the bits of edges 256*(k-2) + 1 to
  // 256*k - 1, and valid is seen high at the edge after it loads.
  always @(posedge clk) begin
    if (!rst_n) begin
      edge_count = 0;
    end else begin
      logic expect_valid;
      edge_count++;
      history[edge_count & 1023] = bit_line;
      expect_valid = (edge_count % RATIO == 2) && (edge_count >= 2 * RATIO + 2);

      if (valid !== expect_valid) begin
        failures++;
        $display("FAIL valid = %b at edge %0d, xin = %f", valid, edge_count, xin);
      end

      if (valid === 1'b1) begin
        int newest;
        int expected;
        newest = edge_count - 3;
        words++;
        if (newest - TAPS + 1 < 1) begin
          failures++;
          $display("FAIL word at edge %0d reaches before reset", edge_count);
        end else begin
          expected = triangle_sum(newest);
          if (word !== 17'(expected)) begin
            failures++;
            $display("FAIL word %0d, triangle %0d at edge %0d, xin = %f",
                     word, expected, edge_count, xin);
          end
        end
        if (!have_first) begin
          first_word = word;
          have_first = 1'b1;
        end
        last_word = word;
      end
    end
  end

  //---------------------------------------------------------------- stimulus

  task automatic restart();
    next_cycle();
    rst_n = 1'b0;
    have_first = 1'b0;
    repeat (3) next_cycle();
    rst_n = 1'b1;
  endtask

  task automatic run_constant(real level);
    int count_before;
    xin = level;
    restart();
    count_before = words;
    repeat (STROBES * RATIO + 2) next_cycle();

    if (words - count_before != STROBES - 1) begin
      failures++;
      $display("FAIL %0d words for %0d strobes at xin = %f",
               words - count_before, STROBES, level);
    end

    if (!have_first) begin
      failures++;
      $display("FAIL no valid word at xin = %f", level);
    end else if (first_word > last_word + FIRST_WORD_TOLERANCE ||
                 last_word > first_word + FIRST_WORD_TOLERANCE) begin
      failures++;
      $display("FAIL first word %0d, final %0d at xin = %f",
               first_word, last_word, level);
    end else begin
      $display("xin = %9.5f  first word %5d  final %5d", level, first_word, last_word);
    end
  endtask

  // Slow sine, 0.85 FS at 40 Hz, one period over 100 words
  task automatic run_sine();
    int count_before;
    restart();
    count_before = words;
    for (int n = 0; n < 100 * RATIO + 2; n++) begin
      xin = 0.85 * $sin(2.0 * 3.14159265358979 * 40.0e-9 * PERIOD * n);
      next_cycle();
    end
    if (words - count_before != 99) begin
      failures++;
      $display("FAIL %0d words in the sine run", words - count_before);
    end
  endtask

  real levels [9] = '{-0.9, -0.6, -0.3, -0.05, 0.0, 0.00025, 0.3, 0.6, 0.9};

  initial begin
    foreach (levels[i])
      run_constant(levels[i]);
    run_sine();

    $display("words = %0d", words);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
