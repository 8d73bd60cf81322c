`timescale 1ns / 1ps
module logic_bench;

    localparam real CLOCK_PERIOD = 312.5;   // ns
    localparam int  CONVERSION   = 16;      // clock periods
    localparam int  RESETS       = 8;
    localparam int  RUN_LENGTH   = 40;      // conversions between resets
    localparam real MARGIN       = 1.0e-6;  // V, closest a reference decision may come to its threshold

    // CONVERTER
    logic       clk = 1'b0;
    logic       rst_n;
    real        vinp = 0.45, vinn = 0.45;
    logic       sample, valid;
    logic [9:0] data;

    sar_adc_model converter (
        .clk   (clk),
        .rst_n (rst_n),
        .vinp  (vinp),
        .vinn  (vinn),
        .sample(sample),
        .data  (data),
        .valid (valid)
    );

    always #(CLOCK_PERIOD / 2) clk = !clk;

    // FAILURES
    integer failures = 0;
    integer conversion = 0;  // conversions started since time 0

    task automatic fail(input string check, input string detail);
        failures = failures + 1;
        $display("FAIL %s conversion %0d: %s", check, conversion, detail);
    endtask

    // PARAMETERS
    // Read here as well as in the model, so that a slip in the model's reading shows up in the codes.
    real step_p [0:8];
    real step_n [0:8];
    real offset [0:3];
    real offset_cm [0:3];
    real dilution, array_c, noise_rms;

    task automatic read_parameters(input string file);
        integer handle, fields, index, found;
        string  name;
        real    value;

        handle = $fopen(file, "r");
        if (handle == 0) $fatal(1, "cannot open %s", file);
        found = 0;
        while (!$feof(handle)) begin
            fields = $fscanf(handle, "%s %f\n", name, value);
            if (fields == 2) begin
                found = found + 1;
                if ($sscanf(name, "step_p_%d", index) == 1)      step_p[index] = value;
                else if ($sscanf(name, "step_n_%d", index) == 1) step_n[index] = value;
                else if (name == "offset_cm025")                 offset[0] = value;
                else if (name == "offset_cm035")                 offset[1] = value;
                else if (name == "offset_cm045")                 offset[2] = value;
                else if (name == "offset_cm060")                 offset[3] = value;
                else if (name == "dilution")                     dilution = value;
                else if (name == "array_c")                      array_c = value;
                else if (name == "noise_rms")                    noise_rms = value;
                else if (name != "temperature")                  $fatal(1, "unknown parameter %s in %s", name, file);
            end
        end
        $fclose(handle);
        if (found != 26) $fatal(1, "%s holds %0d parameters, not 26", file, found);

        // The reference below has no noise, so the codes only match when the model's is negligible.
        if (noise_rms != 0.0 || array_c < 1.0e-3)
            $fatal(1, "%s needs noise_rms 0 and a large array_c", file);

        offset_cm[0] = 0.25;
        offset_cm[1] = 0.35;
        offset_cm[2] = 0.45;
        offset_cm[3] = 0.6;
    endtask

    // REFERENCE SEARCH
    function automatic real offset_at(input real common_mode);
        real level;
        int  segment;

        level   = common_mode < offset_cm[0] ? offset_cm[0] : common_mode > offset_cm[3] ? offset_cm[3] : common_mode;
        segment = level > offset_cm[2] ? 2 : level > offset_cm[1] ? 1 : 0;
        return offset[segment] + (offset[segment + 1] - offset[segment])
               * (level - offset_cm[segment]) / (offset_cm[segment + 1] - offset_cm[segment]);
    endfunction

    // A high decision on code bit b takes group b - 1 of side p down, a low one that of side n.
    task automatic reference_code(input real held_p, input real held_n, output logic [9:0] code, output real margin);
        real plate_p, plate_n, difference;

        plate_p = held_p;
        plate_n = held_n;
        margin  = 1.0e9;
        code    = 10'd0;
        for (int bit_index = 9; bit_index >= 0; bit_index--) begin
            difference = plate_p - plate_n - dilution * offset_at((plate_p + plate_n) / 2);
            if ((difference < 0 ? -difference : difference) < margin)
                margin = difference < 0 ? -difference : difference;
            code[bit_index] = difference > 0;
            if (bit_index > 0) begin
                if (difference > 0) plate_p = plate_p - step_p[bit_index - 1];
                else                plate_n = plate_n - step_n[bit_index - 1];
            end
        end
    endtask

    // INPUTS
    integer draw = 11;

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * ($unsigned($random(draw)) / 4294967296.0);
    endfunction

    real        beyond [0:3];  // V differential, past full scale both ways
    string      kind;          // random, repeat or beyond
    real        common_mode, difference, margin;
    logic [9:0] expected;
    logic [9:0] previous_code;

    initial begin
        beyond[0] = 0.8;
        beyond[1] = -0.8;
        beyond[2] = 1.0;
        beyond[3] = -1.0;
    end

    task automatic choose_input(input integer since_reset);
        if (since_reset >= 3 && since_reset % 7 == 0) begin
            kind = "repeat";
        end else if (since_reset % 10 == 5) begin
            kind        = "beyond";
            difference  = beyond[(since_reset / 10) % 4];
            common_mode = uniform(0.3, 0.6);
        end else begin
            kind = "random";
            do begin
                difference  = since_reset % 4 == 2 ? uniform(-0.01, 0.01) : uniform(-0.72, 0.72);
                common_mode = uniform(0.2, 0.7);
                reference_code(common_mode + difference / 2, common_mode - difference / 2, expected, margin);
            end while (margin < MARGIN);
        end

        vinp     = common_mode + difference / 2;
        vinn     = common_mode - difference / 2;
        reference_code(vinp, vinn, expected, margin);
        if (margin < MARGIN)
            $fatal(1, "conversion %0d lies %g V from a threshold", conversion, margin);
    endtask

    // CONVERSIONS
    // A conversion runs from one rise of sample to the next; a reset drops the one under way.
    integer since_reset = 0;  // rises of sample since the last reset
    integer valid_count;      // clock edges with valid high in this conversion
    integer checked = 0;
    logic   open = 1'b0;

    task automatic close_conversion();
        if (since_reset == 1) begin
            if (valid_count != 0) fail("first_conversion", $sformatf("%0d valid after reset", valid_count));
        end else if (valid_count != 1) begin
            fail(kind == "repeat" ? "repeat" : "valid_count", $sformatf("%0d valid pulses, not 1", valid_count));
        end
    endtask

    always @(posedge sample) begin
        if (rst_n !== 1'b1) fail("sample_in_reset", "sample rose while reset was held");
        if (open) close_conversion();
        conversion  = conversion + 1;
        since_reset = since_reset + 1;
        valid_count = 0;
        open        = 1'b1;
        choose_input(since_reset);
    end

    // CODES
    always @(posedge clk) begin
        if ($isunknown(valid)) begin
            fail("valid_known", "valid is X or Z");
        end else if (valid) begin
            if (!open) begin
                fail("first_conversion", "valid before the first sample after reset");
            end else begin
                valid_count = valid_count + 1;
                if (since_reset > 1 && valid_count == 1) begin
                    checked = checked + 1;
                    if (data !== expected)
                        fail("code", $sformatf("%0d, reference %0d (%s input %.6f V at %.3f V common mode)",
                                               data, expected, kind, difference, common_mode));
                    if (kind == "repeat" && data !== previous_code)
                        fail("repeat", $sformatf("%0d after %0d on the same input", data, previous_code));
                    if (kind == "beyond" && data !== (difference > 0 ? 10'd1023 : 10'd0))
                        fail("beyond", $sformatf("%0d for %.3f V", data, difference));
                    previous_code = data;
                end
            end
        end
    end

    // VALID WIDTH
    realtime valid_rise;

    always @(posedge valid) valid_rise = $realtime;

    always @(negedge valid) begin
        if (rst_n === 1'b1 && valid_rise > 0) begin
            if ($realtime - valid_rise > CLOCK_PERIOD + 0.001 || $realtime - valid_rise < CLOCK_PERIOD - 0.001)
                fail("valid_width", $sformatf("valid high for %.3f ns", $realtime - valid_rise));
        end
    end

    // SAMPLE IN RESET
    logic sample_reported = 1'b0;

    always @(posedge clk or negedge clk) begin
        if (rst_n === 1'b0 && sample !== 1'b0 && !sample_reported) begin
            fail("sample_in_reset", $sformatf("sample = %b at %.3f ns with reset held", sample, $realtime));
            sample_reported = 1'b1;
        end
    end

    // RESETS
    // Releases fall just after and just before each clock edge, then at drawn phases.
    string parameter_file;
    real   phase;

    task automatic finish_run();
        if (checked == 0) fail("code", "no code was checked");
        $display("checked %0d codes in %0d conversions over %0d resets", checked, conversion, RESETS);
        $display("failures = %0d", failures);
        $finish;
    endtask

    initial begin
        rst_n = 1'b0;
        if (!$value$plusargs("parameters=%s", parameter_file)) $fatal(1, "no +parameters file");
        read_parameters(parameter_file);

        for (int reset = 0; reset < RESETS; reset++) begin
            case (reset)
                0:       phase = 0.001;
                1:       phase = CLOCK_PERIOD - 0.001;
                2:       phase = CLOCK_PERIOD / 2 - 0.001;
                3:       phase = CLOCK_PERIOD / 2 + 0.001;
                default: phase = uniform(0.001, CLOCK_PERIOD - 0.001);
            endcase
            repeat (3 + reset % 3) @(posedge clk);
            #(phase) rst_n = 1'b1;

            wait (since_reset == RUN_LENGTH + 1);
            if (reset < RESETS - 1) begin
                #(uniform(0.0, CONVERSION * CLOCK_PERIOD - 1.0)) rst_n = 1'b0;
                open            = 1'b0;
                since_reset     = 0;
                sample_reported = 1'b0;
            end
        end
        finish_run();
    end

    // WATCHDOG
    initial begin
        #(1.5 * RESETS * (RUN_LENGTH + 3) * CONVERSION * CLOCK_PERIOD);
        fail("watchdog", "the run did not finish; sample stopped rising");
        finish_run();
    end

endmodule
