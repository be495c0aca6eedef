`timescale 1ps / 1fs

module lna_tb;
  import lna_random::*;

  localparam int unsigned source_stream = 2;
  localparam real boltzmann = 1.380649e-23;
  localparam real source_density = boltzmann * 290.0 * 50.0;

  logic clk = 0;
  logic en = 1;
  logic [1:0] gain_code = 0;
  real incident = 0.0;
  real rfout;

  lna_model dut (.clk(clk), .en(en), .gain_code(gain_code), .incident(incident), .rfout(rfout));

  string samples, stimulus;
  int count, settle, noise_seed, code;
  real frequency1, frequency2, amplitude1, amplitude2;
  real time_step_s, half_period, source_sigma, t;
  int fd;
  bit noise_run;
  gaussian_sequence source;

  function automatic real required_real(input string name);
    real value;
    string pattern;
    pattern = {name, "=%f"};
    if (!$value$plusargs(pattern, value)) $fatal(1, "lna_tb: +%s= missing", name);
    if (value - value != 0.0) $fatal(1, "lna_tb: +%s= is not finite", name);
    return value;
  endfunction

  function automatic int required_int(input string name);
    int value;
    string pattern;
    pattern = {name, "=%d"};
    if (!$value$plusargs(pattern, value)) $fatal(1, "lna_tb: +%s= missing", name);
    return value;
  endfunction

  initial begin
    // stimulus
    if (!$value$plusargs("samples=%s", samples)) $fatal(1, "lna_tb: +samples=FILE missing");
    if (!$value$plusargs("stimulus=%s", stimulus)) $fatal(1, "lna_tb: +stimulus= missing");
    count = required_int("count");
    settle = required_int("settle");
    code = required_int("code");
    if (code < 0 || code > 3) $fatal(1, "lna_tb: +code= must be 0 to 3");
    gain_code = code[1:0];
    if (count < 1) $fatal(1, "lna_tb: +count= must be positive");
    if (settle < 0) $fatal(1, "lna_tb: +settle= must not be negative");

    frequency1 = 0.0;
    frequency2 = 0.0;
    amplitude1 = 0.0;
    amplitude2 = 0.0;
    noise_seed = 0;
    noise_run = stimulus == "noise";
    if (stimulus == "tone") begin
      frequency1 = required_real("frequency");
      amplitude1 = required_real("amplitude");
    end else if (stimulus == "two_tone") begin
      frequency1 = required_real("frequency1");
      frequency2 = required_real("frequency2");
      amplitude1 = required_real("amplitude1");
      amplitude2 = required_real("amplitude2");
    end else if (noise_run) begin
      noise_seed = required_int("noise_seed");
      if (noise_seed < 0) $fatal(1, "lna_tb: +noise_seed= must not be negative");
    end else begin
      $fatal(1, "lna_tb: unknown stimulus %s", stimulus);
    end

    // the model has read its parameter file
    wait (dut.ready);
    time_step_s = dut.time_step_s;
    half_period = 0.5e12 * time_step_s;
    source_sigma = $sqrt(source_density / (2.0 * time_step_s));
    source = new(source_stream, noise_seed);

    fd = $fopen(samples, "w");
    if (fd == 0) $fatal(1, "lna_tb: cannot write %s", samples);
    $fdisplay(fd, "# lna_model %s count %0d settle %0d time_step_s %.17e", stimulus, count, settle,
              time_step_s);
    $fdisplay(fd, "# sample incident_v rfout_v");

    for (longint k = 0; k < settle + count; k++) begin
      t = k * time_step_s;
      if (noise_run)
        incident = source_sigma * source.next();
      else
        incident = amplitude1 * $cos(2.0 * pi * frequency1 * t)
                 + amplitude2 * $cos(2.0 * pi * frequency2 * t);
      #(half_period) clk = 1;
      #(half_period) clk = 0;
      if (k >= settle) $fdisplay(fd, "%0d %.10e %.10e", k, incident, rfout);
    end

    $fdisplay(fd, "# end");
    $fclose(fd);
    $finish(0);
  end

endmodule
