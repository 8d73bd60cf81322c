// Packs the SAR logic's ports into one input and one output vector for ngspice's d_cosim.
`timescale 1ns / 1ps
module sar_logic_cosim (
    input  logic [3:0]  pins_in,   // clk, rst_n, comp_p, comp_n
    output logic [31:0] pins_out   // sample, connect, comp_enable, down_p, down_n, data, valid
);

    logic       sample, connect, comp_enable, valid;
    logic [8:0] down_p, down_n;
    logic [9:0] data;

    sar_logic logic_core (
        .clk         (pins_in[3]),
        .rst_n       (pins_in[2]),
        .comp_p      (pins_in[1]),
        .comp_n      (pins_in[0]),
        .sample      (sample),
        .connect     (connect),
        .comp_enable (comp_enable),
        .down_p      (down_p),
        .down_n      (down_n),
        .data        (data),
        .valid       (valid)
    );

    assign pins_out = {sample, connect, comp_enable, down_p, down_n, data, valid};

endmodule
