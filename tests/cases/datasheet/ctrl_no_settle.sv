module lna_ctrl #(
    parameter int WAKE_COUNT = 96,
    parameter int MAKE_BREAK_COUNT = 40,
    parameter int SETTLING = 8
) (
    input  logic       rx_on,
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] gain_code,
    output logic       ready,
    output logic       en,
    output logic [3:1] to_out,
    output logic [3:1] to_dump
);
endmodule
