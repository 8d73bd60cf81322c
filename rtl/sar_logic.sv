// Successive-approximation control of the monotonic-switching converter, with its offset calibration.
module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,       // background offset calibration on while high
    input  logic       comp_p,       // SR latch, high when top_p was above top_n
    input  logic       comp_n,
    output logic       sample,       // bootstrapped switches track while high
    output logic       connect,      // comparator gates on the top plates
    output logic       comp_enable,  // gated with clk for the comparator clock
    output logic [8:0] down_p,       // bottom plate of cap group i of side p at ground
    output logic [8:0] down_n,
    output logic [9:0] data,         // offset binary
    output logic       valid,
    output logic [6:0] trim          // comparator trim, sign and magnitude
);

    localparam logic [3:0] LAST_TRACK    = 4'd2;
    localparam logic [3:0] CONNECT_CYCLE = 4'd3;
    localparam logic [3:0] FIRST_DECIDE  = 4'd4;
    localparam logic [3:0] LAST_DECIDE   = 4'd13;
    localparam logic [3:0] LOAD_CYCLE    = 4'd14;
    localparam logic [3:0] CALIBRATE     = 4'd15;

    localparam logic [6:0] MIDDLE_TRIM   = 7'b1000000;
    localparam logic [2:0] SEARCH_STEPS  = 3'd6;  // steps of 32, 16, 8, 4, 2 and 1
    localparam int         THRESHOLD     = 2;     // net decisions for one tracking step
    localparam int         COUNT_WIDTH   = $clog2(THRESHOLD + 1) + 1;

    // RESET AND CALIBRATION SYNCHRONIZERS
    logic [1:0] reset_sync;
    logic [1:0] calibrate_sync;
    logic       run_n;
    logic       calibrate;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign run_n = reset_sync[1];

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) calibrate_sync <= 2'b00;
        else        calibrate_sync <= {calibrate_sync[0], cal_en};
    end

    assign calibrate = calibrate_sync[1];

    // CYCLE COUNTER AND RISING-EDGE OUTPUTS
    logic [3:0] cycle;
    logic [3:0] next_cycle;
    logic [9:0] result;
    logic       primed;    // a whole conversion has run since reset
    logic       searched;  // the trim search has ended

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
                valid  <= primed && (searched || !calibrate);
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

            // The calibration clock of cycle 15 comes while connect is low, with the gates shorted.
            if (cycle == LOAD_CYCLE) comp_enable <= calibrate;
            if (cycle == CALIBRATE)  comp_enable <= 1'b0;

            if (sample) begin
                down_p <= 9'd0;
                down_n <= 9'd0;
            end
        end
    end

    // TRIM SEARCH AND TRACKING
    // The search never crosses zero after its first step, so it works on the magnitude's bits:
    // each decision sets the next bit and keeps the one above only if s moved away from zero.
    // From the middle code the first decision therefore lands in the sign.
    logic signed [COUNT_WIDTH-1:0] count;
    logic signed [COUNT_WIDTH-1:0] tally;  // count with this decision
    logic [2:0]                    search_index;
    logic                          away;   // the tracking step takes s away from zero
    logic [5:0]                    stepped;

    assign tally    = decision ? count + 1 : count - 1;
    assign searched = search_index == SEARCH_STEPS;
    assign away     = (tally > 0) == trim[6];
    assign stepped  = trim[5:0] + {{5{!away}}, 1'b1};

    always_ff @(negedge clk or negedge run_n) begin
        if (!run_n) begin
            trim         <= MIDDLE_TRIM;
            search_index <= 3'd0;
            count        <= '0;
        end else if (cycle == CALIBRATE) begin
            if (!calibrate) begin
                trim         <= MIDDLE_TRIM;
                search_index <= 3'd0;
                count        <= '0;
            end else if (comp_enable) begin
                if (!searched) begin
                    trim[3'd6 - search_index] <= decision == trim[6];
                    trim[3'd5 - search_index] <= 1'b1;
                    search_index              <= search_index + 3'd1;
                end else if (tally == THRESHOLD || tally == -THRESHOLD) begin
                    count <= '0;
                    if (away) begin
                        if (trim[5:0] != 6'd63) trim[5:0] <= stepped;
                    end else if (trim[5:0] == 6'd0) begin
                        trim <= 7'b0000001;
                    end else begin
                        trim[5:0] <= stepped;
                        if (trim[5:0] == 6'd1) trim[6] <= 1'b1;  // zero is the middle code
                    end
                end else begin
                    count <= tally;
                end
            end
        end
    end

endmodule
