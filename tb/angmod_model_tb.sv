//------------------------------------------------------------------------------
// angmod_model_tb.sv    Sine or DC run of the loop model
//------------------------------------------------------------------------------

`timescale 1ns / 1fs

module angmod_model_tb;

  localparam real PERIOD_NS = 976.5625;
  localparam real TWO_PI    = 6.283185307179586;

  //---------------------------------------------------------------- options

  string  mode      = "sine";
  string  out_path  = "bits.txt";
  real    amplitude = 0.5;       // FS
  real    tone_bin  = 37.0;      // cycles over the FFT length
  integer length    = 65536;     // FFT length that sets the tone frequency
  real    level     = 0.0;       // DC input (FS)
  integer settle    = 1024;
  integer record    = 65536;

  //---------------------------------------------------------------- model

  logic clk = 1'b0;
  real  xin = 0.0;
  logic bit_out;

  angmod_model dut (
    .clk     (clk),
    .xin     (xin),
    .bit_out (bit_out)
  );

  always #(PERIOD_NS / 2.0) clk = ~clk;

  //---------------------------------------------------------------- run

  integer file;
  integer cycle;
  integer rows;

  initial begin
    void'($value$plusargs("mode=%s", mode));
    void'($value$plusargs("out=%s", out_path));
    void'($value$plusargs("amplitude=%g", amplitude));
    void'($value$plusargs("bin=%g", tone_bin));
    void'($value$plusargs("length=%d", length));
    void'($value$plusargs("dc=%g", level));
    void'($value$plusargs("settle=%d", settle));
    void'($value$plusargs("record=%d", record));
    if (mode != "sine" && mode != "dc")
      $fatal(1, "angmod_model_tb: mode must be sine or dc, not '%s'", mode);
    if (record < 1 || settle < 0 || length < 1)
      $fatal(1, "angmod_model_tb: settle, record and length must be positive");

    file = $fopen(out_path, "w");
    if (file == 0)
      $fatal(1, "angmod_model_tb: cannot write '%s'", out_path);
    if (mode == "sine")
      $fwrite(file, "bit\n");
    else
      $fwrite(file, "bit state_v\n");

    // DC runs write one more row, whose state closes the last counted bit.
    rows = (mode == "dc") ? record + 1 : record;
    xin  = input_at(0);
    for (cycle = 0; cycle < settle + rows; cycle = cycle + 1) begin
      @(posedge clk);
      xin = input_at(cycle - settle);
      @(negedge clk);
      if (cycle >= settle) begin
        if (mode == "sine")
          $fwrite(file, "%0d\n", bit_out);
        else
          $fwrite(file, "%0d %.9e\n", bit_out, dut.state_at_decision);
      end
    end
    $fclose(file);
    $display("angmod_model_tb: %0d rows written to %s", rows, out_path);
    $finish;
  end

  // Sample n of the input; the settling cycles continue the same sine.
  function automatic real input_at(input integer n);
    if (mode == "dc")
      return level;
    return amplitude * $sin(TWO_PI * tone_bin * n / length);
  endfunction

endmodule
