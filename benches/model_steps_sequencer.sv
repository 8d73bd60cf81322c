// Stands in for the SAR logic in model_steps and switches the plates in a fixed order.
`timescale 1ns / 1ps
module model_steps_sequencer (
    input  logic [3:0]  pins_in,   // clk, rst_n, comp_p, comp_n
    output logic [31:0] pins_out   // sample, connect, comp_enable, down_p, down_n, data, valid
);

    localparam integer FIRST_HOLD   = 7;   // gates cut off, one group down a cycle from cycle 8
    localparam integer SECOND_TRACK = 18;
    localparam integer SECOND_HOLD  = 21;  // gates connected, group 8 of side p down in cycle 23

    logic       clk;
    integer     cycle = 0;
    logic       sample = 1'b0, connect = 1'b0;
    logic [8:0] down_p = 9'd0, down_n = 9'd0;

    assign clk = pins_in[3];

    // RISING EDGES
    always @(posedge clk) begin
        cycle  <= cycle + 1;
        sample <= (cycle + 1 >= 1 && cycle + 1 < FIRST_HOLD)
                  || (cycle + 1 >= SECOND_TRACK && cycle + 1 < SECOND_HOLD);
    end

    // FALLING EDGES
    always @(negedge clk) begin
        if (cycle >= FIRST_HOLD + 1 && cycle <= FIRST_HOLD + 9) begin
            down_p[FIRST_HOLD + 9 - cycle] <= 1'b1;
            down_n[FIRST_HOLD + 9 - cycle] <= 1'b1;
        end
        if (sample) begin
            down_p <= 9'd0;
            down_n <= 9'd0;
        end
        if (cycle == SECOND_HOLD) connect <= 1'b1;
        if (cycle == SECOND_HOLD + 2) down_p[8] <= 1'b1;
    end

    assign pins_out = {sample, connect, 1'b0, down_p, down_n, 10'd0, 1'b0};

endmodule
