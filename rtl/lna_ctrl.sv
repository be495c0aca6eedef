`timescale 1ns / 1ps

module lna_ctrl #(
    // powerdown bench: the slowest wake is 2.27 us (ss_hot), so 4.0 us
    parameter int WAKE_COUNT = 128,
    // steer benches: they break 2.0 us after the make, and the slowest new line (ss_cold) was
    // within 2 mV of vcas from 1.57 us in exploratory schematic runs
    parameter int MAKE_BREAK_COUNT = 64,
    // steer benches: m1's current and vcas are back within 0.06 % and 0.22 mV 0.3 us after a
    // break at ss_cold, and the output within 5 ns, so 0.5 us
    parameter int SETTLE_COUNT = 16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       rx_on,
    input  logic [1:0] gain_code,
    output logic       en,
    output logic [3:1] to_out,
    output logic [3:1] to_dump,
    output logic       ready
);

  localparam int WAKE_WIDTH = $clog2(WAKE_COUNT);
  localparam int STEP_WIDTH = $clog2(MAKE_BREAK_COUNT + SETTLE_COUNT);

  function automatic logic [3:1] load_side(input logic [1:0] code);
    for (int group = 1; group <= 3; group++) load_side[group] = (code < group);
  endfunction

  // rx_on synchroniser and en's edge, clocked in power-down too
  logic [1:0] rx_sync;
  logic       en_last;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      rx_sync <= '0;
      en_last <= 1'b0;
    end else begin
      rx_sync <= {rx_sync[0], rx_on};
      en_last <= en;
    end

  assign en = rx_sync[1];

  // clock gate for the registers that hold in power-down: en is latched while clk is low, so
  // the gated clock never carries a short pulse
  logic gate_open, held_clk;

  always_latch
    if (!clk) gate_open = en;

  assign held_clk = clk & gate_open;

  // gain_code synchroniser and hold check; from here every register but ready holds while en is
  // low
  logic [1:0] code_meta, code_sync, code_last, code_now;
  logic       code_same;
  logic       code_taken;
  logic       changing;

  always_ff @(posedge held_clk or negedge rst_n)
    if (!rst_n) begin
      code_meta <= '0;
      code_sync <= '0;
      code_last <= '0;
      code_same <= 1'b0;
    end else if (en) begin
      code_meta <= gain_code;
      code_same <= (code_sync == code_last);
      // on a wake the samples from before the power-down are replaced by the code on the lines,
      // so that only fresh samples can move them
      if (!en_last) begin
        code_sync <= code_now;
        code_last <= code_now;
      end else begin
        code_sync <= code_meta;
        code_last <= code_sync;
      end
    end

  // a code is taken once three samples agree, so bits that resolve on different clocks never
  // reach the lines; a take left pending by a power-down is dropped with the stale samples
  assign code_taken = en_last && code_same && code_sync == code_last && code_sync != code_now
      && !changing;

  // wake count
  logic [WAKE_WIDTH-1:0] wake_left;

  always_ff @(posedge held_clk or negedge rst_n)
    if (!rst_n) wake_left <= '0;
    else if (en) begin
      // en rose a clock ago and ready is registered, so two clocks of the count are spent
      if (!en_last) wake_left <= WAKE_WIDTH'(WAKE_COUNT - 2);
      else if (wake_left != 0) wake_left <= wake_left - 1'b1;
    end

  // make before break
  logic [STEP_WIDTH-1:0] step;

  always_ff @(posedge held_clk or negedge rst_n)
    if (!rst_n) begin
      changing <= 1'b0;
      step <= '0;
      code_now <= '0;
      to_out <= 3'b111;
      to_dump <= 3'b000;
    end else if (en) begin
      if (code_taken) begin
        to_out <= to_out | load_side(code_sync);
        to_dump <= to_dump | ~load_side(code_sync);
        code_now <= code_sync;
        changing <= 1'b1;
        step <= STEP_WIDTH'(1);
      end else if (changing) begin
        step <= step + 1'b1;
        if (step == STEP_WIDTH'(MAKE_BREAK_COUNT)) begin
          to_out <= load_side(code_now);
          to_dump <= ~load_side(code_now);
        end
        if (step == STEP_WIDTH'(MAKE_BREAK_COUNT + SETTLE_COUNT - 1)) changing <= 1'b0;
      end
    end

  // ready comes straight from a flip-flop, since the radio synchronises it and a gate after the
  // flip-flop could glitch, so it falls one clock after en
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) ready <= 1'b0;
    else ready <= en && en_last && wake_left == 0 && !changing && !code_taken;

endmodule
