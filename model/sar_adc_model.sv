// Real-number model of the converter around the synthesised SAR logic.
`timescale 1ns / 1ps
module sar_adc_model (
    input  logic       clk,
    input  logic       rst_n,
    input  real        vinp,     // input voltages, sampled when sample falls
    input  real        vinn,
    output logic       sample,
    output logic [9:0] data,
    output logic       valid
);

    localparam real BOLTZMANN = 1.380649e-23;

    // PARAMETERS FROM THE CORNER'S BLOCK RUNS
    real step_p [0:8];           // top-plate fall when that group's bottom plates go down, gates cut off
    real step_n [0:8];
    real offset [0:3];           // comparator trip point at the gates, at OFFSET_CM
    real dilution;               // (Ca + Cp + Cg) / (Ca + Cp), differential
    real array_c;                // Ca + Cp of one side
    real noise_rms;              // comparator noise at the gates, .noise estimate
    real temperature;            // C
    integer seed;

    real offset_cm [0:3];
    initial begin
        offset_cm[0] = 0.25;
        offset_cm[1] = 0.35;
        offset_cm[2] = 0.45;
        offset_cm[3] = 0.6;
    end

    // SAR LOGIC
    logic       connect, comp_enable, comp_p, comp_n;
    logic [8:0] down_p, down_n;

    sar_logic logic_core (
        .clk         (clk),
        .rst_n       (rst_n),
        .comp_p      (comp_p),
        .comp_n      (comp_n),
        .sample      (sample),
        .connect     (connect),
        .comp_enable (comp_enable),
        .down_p      (down_p),
        .down_n      (down_n),
        .data        (data),
        .valid       (valid)
    );

    // SAMPLING
    // The top plates hold the input at the falling edge of sample, plus kT/C noise.
    real held_p, held_n;

    function automatic real gaussian();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    always @(negedge sample) begin
        held_p = vinp + $sqrt(BOLTZMANN * (temperature + 273.15) / array_c) * gaussian();
        held_n = vinn + $sqrt(BOLTZMANN * (temperature + 273.15) / array_c) * gaussian();
    end

    // TOP PLATES
    function automatic real top_plate(input real held, input logic [8:0] down, input logic side_n);
        real level;
        level = held;
        for (int bit_index = 0; bit_index <= 8; bit_index++)
            if (down[bit_index]) level = level - (side_n ? step_n[bit_index] : step_p[bit_index]);
        return level;
    endfunction

    // OFFSET AGAINST COMMON MODE
    // Linear between the four measured points, held flat beyond them.
    function automatic real offset_at(input real common_mode);
        if (common_mode <= offset_cm[0]) return offset[0];
        for (int index = 1; index <= 3; index++)
            if (common_mode <= offset_cm[index])
                return offset[index - 1] + (offset[index] - offset[index - 1])
                       * (common_mode - offset_cm[index - 1]) / (offset_cm[index] - offset_cm[index - 1]);
        return offset[3];
    endfunction

    // COMPARATOR
    // Decides at the rising clock edge while enabled, and its SR latch holds the result.
    // The gates join the top plates only after sampling, so the gate-referred offset and
    // noise count D times at the top plates.
    real top_p, top_n, common_mode, difference;

    initial begin
        comp_p = 1'b0;
        comp_n = 1'b0;
    end

    always @(posedge clk) begin
        if (comp_enable) begin
            top_p       = top_plate(held_p, down_p, 1'b0);
            top_n       = top_plate(held_n, down_n, 1'b1);
            common_mode = (top_p + top_n) / 2;
            difference  = top_p - top_n - dilution * (offset_at(common_mode) + noise_rms * gaussian());
            comp_p <= difference > 0;
            comp_n <= !(difference > 0);
        end
    end

    // PARAMETER FILE
    // One "name value" pair a line, in volts, farads and degrees C, written by sarmeas.model.
    string  parameter_file, name;
    real    value;
    string  names [$];
    integer handle, fields;
    logic   known;

    initial begin
        if (!$value$plusargs("parameters=%s", parameter_file)) parameter_file = "model_parameters.txt";
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        handle = $fopen(parameter_file, "r");
        if (handle == 0) $fatal(1, "cannot open %s", parameter_file);
        while (!$feof(handle)) begin
            fields = $fscanf(handle, "%s %f\n", name, value);
            if (fields == 2) begin
                known = 1'b1;
                if (name.substr(0, 4) == "step_") begin
                    known = 1'b0;
                    for (int bit_index = 0; bit_index <= 8; bit_index++) begin
                        if (name == $sformatf("step_p_%0d", bit_index)) begin
                            step_p[bit_index] = value;
                            known = 1'b1;
                        end
                        if (name == $sformatf("step_n_%0d", bit_index)) begin
                            step_n[bit_index] = value;
                            known = 1'b1;
                        end
                    end
                end
                else if (name == "offset_cm025") offset[0] = value;
                else if (name == "offset_cm035") offset[1] = value;
                else if (name == "offset_cm045") offset[2] = value;
                else if (name == "offset_cm060") offset[3] = value;
                else if (name == "dilution") dilution = value;
                else if (name == "array_c") array_c = value;
                else if (name == "noise_rms") noise_rms = value;
                else if (name == "temperature") temperature = value;
                else known = 1'b0;
                if (!known) $fatal(1, "unknown model parameter %s", name);
                foreach (names[index])
                    if (names[index] == name) $fatal(1, "%s is given twice", name);
                names.push_back(name);
            end else if (!$feof(handle)) begin
                $fatal(1, "unreadable line in %s", parameter_file);
            end
        end
        $fclose(handle);
        if (names.size() != 26)
            $fatal(1, "%s holds %0d of the 26 model parameters", parameter_file, names.size());
    end

endmodule
