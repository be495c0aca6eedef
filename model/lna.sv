`timescale 1ps / 1fs

package lna_random;

  localparam real pi = 3.14159265358979323846;

  // splitmix64 finaliser, used only to spread a seed over the generator states
  function automatic longint unsigned scramble(input longint unsigned word);
    longint unsigned z;
    z = word + 64'h9E3779B97F4A7C15;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    return z ^ (z >> 31);
  endfunction

  // seeded N(0,1) sequence, L'Ecuyer's combined generator and Box-Muller
  // The generator runs in reals because 64-bit vector arithmetic is several times slower in vvp.
  // Its products stay below 2^53, so every step is exact. Each stream seeds its own states, and
  // the model's noise never repeats the source's even when both seeds are equal.
  class gaussian_sequence;
    localparam real modulus1 = 2147483563.0;
    localparam real modulus2 = 2147483399.0;

    real state1, state2, spare;
    bit have_spare;

    function new(input int unsigned stream, input int unsigned seed);
      longint unsigned key;
      key = scramble({stream, seed});
      state1 = real'(key % 64'd2147483562) + 1.0;
      key = scramble(key);
      state2 = real'(key % 64'd2147483398) + 1.0;
      have_spare = 0;
    endfunction

    // open interval (0, 1)
    function real uniform();
      real difference;
      state1 = 40014.0 * state1;
      state1 = state1 - modulus1 * $floor(state1 / modulus1);
      state2 = 40692.0 * state2;
      state2 = state2 - modulus2 * $floor(state2 / modulus2);
      difference = state1 - state2;
      if (difference < 1.0) difference = difference + modulus1 - 1.0;
      return difference / modulus1;
    endfunction

    function real next();
      real radius, angle;
      if (have_spare) begin
        have_spare = 0;
        return spare;
      end
      radius = $sqrt(-2.0 * $ln(uniform()));
      angle = 2.0 * pi * uniform();
      spare = radius * $sin(angle);
      have_spare = 1;
      return radius * $cos(angle);
    endfunction
  endclass

endpackage


module lna_model (
  input  logic       clk,
  input  logic       en,
  input  logic [1:0] gain_code,
  input  real        incident,
  output real        rfout
);
  import lna_random::*;

  localparam int unsigned model_stream = 1;

  // parameter file
  real time_step_s, gain_db, gain_freq_hz, centre_hz, q, c3_per_v2, noise_v2_per_hz;
  real code_gain_db[1:3], code_noise_v2_per_hz[1:3], out_limit_v, knee_order;
  int unsigned seed;
  bit ready = 0;

  // derived
  real sigma[0:3], code_scale[0:3];
  real b0, b2, a1, a2;

  // state
  gaussian_sequence noise;
  real u1 = 0.0, u2 = 0.0, v1 = 0.0, v2 = 0.0;

  function automatic bit is_space(input byte c);
    return c == " " || c == "\t" || c == 8'd13 || c == "\n";
  endfunction

  function automatic bit is_digit(input byte c);
    return c >= "0" && c <= "9";
  endfunction

  // [+-] digits [. digits] [e [+-] digits], with at least one mantissa digit
  function automatic bit is_number(input string text);
    int i, mantissa, exponent;
    i = 0;
    mantissa = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && is_digit(text[i])) begin i++; mantissa++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin i++; mantissa++; end
    end
    if (mantissa == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      exponent = 0;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && is_digit(text[i])) begin i++; exponent++; end
      if (exponent == 0) return 0;
    end
    return i == text.len();
  endfunction

  function automatic bit is_finite(input real value);
    return value - value == 0.0;
  endfunction

  task automatic load_parameters();
    string path, line, token, name, text;
    string names[16];
    real values[16];
    bit seen[16];
    int fd, character, number, count, i, start, found;
    real value;

    names[0] = "time_step_s";
    names[1] = "gain_db";
    names[2] = "gain_freq_hz";
    names[3] = "centre_hz";
    names[4] = "q";
    names[5] = "c3_per_v2";
    names[6] = "noise_v2_per_hz";
    names[7] = "seed";
    names[8] = "gain_db_code1";
    names[9] = "gain_db_code2";
    names[10] = "gain_db_code3";
    names[11] = "noise_v2_per_hz_code1";
    names[12] = "noise_v2_per_hz_code2";
    names[13] = "noise_v2_per_hz_code3";
    names[14] = "out_limit_v";
    names[15] = "out_knee_order";
    foreach (seen[j]) seen[j] = 0;

    if (!$value$plusargs("params=%s", path))
      $fatal(1, "lna_model: no parameter file given (+params=PATH)");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "lna_model: cannot open the parameter file %s", path);

    // read by character, since a string drops a NUL byte that the Python reader refuses
    number = 0;
    character = $fgetc(fd);
    while (character != -1) begin
      number++;
      line = "";
      while (character != -1 && character != "\n") begin
        if (character == 0)
          $fatal(1, "lna_model: %s line %0d: NUL byte", path, number);
        line = {line, $sformatf("%c", character)};
        character = $fgetc(fd);
      end
      if (character != -1) character = $fgetc(fd);

      // split on blanks up to a comment
      count = 0;
      i = 0;
      while (i < line.len() && line[i] != "#") begin
        if (is_space(line[i])) begin
          i++;
        end else begin
          start = i;
          while (i < line.len() && line[i] != "#" && !is_space(line[i])) i++;
          token = line.substr(start, i - 1);
          if (count == 0) name = token;
          else if (count == 1) text = token;
          count++;
        end
      end
      // blank and comment lines hold no token
      if (count != 0) begin
        if (count != 2)
          $fatal(1, "lna_model: %s line %0d: expected a name and one value", path, number);

        found = -1;
        foreach (names[j]) if (names[j] == name) found = j;
        if (found < 0)
          $fatal(1, "lna_model: %s line %0d: unknown name %s", path, number, name);
        if (seen[found])
          $fatal(1, "lna_model: %s line %0d: %s given twice", path, number, name);
        if (!is_number(text))
          $fatal(1, "lna_model: %s line %0d: %s is not a number", path, number, text);
        value = text.atoreal();
        if (!is_finite(value))
          $fatal(1, "lna_model: %s line %0d: %s is not finite", path, number, text);
        seen[found] = 1;
        values[found] = value;
      end
    end
    $fclose(fd);

    foreach (names[j])
      if (!seen[j]) $fatal(1, "lna_model: %s has no %s", path, names[j]);

    time_step_s = values[0];
    gain_db = values[1];
    gain_freq_hz = values[2];
    centre_hz = values[3];
    q = values[4];
    c3_per_v2 = values[5];
    noise_v2_per_hz = values[6];
    for (int code = 1; code <= 3; code++) begin
      code_gain_db[code] = values[7 + code];
      code_noise_v2_per_hz[code] = values[10 + code];
    end
    out_limit_v = values[14];
    knee_order = values[15];

    // ranges the equations need
    if (!(time_step_s > 0.0))
      $fatal(1, "lna_model: %s: time_step_s must be positive", path);
    if (!(gain_freq_hz > 0.0 && gain_freq_hz < 0.5 / time_step_s))
      $fatal(1, "lna_model: %s: gain_freq_hz must lie between 0 and half the sample rate", path);
    if (!(centre_hz > 0.0 && centre_hz < 0.5 / time_step_s))
      $fatal(1, "lna_model: %s: centre_hz must lie between 0 and half the sample rate", path);
    if (!(q > 0.0))
      $fatal(1, "lna_model: %s: q must be positive", path);
    if (!(noise_v2_per_hz >= 0.0))
      $fatal(1, "lna_model: %s: noise_v2_per_hz must not be negative", path);
    for (int code = 1; code <= 3; code++)
      if (!(code_noise_v2_per_hz[code] >= 0.0))
        $fatal(1, "lna_model: %s: noise_v2_per_hz_code%0d must not be negative", path, code);
    if (!(out_limit_v > 0.0))
      $fatal(1, "lna_model: %s: out_limit_v must be positive", path);
    if (!(knee_order >= 1.0))
      $fatal(1, "lna_model: %s: out_knee_order must be 1 or more", path);
    if (!(values[7] >= 0.0 && values[7] <= 2147483647.0 && values[7] == $floor(values[7])))
      $fatal(1, "lna_model: %s: seed must be a whole number from 0 to 2147483647", path);
    seed = int'(values[7]);
  endtask

  // magnitude of the band-pass, unscaled, after the bilinear warp
  function automatic real shape(input real frequency, input real warp, input real omega);
    real analog;
    analog = warp * $tan(pi * frequency * time_step_s);
    return 1.0 / $sqrt(1.0 + q * q * (analog / omega - omega / analog) ** 2);
  endfunction

  initial begin
    real omega, warp, bandwidth, scale, norm;

    load_parameters();

    // white sequence of one-sided density S: variance S / (2 dt)
    sigma[0] = $sqrt(noise_v2_per_hz / (2.0 * time_step_s));
    code_scale[0] = 1.0;
    for (int code = 1; code <= 3; code++) begin
      sigma[code] = $sqrt(code_noise_v2_per_hz[code] / (2.0 * time_step_s));
      code_scale[code] = 10.0 ** ((code_gain_db[code] - gain_db) / 20.0);
    end

    // H(s) = (omega/q) s / (s^2 + (omega/q) s + omega^2), s = warp (1 - 1/z) / (1 + 1/z)
    omega = 2.0 * pi * centre_hz;
    warp = omega / $tan(omega * time_step_s / 2.0);
    bandwidth = omega / q;
    scale = 10.0 ** (gain_db / 20.0) / shape(gain_freq_hz, warp, omega);
    norm = warp * warp + bandwidth * warp + omega * omega;
    b0 = scale * bandwidth * warp / norm;
    b2 = -b0;
    a1 = 2.0 * (omega * omega - warp * warp) / norm;
    a2 = (warp * warp - bandwidth * warp + omega * omega) / norm;

    noise = new(model_stream, seed);
    rfout = 0.0;
    ready = 1;
  end

  // the code scales the tank's output, and the follower limits the swing into the mixer. an
  // unknown en or code gives no output
  always @(posedge clk) begin
    real x, u, v, w, magnitude;
    bit on;
    int code;

    on = (en === 1'b1) && (^gain_code !== 1'bx);
    code = on ? int'(gain_code) : 0;

    // a quiet model draws no noise, which saves a quarter of its run
    x = 0.0;
    if (on) begin
      x = incident;
      if (sigma[code] > 0.0) x = x + sigma[code] * noise.next();
    end
    u = x + c3_per_v2 * x ** 3;
    v = b0 * u + b2 * u2 - a1 * v1 - a2 * v2;

    u2 = u1;
    u1 = u;
    v2 = v1;
    v1 = v;
    w = code_scale[code] * v;
    magnitude = (w < 0.0) ? -w : w;
    rfout <= on ? w / (1.0 + (magnitude / out_limit_v) ** knee_order) ** (1.0 / knee_order) : 0.0;
  end

endmodule
