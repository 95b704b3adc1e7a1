//------------------------------------------------------------------------------
// angmod_sinc2_reset_tb.sv    Unknown decimator outputs after reset
//------------------------------------------------------------------------------

`timescale 1ns / 1ps

module angmod_sinc2_reset_tb;

  localparam real PERIOD  = 976.5625;
  localparam int  RATIO   = 256;
  localparam int  STROBES = 6;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  real         xin = 0.3;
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

  // Every output bit is sampled in the middle of each cycle, from the first
  // cycle after release, over several strobes.
  int unknown_outputs = 0;
  int samples = 0;
  int valid_pulses = 0;

  initial begin
    logic [17:0] outputs;

    repeat (4) next_cycle();
    rst_n = 1'b1;

    repeat (STROBES * RATIO + 2) begin
      next_cycle();
      outputs = {valid, word};
      samples++;
      if (valid === 1'b1)
        valid_pulses++;
      foreach (outputs[i])
        if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
          if (unknown_outputs < 10)
            $display("unknown output bit %0d at cycle %0d", i, samples);
          unknown_outputs++;
        end
    end

    $display("samples = %0d", samples);
    $display("valid_pulses = %0d", valid_pulses);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
