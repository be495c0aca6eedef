`timescale 1ns / 1ps

module lna_ctrl_tb;
  localparam int WAKE_COUNT = 128;
  localparam int MAKE_BREAK_COUNT = 64;
  localparam int SETTLE_COUNT = 16;
  localparam real PERIOD = 31.25;
  // the radio's registers change this long after a clock edge
  localparam real INPUT_DELAY = 7.0;
  // enabled clocks from a code on gain_code to its make: two to synchronise, two to hold, one
  // to act, and one spare
  localparam int LATENCY = 6;
  localparam int MESSAGES = 20;

  parameter int SEED = 1;
  parameter int RANDOM_STEPS = 400;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic rx_on = 1'b0;
  logic [1:0] gain_code = 2'd0;
  logic en, ready;
  logic [3:1] to_out, to_dump;

  lna_ctrl dut (
      .clk(clk),
      .rst_n(rst_n),
      .rx_on(rx_on),
      .gain_code(gain_code),
      .en(en),
      .to_out(to_out),
      .to_dump(to_dump),
      .ready(ready)
  );

  always #(PERIOD / 2) clk = ~clk;

  // every register that must hold while en is low
  wire [63:0] held = {
    dut.code_meta,
    dut.code_sync,
    dut.code_last,
    dut.code_same,
    dut.code_now,
    dut.changing,
    dut.step,
    dut.wake_left,
    to_out,
    to_dump
  };

  int failures = 0;
  int clocks = 0;
  int seed = SEED;

  task automatic fail(input string message);
    failures++;
    if (failures <= MESSAGES) $display("lna_ctrl_tb: %0.2f ns: %s", $realtime, message);
  endtask

  // the code that the bench last wrote, and the one before it
  logic [1:0] intended = 2'd0;
  logic [1:0] intended_before = 2'd0;
  int code_age = 1000;

  function automatic int code_of(input logic [3:1] dump);
    case (dump)
      3'b000:  return 0;
      3'b001:  return 1;
      3'b011:  return 2;
      3'b111:  return 3;
      default: return -1;
    endcase
  endfunction

  // model check
  // lna_model runs a -40 dbm tone in the code that the lines hold, on its own fast clock, so a
  // check ends well inside one clock of lna_ctrl
  localparam real pi = 3.14159265358979323846;
  localparam real MODEL_AMPLITUDE = 6.325e-3;
  localparam real MODEL_TOLERANCE_DB = 0.1;
  localparam int MODEL_SETTLE = 3072;
  localparam int MODEL_COUNT = 1024;
  localparam int MODEL_CHECKS = 24;

  logic model_clk = 1'b0;
  logic [1:0] model_code = 2'd0;
  real model_in = 0.0;
  real model_out;
  int model_checks = 0;
  int model_last = -1;
  bit measuring = 1'b0;

  lna_model model (.clk(model_clk), .en(1'b1), .gain_code(model_code), .incident(model_in),
                   .rfout(model_out));

  task automatic measure_model(input logic [1:0] code);
    real step, frequency, in_phase, quadrature, gain_db, expected_db;
    measuring = 1'b1;
    model_code = code;
    step = model.time_step_s;
    frequency = model.gain_freq_hz;
    in_phase = 0.0;
    quadrature = 0.0;
    for (int k = 0; k < MODEL_SETTLE + MODEL_COUNT; k++) begin
      model_in = MODEL_AMPLITUDE * $cos(2.0 * pi * frequency * k * step);
      #0.001 model_clk = 1'b1;
      #0.001 model_clk = 1'b0;
      if (k >= MODEL_SETTLE) begin
        in_phase += model_out * $cos(2.0 * pi * frequency * (k - 1) * step);
        quadrature += model_out * $sin(2.0 * pi * frequency * (k - 1) * step);
      end
    end
    gain_db = 20.0 * $log10(2.0 * $sqrt(in_phase ** 2 + quadrature ** 2) / MODEL_COUNT
                            / MODEL_AMPLITUDE);
    expected_db = (code == 0) ? model.gain_db : model.code_gain_db[code];
    if (gain_db > expected_db + MODEL_TOLERANCE_DB || gain_db < expected_db - MODEL_TOLERANCE_DB)
      fail($sformatf("model gain %.2f dB in code %0d, not %.2f dB", gain_db, code, expected_db));
    model_checks++;
    measuring = 1'b0;
  endtask

  task automatic settled(input logic [1:0] code);
    if (!measuring && model_checks < MODEL_CHECKS && int'(code) != model_last) begin
      model_last = code;
      fork
        measure_model(code);
      join_none
    end
  endtask

  // checks on every clock, read at the falling edge
  logic       en_before = 1'b0;
  logic       ready_before = 1'b0;
  logic [3:1] out_before = 3'b111;
  logic [3:1] dump_before = 3'b000;
  logic [3:1] new_side_dump;
  logic [63:0] held_before;
  int wake_age = 0;
  int change_age = 1000;
  bit changing = 1'b0;

  always @(negedge clk) begin
    logic [3:1] both, made, broken;
    clocks++;

    if (!rst_n) begin
      if (en !== 1'b0 || ready !== 1'b0 || to_out !== 3'b111 || to_dump !== 3'b000)
        fail($sformatf("in reset en %b ready %b to_out %b to_dump %b", en, ready, to_out, to_dump));
      en_before = 1'b0;
      ready_before = 1'b0;
      out_before = 3'b111;
      dump_before = 3'b000;
      held_before = held;
      wake_age = 0;
      change_age = 1000;
      changing = 1'b0;
    end else begin
      if ((^{en, ready, to_out, to_dump}) === 1'bx)
        fail($sformatf("unknown output en %b ready %b to_out %b to_dump %b", en, ready, to_out,
                       to_dump));

      // ages in enabled clocks
      if (en_before) begin
        wake_age++;
        change_age++;
        code_age++;
      end
      if (en && !en_before) wake_age = 0;

      // power-down
      if (!en_before && held !== held_before) fail("a register moved while en was low");
      if (ready && !en && !en_before) fail("ready high a clock after en fell");
      if (ready && !ready_before && !en) fail("ready rose with en low");

      // one side of every group on, and every change made before it is broken
      both = to_out & to_dump;
      made = both & ~(out_before & dump_before);
      broken = out_before & dump_before & ~both;
      for (int group = 1; group <= 3; group++) begin
        if (!to_out[group] && !to_dump[group]) fail($sformatf("group %0d has no side on", group));
        if (to_out[group] != out_before[group] && to_dump[group] != dump_before[group])
          fail($sformatf("group %0d swapped sides on one clock", group));
      end

      if (made != 0) begin
        if (changing) fail("a make while an earlier change is unbroken");
        if (broken != 0) fail("a make and a break on one clock");
        new_side_dump = (to_dump & ~both) | (both & ~dump_before);
        if (code_of(new_side_dump) < 0)
          fail($sformatf("make toward lines %b, which are no code", new_side_dump));
        else if (new_side_dump != dump_of(intended) && new_side_dump != dump_of(intended_before))
          fail($sformatf("make toward code %0d while the code moved from %0d to %0d",
                         code_of(new_side_dump), intended_before, intended));
        changing = 1'b1;
        change_age = 0;
      end

      if (broken != 0) begin
        if (both != 0) fail($sformatf("groups %b broken apart from groups %b", broken, both));
        if ((to_dump & broken) != (new_side_dump & broken))
          fail($sformatf("groups %b broke their new side", broken));
        if (change_age != MAKE_BREAK_COUNT)
          fail($sformatf("break %0d clocks after the make, not %0d", change_age,
                         MAKE_BREAK_COUNT));
        changing = 1'b0;
      end

      if (both == 0 && code_of(to_dump) < 0)
        fail($sformatf("lines settled at to_dump %b, which is no code", to_dump));

      // ready only once the wake and the change have had their counts, and then at once
      if (ready && !ready_before) begin
        if (wake_age < WAKE_COUNT) fail($sformatf("ready %0d clocks after en rose", wake_age));
        if (change_age < MAKE_BREAK_COUNT + SETTLE_COUNT)
          fail($sformatf("ready %0d clocks after a make", change_age));
        if (code_of(to_dump) >= 0) settled(2'(code_of(to_dump)));
      end
      if (ready && both != 0) fail("ready high during a change");
      if (!ready && en && wake_age >= WAKE_COUNT && change_age >= MAKE_BREAK_COUNT + SETTLE_COUNT
          && code_age >= LATENCY && to_dump === dump_of(intended))
        fail($sformatf("ready low %0d clocks after en rose and %0d after a make", wake_age,
                       change_age));

      en_before = en;
      ready_before = ready;
      out_before = to_out;
      dump_before = to_dump;
      held_before = held;
    end
  end

  function automatic logic [3:1] dump_of(input logic [1:0] code);
    for (int group = 1; group <= 3; group++) dump_of[group] = (code >= group);
  endfunction

  // stimulus, written just after a clock edge as the radio's registers would be
  task automatic clocks_pass(input int count);
    repeat (count) @(posedge clk);
    #(INPUT_DELAY);
  endtask

  task automatic write_code(input logic [1:0] code);
    intended_before = intended;
    intended = code;
    code_age = 0;
  endtask

  // the two bits land on different clocks, the given bit first
  task automatic split_code(input logic [1:0] code, input int first_bit, input int gap);
    write_code(code);
    gain_code[first_bit] = code[first_bit];
    clocks_pass(gap);
    gain_code = code;
  endtask

  task automatic whole_code(input logic [1:0] code);
    write_code(code);
    gain_code = code;
  endtask

  task automatic expect_ready(input int limit, input string label);
    int waited = 0;
    while (!ready && waited < limit) begin
      clocks_pass(1);
      waited++;
    end
    if (!ready) fail($sformatf("%s: no ready within %0d clocks", label, limit));
    else if (to_dump !== dump_of(intended))
      fail($sformatf("%s: lines at to_dump %b for code %0d", label, to_dump, intended));
  endtask

  localparam int CHANGE_LIMIT = MAKE_BREAK_COUNT + SETTLE_COUNT + 2 * LATENCY;
  localparam int WAKE_LIMIT = WAKE_COUNT + 2 * LATENCY;

  task automatic change(input logic [1:0] from, input logic [1:0] code, input int first_bit,
                        input int gap);
    if (gain_code !== from) fail($sformatf("bench: code %0d where %0d was meant", gain_code, from));
    if (first_bit < 0) whole_code(code);
    else split_code(code, first_bit, gap);
    for (int waited = 0; ready && waited < LATENCY; waited++) clocks_pass(1);
    if (ready) fail($sformatf("change %0d to %0d: ready stayed high", from, code));
    expect_ready(CHANGE_LIMIT + gap, $sformatf("change %0d to %0d", from, code));
  endtask

  initial begin
    int pick, gap, hold;
    logic [1:0] code;

    // reset, asserted between edges and released in step with clk
    clocks_pass(4);
    rst_n = 1'b1;
    clocks_pass(3);
    if (en !== 1'b0 || ready !== 1'b0) fail("en or ready left reset on its own");

    rx_on = 1'b1;
    expect_ready(WAKE_LIMIT, "first wake");

    // codes changed whole and bit by bit, each bit first, one and two clocks apart
    change(0, 1, -1, 0);
    change(1, 2, 1, 1);
    change(2, 1, 0, 1);
    change(1, 2, 0, 2);
    change(2, 1, 1, 2);
    change(1, 0, -1, 0);
    change(0, 3, 0, 1);
    change(3, 0, 1, 1);
    change(0, 3, 1, 2);
    change(3, 0, 0, 2);
    change(0, 2, -1, 0);
    change(2, 0, 1, 1);

    // a new code during a change, taken once the first one has settled
    whole_code(3);
    clocks_pass(20);
    whole_code(1);
    expect_ready(2 * CHANGE_LIMIT, "code during a change");

    // power-down in the middle of a change, which resumes on the next wake
    whole_code(3);
    clocks_pass(30);
    rx_on = 1'b0;
    clocks_pass(200);
    rx_on = 1'b1;
    expect_ready(WAKE_LIMIT, "wake during a change");

    // a code written in power-down and taken on the wake
    rx_on = 1'b0;
    clocks_pass(50);
    whole_code(2);
    clocks_pass(50);
    rx_on = 1'b1;
    expect_ready(WAKE_LIMIT, "code written in power-down");

    // a code written just before a power-down and overwritten twice within it, never acted on
    // once it is stale
    for (int lag = 0; lag <= 4; lag++) begin
      whole_code(intended ^ 2'd1);
      clocks_pass(lag);
      rx_on = 1'b0;
      clocks_pass(20);
      whole_code(intended ^ 2'd3);
      clocks_pass(5);
      whole_code(intended ^ 2'd1);
      clocks_pass(20);
      rx_on = 1'b1;
      expect_ready(WAKE_LIMIT + CHANGE_LIMIT, $sformatf("codes overwritten in power-down, %0d", lag));
    end

    // requests of one and two clocks
    for (int width = 1; width <= 2; width++) begin
      rx_on = 1'b0;
      clocks_pass(10);
      rx_on = 1'b1;
      clocks_pass(width);
      rx_on = 1'b0;
      clocks_pass(10);
    end
    rx_on = 1'b1;
    expect_ready(WAKE_LIMIT, "wake after short requests");

    // fixed-seed sequence of codes and power-downs
    for (int index = 0; index < RANDOM_STEPS; index++) begin
      pick = $unsigned($random(seed)) % 8;
      gap = 1 + $unsigned($random(seed)) % 2;
      hold = LATENCY + $unsigned($random(seed)) % 150;
      if (pick == 0) begin
        rx_on = ~rx_on;
      end else begin
        code = 2'($unsigned($random(seed)) % 3 + 1) ^ intended;
        if (pick < 4) whole_code(code);
        else split_code(code, pick % 2, gap);
      end
      clocks_pass(hold);
    end
    rx_on = 1'b1;
    expect_ready(WAKE_LIMIT + CHANGE_LIMIT, "end of the sequence");

    // reset asserted in the middle of a change
    whole_code(intended ^ 2'd3);
    clocks_pass(10);
    #3 rst_n = 1'b0;
    #1;
    if (en !== 1'b0 || ready !== 1'b0 || to_out !== 3'b111 || to_dump !== 3'b000)
      fail("reset in a change left an output");
    clocks_pass(2);

    $display("failures = %0d", failures);
    $display("clocks = %0d", clocks);
    $display("model_checks = %0d", model_checks);
    $finish;
  end

endmodule
