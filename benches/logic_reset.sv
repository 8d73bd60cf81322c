`timescale 1ns / 1ps
module logic_reset;

    localparam real CLOCK_PERIOD = 312.5;  // ns
    localparam int  CONVERSION   = 16;     // clock periods
    localparam int  REPORTED     = 20;     // lines printed before the count goes on silently

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cal_en;
    logic       comp_p = 1'b0, comp_n = 1'b1;
    logic       sample, connect, comp_enable, valid;
    logic [8:0] down_p, down_n;
    logic [9:0] data;
    logic [6:0] trim;

    sar_logic dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .cal_en      (cal_en),
        .comp_p      (comp_p),
        .comp_n      (comp_n),
        .sample      (sample),
        .connect     (connect),
        .comp_enable (comp_enable),
        .down_p      (down_p),
        .down_n      (down_n),
        .data        (data),
        .valid       (valid),
        .trim        (trim)
    );

    always #(CLOCK_PERIOD / 2) clk = !clk;

    // COMPARATOR STAND-IN
    integer draw = 3;
    logic   decision;

    always @(posedge clk) begin
        decision = $random(draw) & 1;
        comp_p <= decision;
        comp_n <= !decision;
    end

    // CHECKS
    // Each edge is judged 1 ps after it, once what it sets has settled.
    integer unknown_outputs = 0;
    integer edges = 0;

    task automatic judge(input string name, input logic unknown);
        if (unknown) begin
            unknown_outputs = unknown_outputs + 1;
            if (unknown_outputs <= REPORTED)
                $display("%s unknown at %.3f ns, clock edge %0d", name, $realtime, edges);
        end
    endtask

    always @(posedge clk or negedge clk) begin
        edges = edges + 1;
        #0.001;
        judge("sample", $isunknown(sample));
        judge("connect", $isunknown(connect));
        judge("comp_enable", $isunknown(comp_enable));
        judge("down_p", $isunknown(down_p));
        judge("down_n", $isunknown(down_n));
        judge("data", $isunknown(data));
        judge("valid", $isunknown(valid));
        judge("trim", $isunknown(trim));
        if (rst_n === 1'b0 && sample !== 1'b0) begin
            unknown_outputs = unknown_outputs + 1;
            $display("sample = %b at %.3f ns with reset held", sample, $realtime);
        end
    end

    // RESET AND CONVERSIONS
    // The second reset lands in the middle of a conversion, with plates down and the trim search
    // under way. cal_en rises in the first run, then falls and rises again to clear and restart
    // the search.
    initial begin
        rst_n  = 1'b0;
        cal_en = 1'b0;
        repeat (10) @(posedge clk);
        #(0.3 * CLOCK_PERIOD) rst_n = 1'b1;
        repeat (2 * CONVERSION) @(posedge clk);
        #(0.4 * CLOCK_PERIOD) cal_en = 1'b1;
        repeat (8 * CONVERSION) @(posedge clk);
        #(0.4 * CLOCK_PERIOD) cal_en = 1'b0;
        repeat (2 * CONVERSION) @(posedge clk);
        #(0.4 * CLOCK_PERIOD) cal_en = 1'b1;
        repeat (3 * CONVERSION) @(posedge clk);

        repeat (9) @(posedge clk);
        #(0.7 * CLOCK_PERIOD) rst_n = 1'b0;
        repeat (6) @(posedge clk);
        #(0.6 * CLOCK_PERIOD) rst_n = 1'b1;
        repeat (10 * CONVERSION) @(posedge clk);

        #1.0;
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
