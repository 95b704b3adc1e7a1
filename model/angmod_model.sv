//------------------------------------------------------------------------------
// angmod_model.sv    Real-number model of the first-order loop
//------------------------------------------------------------------------------

`timescale 1ns / 1ps

module angmod_model (
  input  logic clk,
  input  real  xin,
  output logic bit_out
);

  //---------------------------------------------------------------- constants

  localparam real FULL_SCALE_V = 0.9;
  localparam real TWO_PI       = 6.283185307179586;

  //---------------------------------------------------------------- parameters

  // Defaults give the ideal loop.
  real vref_v        = 0.9;
  real cap_ratio     = 0.25;
  real dc_gain_db    = 0.0;       // 0 means infinite gain
  real slew_v_per_s  = 0.0;       // 0 means no slewing limit
  real tau_s         = 0.0;
  real phase_s       = 450e-9;
  real tau_sample_s  = 0.0;
  real sample_s      = 450e-9;
  real swing_v       = 0.0;       // 0 means no clamp
  real noise_ktc_v   = 0.0;
  real noise_ota_v   = 0.0;
  real offset_v      = 0.0;
  real hysteresis_v  = 0.0;
  real dither_period = 0.0;
  real dither_step_v = 0.0;
  real kick_ratio    = 0.43;

  integer seed = 1;

  //---------------------------------------------------------------- loop state

  real    state             = 0.0;   // differential OTA output (V), dither included
  real    state_at_decision = 0.0;   // what the comparator saw at the last decision (V)
  real    bottom            = 0.0;   // differential bottom-plate voltage of Cs (V)
  integer decision          = -1;
  integer dither            = 1;
  integer cycle             = 0;

  real alpha = 1.0;
  real beta  = 1.0;

  initial bit_out = 1'b0;

  //---------------------------------------------------------------- parameter file

  // Icarus miscompiles a case statement on strings, so an if chain is used.
  function automatic void set_parameter(input string name, input real value);
    if (name == "vref_v")                vref_v        = value;
    else if (name == "cap_ratio")        cap_ratio     = value;
    else if (name == "dc_gain_db")       dc_gain_db    = value;
    else if (name == "slew_v_per_s")     slew_v_per_s  = value;
    else if (name == "tau_s")            tau_s         = value;
    else if (name == "phase_s")          phase_s       = value;
    else if (name == "tau_sample_s")     tau_sample_s  = value;
    else if (name == "sample_s")         sample_s      = value;
    else if (name == "swing_v")          swing_v       = value;
    else if (name == "noise_ktc_v")      noise_ktc_v   = value;
    else if (name == "noise_ota_v")      noise_ota_v   = value;
    else if (name == "offset_v")         offset_v      = value;
    else if (name == "hysteresis_v")     hysteresis_v  = value;
    else if (name == "dither_period")    dither_period = value;
    else if (name == "dither_step_v")    dither_step_v = value;
    else if (name == "kick_ratio")       kick_ratio    = value;
    else $fatal(1, "angmod_model: unknown parameter '%s'", name);
  endfunction

  task automatic read_parameters(input string path);
    integer file;
    integer line_number;
    integer fields;
    string  line;
    string  name;
    string  equals;
    string  rest;
    real    value;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "angmod_model: cannot open parameter file '%s'", path);
    line_number = 0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0)
        break;
      line_number = line_number + 1;
      name = "";
      equals = "";
      rest = "";
      fields = $sscanf(line, "%s %s %g %s", name, equals, value, rest);
      if (fields <= 0 || name.len() == 0 || name.substr(0, 0) == "#")
        continue;
      if (fields != 3 || equals != "=")
        $fatal(1, "angmod_model: %s line %0d is not 'name = value': %s", path, line_number, line);
      set_parameter(name, value);
    end
    $fclose(file);
  endtask

  //---------------------------------------------------------------- gaussian

  // Box-Muller on $random, which Icarus seeds and repeats exactly.
  function automatic real uniform();
    integer draw;
    draw = $random(seed);
    return ((draw & 32'h7fff_ffff) + 0.5) / 2147483648.0;
  endfunction

  function automatic real gaussian();
    real radius;
    radius = $sqrt(-2.0 * $ln(uniform()));
    return radius * $cos(TWO_PI * uniform());
  endfunction

  //---------------------------------------------------------------- settling

  // Error left of a step of size error0 after time span: slewing at the slew
  // rate while the error exceeds slew·tau, then linear settling.
  function automatic real residual(input real error0, input real span);
    real magnitude;
    real slewing;
    magnitude = (error0 < 0.0) ? -error0 : error0;
    if (tau_s <= 0.0 && slew_v_per_s <= 0.0)
      return 0.0;
    if (slew_v_per_s <= 0.0 || magnitude <= slew_v_per_s * tau_s)
      return (tau_s > 0.0) ? error0 * $exp(-span / tau_s) : 0.0;
    slewing = magnitude / slew_v_per_s - tau_s;
    if (slewing >= span)
      return error0 - ((error0 < 0.0) ? -1.0 : 1.0) * slew_v_per_s * span;
    if (tau_s <= 0.0)
      return 0.0;
    return ((error0 < 0.0) ? -1.0 : 1.0) * slew_v_per_s * tau_s * $exp(-(span - slewing) / tau_s);
  endfunction

  function automatic real clamp(input real value);
    if (swing_v <= 0.0)
      return value;
    if (value > swing_v)
      return swing_v;
    if (value < -swing_v)
      return -swing_v;
    return value;
  endfunction

  //---------------------------------------------------------------- set-up

  initial begin
    string path;
    real   gain;

    if ($value$plusargs("params=%s", path))
      read_parameters(path);
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;

    // Finite-gain integrator: v[n+1] = alpha·v[n] + beta·r·(x − d·Vref), with
    // alpha = (1 + 1/A) / (1 + (1 + r)/A) and beta = 1 / (1 + (1 + r)/A).
    if (dc_gain_db > 0.0) begin
      gain  = 10.0 ** (dc_gain_db / 20.0);
      alpha = (1.0 + 1.0 / gain) / (1.0 + (1.0 + cap_ratio) / gain);
      beta  = 1.0 / (1.0 + (1.0 + cap_ratio) / gain);
    end
    if (dither_period != 0.0 && (dither_period < 2.0 || dither_period != $floor(dither_period)
                                 || $rtoi(dither_period) % 2 != 0))
      $fatal(1, "angmod_model: dither_period must be an even whole number of clocks");
  end

  //---------------------------------------------------------------- phase 1

  // Decision on the rising edge, then the dither step into Ci. The dither
  // that decision n sees is the one set after decision n − 1.
  always @(posedge clk) begin : decide
    real threshold;
    integer next_dither;

    state_at_decision = state;
    threshold = offset_v - 0.5 * hysteresis_v * decision;
    decision = (state_at_decision > threshold) ? 1 : -1;
    bit_out <= (decision > 0);

    if (dither_period > 0.0) begin
      next_dither = ((cycle % $rtoi(dither_period)) < $rtoi(dither_period) / 2) ? 1 : -1;
      state = clamp(state + dither_step_v * (next_dither - dither));
      dither = next_dither;
    end
    cycle = cycle + 1;
  end

  //---------------------------------------------------------------- phase 2

  // The bottom plate leaves phase 1 at the sampled input and the charge
  // Cs·(x − d·Vref) moves into Ci on the falling edge.
  always @(negedge clk) begin : integrate
    real target;
    real step;
    real kicked;
    real x_v;

    x_v = xin * FULL_SCALE_V;
    if (tau_sample_s > 0.0)
      bottom = x_v + (bottom - x_v) * $exp(-sample_s / tau_sample_s);
    else
      bottom = x_v;

    step   = bottom - decision * vref_v;
    if (noise_ktc_v > 0.0)
      step = step + noise_ktc_v * gaussian();
    if (noise_ota_v > 0.0)
      step = step + noise_ota_v * gaussian();

    target = alpha * state + beta * cap_ratio * step;

    // The bottom-plate step first kicks the output the wrong way, so the
    // error that slews is larger than the integrated step.
    kicked = (target - state) + kick_ratio * (bottom - decision * vref_v);
    state  = clamp(target - residual(kicked, phase_s));

    bottom = decision * vref_v;
  end

endmodule
