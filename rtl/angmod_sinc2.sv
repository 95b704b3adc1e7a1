//------------------------------------------------------------------------------
// angmod_sinc2.sv    Sinc2 decimator by 256 for the bitstream
//------------------------------------------------------------------------------

module angmod_sinc2 (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        bit_in,
  output logic [16:0] word,
  output logic        valid
);

  logic [16:0] integral1;
  logic [16:0] integral2;
  logic [16:0] integral2_next;
  logic [7:0]  phase;
  logic        last_phase;
  logic        strobe;
  logic        primed;
  logic        copy_clk;
  logic        word_clk;
  logic [16:0] integral2_copy;
  logic [16:0] integral2_last;
  logic [16:0] comb1_last;
  logic [16:0] comb1;
  logic [16:0] comb2;

  // Integrators at the modulator rate
  // Both wrap modulo 2^17. The combs undo the wrap because a word never
  // exceeds 65536.
  assign integral2_next = integral2 + integral1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      integral1 <= '0;
      integral2 <= '0;
    end else begin
      integral1 <= integral1 + {16'd0, bit_in};
      integral2 <= integral2_next;
    end

  // Decimation strobe
  // The strobe is registered, so the first one follows the 256th edge after
  // reset and the second word's window starts at the first registered bit.
  assign last_phase = (phase == 8'd255);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase  <= '0;
      strobe <= 1'b0;
    end else begin
      phase  <= phase + 8'd1;
      strobe <= last_phase;
    end

  // Clock gates
  angmod_clock_gate copy_gate (
    .clk       (clk),
    .enable    (last_phase),
    .gated_clk (copy_clk)
  );

  angmod_clock_gate word_gate (
    .clk       (clk),
    .enable    (strobe),
    .gated_clk (word_clk)
  );

  // Copy of the second integral
  // It loads one edge ahead of the strobe with the integrator's next value,
  // which is what the integrator holds when the strobe is high. The combs
  // then read a value that changes once a word.
  always_ff @(posedge copy_clk or negedge rst_n)
    if (!rst_n)
      integral2_copy <= '0;
    else
      integral2_copy <= integral2_next;

  // Combs at the output rate
  assign comb1 = integral2_copy - integral2_last;
  assign comb2 = comb1 - comb1_last;

  // The first strobe sees half a window, so no word is given for it.
  always_ff @(posedge word_clk or negedge rst_n)
    if (!rst_n) begin
      integral2_last <= '0;
      comb1_last     <= '0;
      primed         <= 1'b0;
      word           <= '0;
    end else begin
      integral2_last <= integral2_copy;
      comb1_last     <= comb1;
      primed         <= 1'b1;
      if (primed)
        word <= comb2;
    end

  // Valid on the free-running clock
  // A gated register would only ever load valid with 1.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      valid <= 1'b0;
    else
      valid <= strobe & primed;

endmodule
