`timescale 1ns / 1ps

// d_cosim maps one input and one output vector, most significant bit first
module lna_ctrl_cosim (
    input  logic [4:0] pins_in,
    output logic [7:0] pins_out
);

  logic [3:1] to_out, to_dump;
  logic en, ready;

  lna_ctrl ctrl (
      .clk      (pins_in[4]),
      .rst_n    (pins_in[3]),
      .rx_on    (pins_in[2]),
      .gain_code(pins_in[1:0]),
      .en       (en),
      .to_out   (to_out),
      .to_dump  (to_dump),
      .ready    (ready)
  );

  assign pins_out = {en, to_out, to_dump, ready};

endmodule
