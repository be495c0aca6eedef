module lna_ctrl (
    input  logic       clk,
    input  logic       rst_n
    output logic       en
);
  assign en = ;
endmodule
