// Successive-approximation control of the monotonic-switching converter.
module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp_p,       // SR latch, high when top_p was above top_n
    input  logic       comp_n,
    output logic       sample,       // bootstrapped switches track while high
    output logic       connect,      // comparator gates on the top plates
    output logic       comp_enable,  // gated with clk for the comparator clock
    output logic [8:0] down_p,       // bottom plate of cap group i of side p at ground
    output logic [8:0] down_n,
    output logic [9:0] data,         // offset binary
    output logic       valid
);

    localparam logic [3:0] LAST_TRACK    = 4'd2;
    localparam logic [3:0] CONNECT_CYCLE = 4'd3;
    localparam logic [3:0] FIRST_DECIDE  = 4'd4;
    localparam logic [3:0] LAST_DECIDE   = 4'd13;
    localparam logic [3:0] LOAD_CYCLE    = 4'd14;

    // RESET SYNCHRONIZER
    logic [1:0] reset_sync;
    logic       run_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign run_n = reset_sync[1];

    // CYCLE COUNTER AND RISING-EDGE OUTPUTS
    logic [3:0] cycle;
    logic [3:0] next_cycle;
    logic [9:0] result;
    logic       primed;  // a whole conversion has run since reset

    assign next_cycle = cycle + 4'd1;

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            cycle  <= 4'd15;
            sample <= 1'b0;
            data   <= 10'd0;
            valid  <= 1'b0;
            primed <= 1'b0;
        end else begin
            cycle  <= next_cycle;
            sample <= next_cycle <= LAST_TRACK;
            valid  <= 1'b0;
            if (next_cycle == LOAD_CYCLE) begin
                data   <= result;
                valid  <= primed;
                primed <= 1'b1;
            end
        end
    end

    // FALLING-EDGE DECISIONS
    // The comparator evaluates while clk is high, so each decision is stored and its
    // plate switched at the falling edge, a half period before the next evaluation.
    logic       decision;
    logic [3:0] step;

    assign decision = comp_p & ~comp_n;
    assign step     = cycle - FIRST_DECIDE;

    always_ff @(negedge clk or negedge run_n) begin
        if (!run_n) begin
            connect     <= 1'b0;
            comp_enable <= 1'b0;
            down_p      <= 9'd0;
            down_n      <= 9'd0;
            result      <= 10'd0;
        end else begin
            if (cycle == CONNECT_CYCLE) begin
                connect     <= 1'b1;
                comp_enable <= 1'b1;
            end

            if (cycle >= FIRST_DECIDE && cycle <= LAST_DECIDE) begin
                result[4'd9 - step] <= decision;
                if (step <= 4'd8) begin
                    if (decision) down_p[4'd8 - step] <= 1'b1;
                    else          down_n[4'd8 - step] <= 1'b1;
                end
            end

            if (cycle == LAST_DECIDE) begin
                connect     <= 1'b0;
                comp_enable <= 1'b0;
            end

            if (sample) begin
                down_p <= 9'd0;
                down_n <= 9'd0;
            end
        end
    end

endmodule
