//------------------------------------------------------------------------------
// angmod_sinc2_power_tb.sv    Decimator activity for the power report
//------------------------------------------------------------------------------
// Usage: vvp -n IMAGE +xin=LEVEL +vcd=FILE [+words=N]

`timescale 1ns / 1ps

module angmod_sinc2_power_tb;

  localparam real PERIOD = 976.5625;
  localparam int  RATIO  = 256;

  // Activity is recorded from the third strobe, once every register holds a
  // full window, over a whole number of words.
  localparam int  SETTLE = 3 * RATIO;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  real         xin = 0.0;
  logic        bit_line;
  logic [16:0] word;
  logic        valid;

  always #(PERIOD / 2.0) clk = ~clk;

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

  // Word check
  // A netlist that does not decimate would make the activity meaningless, so
  // every recorded word must lie within 256 counts of 32768 (1 + x), and one
  // word is expected for each 256 recorded clocks.
  logic recording = 1'b0;
  int   words = 0;
  int   word_errors = 0;
  real  ideal;

  always @(posedge clk)
    if (recording && valid === 1'b1) begin
      words++;
      if ($isunknown(word) || word > ideal + 256.0 || word < ideal - 256.0) begin
        word_errors++;
        $display("word %0d off the ideal %0.1f", word, ideal);
      end
    end

  initial begin
    string path;
    int    count;
    real   level;

    if (!$value$plusargs("vcd=%s", path))
      $fatal(1, "no +vcd=FILE");
    if (!$value$plusargs("xin=%f", level))
      $fatal(1, "no +xin=LEVEL");
    if (!$value$plusargs("words=%d", count))
      count = 16;
    xin = level;
    ideal = 32768.0 * (1.0 + level);

    repeat (4) next_cycle();
    rst_n = 1'b1;
    repeat (SETTLE) next_cycle();

    $dumpfile(path);
    $dumpvars(0, dut);
    recording = 1'b1;
    repeat (count * RATIO) next_cycle();
    $dumpflush;

    if (words != count) begin
      word_errors++;
      $display("%0d words in %0d strobes", words, count);
    end
    $display("words = %0d", words);
    $display("word_errors = %0d", word_errors);
    $finish;
  end

endmodule
