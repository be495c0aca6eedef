`timescale 1ns / 1ps

module lna_ctrl_reset_tb;
  localparam real PERIOD = 31.25;
  localparam int CLOCKS = 400;
  localparam int MESSAGES = 20;

  logic clk = 1'b0;
  logic clock_on = 1'b0;
  logic rst_n;
  logic rx_on;
  logic [1:0] gain_code;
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

  always #(PERIOD / 2) if (clock_on) clk = ~clk;

  int unknown = 0;
  int failures = 0;
  int samples = 0;

  // counts output bits that are x or z, and outputs off their reset value while rst_n is low
  task automatic sample(input string label);
    logic [7:0] outputs;
    outputs = {en, ready, to_out, to_dump};
    samples++;
    for (int bit_index = 0; bit_index < 8; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown++;
    if (!rst_n && outputs !== {1'b0, 1'b0, 3'b111, 3'b000}) begin
      failures++;
      if (failures <= MESSAGES)
        $display("lna_ctrl_reset_tb: %s: en %b ready %b to_out %b to_dump %b", label, en, ready,
                 to_out, to_dump);
    end
    if (rst_n && (^outputs) === 1'bx && unknown <= MESSAGES)
      $display("lna_ctrl_reset_tb: %0.2f ns: unknown output en %b ready %b to_out %b to_dump %b",
               $realtime, en, ready, to_out, to_dump);
  endtask

  initial begin
    // asserted with no clock and the radio's registers unknown
    rx_on = 1'bx;
    gain_code = 2'bxx;
    #5 rst_n = 1'b0;
    #1 sample("reset with no clock");

    // clocked in reset
    clock_on = 1'b1;
    repeat (4) begin
      @(negedge clk);
      sample("reset with the clock running");
    end

    // released in step with clk, the registers written a little later
    @(posedge clk);
    #2 rst_n = 1'b1;
    #5;
    rx_on = 1'b1;
    gain_code = 2'd2;
    repeat (CLOCKS) begin
      @(negedge clk);
      sample("after reset");
    end

    $display("unknown = %0d", unknown);
    $display("failures = %0d", failures);
    $display("samples = %0d", samples);
    $finish;
  end

endmodule
