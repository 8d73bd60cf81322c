// Converts a list of differential inputs with the real-number model and writes one code a line.
`timescale 1ns / 1ps
module model_bench;

    localparam real CLOCK_PERIOD = 312.5;  // ns, 16 cycles a conversion at 200 kS/s

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    real        vinp = 0.6, vinn = 0.6;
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

    // INPUTS
    // Line k of the input file holds the common mode and the difference of conversion k.
    // The first conversion after reset gives no valid, so it converts line 0 as well.
    string  input_file, code_file;
    integer inputs, codes, fields, count, written;
    real    common_mode [$];
    real    difference [$];
    real    level_cm, level_difference;

    initial begin
        if (!$value$plusargs("inputs=%s", input_file)) $fatal(1, "no +inputs file");
        if (!$value$plusargs("codes=%s", code_file)) $fatal(1, "no +codes file");
        inputs = $fopen(input_file, "r");
        if (inputs == 0) $fatal(1, "cannot open %s", input_file);
        while (!$feof(inputs)) begin
            fields = $fscanf(inputs, "%f %f\n", level_cm, level_difference);
            if (fields == 2) begin
                common_mode.push_back(level_cm);
                difference.push_back(level_difference);
            end else if (!$feof(inputs)) begin
                $fatal(1, "unreadable line in %s", input_file);
            end
        end
        $fclose(inputs);
        count = common_mode.size();
        if (count == 0) $fatal(1, "%s holds no inputs", input_file);
        codes = $fopen(code_file, "w");
        written = 0;
        #(3.3 * CLOCK_PERIOD) rst_n = 1'b1;
    end

    integer tracks = 0;
    integer line;

    always @(posedge sample) begin
        line = tracks == 0 ? 0 : tracks - 1;
        if (line < count) begin
            vinp = common_mode[line] + difference[line] / 2;
            vinn = common_mode[line] - difference[line] / 2;
        end
        tracks = tracks + 1;
    end

    // CODES
    always @(posedge clk) begin
        if (valid) begin
            $fwrite(codes, "%0d\n", data);
            written = written + 1;
            if (written == count) begin
                $fclose(codes);
                $finish;
            end
        end
    end

endmodule
