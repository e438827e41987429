// ============================================================================
// encoder_tb.sv : self-checking bench of the encoder behind the model
// ============================================================================

`timescale 1ns / 1ps

module encoder_tb;

    localparam real PERIOD_NS      = 4.0;
    localparam real VREFN          = 0.3;
    localparam real LSB            = 0.0375;
    localparam int  CODES          = 16;
    localparam int  RAMP_SAMPLES   = 170;
    localparam int  RANDOM_PATTERNS = 2000;
    localparam int  RANDOM_SEED    = 20261225;
    localparam int  REPORT_LIMIT   = 20;

    logic        clk;
    logic        rst_n;
    real         vin;
    logic [14:0] model_therm;
    logic [3:0]  model_code;
    logic [14:0] therm;
    logic [3:0]  code;

    int failures       = 0;
    int reset_unknowns = 0;
    int ramp_checks    = 0;
    int directed_checks = 0;
    int random_checks  = 0;
    int reset_checks   = 0;

    // ------------------------------------------------------------------------
    // Model with its encoder, and an encoder driven directly
    // ------------------------------------------------------------------------
    lovaq_adc_model model (
        .vin   (vin),
        .clk   (clk),
        .rst_n (rst_n),
        .therm (model_therm),
        .code  (model_code)
    );

    lovaq_encoder direct (
        .clk   (clk),
        .rst_n (rst_n),
        .therm (therm),
        .code  (code)
    );

    initial clk = 1'b0;
    always #(PERIOD_NS / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Expected codes
    // ------------------------------------------------------------------------
    function automatic logic [14:0] thermometer(int level);
        return (15'd1 << level) - 15'd1;
    endfunction

    // A bubble two or more bits from the top of the thermometer is removed.
    // One bit from it, the pattern lies midway between two thermometers and
    // the majority gives the code between them.
    function automatic int corrected_code(int level, int position);
        if (position == 0)
            return level;
        if (position == level || position == level - 1)
            return level - 1;
        if (position == level + 1 || position == level + 2)
            return level + 1;
        return level;
    endfunction

    function automatic logic [14:0] pattern(int level, int position);
        if (position == 0)
            return thermometer(level);
        return thermometer(level) ^ (15'd1 << (position - 1));
    endfunction

    function automatic int ideal_code(real voltage);
        int count;
        count = 0;
        for (int k = 1; k < CODES; k++)
            if (voltage > VREFN + k * LSB)
                count++;
        return count;
    endfunction

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    task automatic expect_code(input string label, input logic [3:0] seen, input int want);
        if ($isunknown(seen) || seen !== want[3:0]) begin
            failures++;
            if (failures <= REPORT_LIMIT)
                $display("FAIL %s: code %b, expected %0d", label, seen, want);
        end
    endtask

    task automatic expect_known(input string label);
        int unknown_bits;
        unknown_bits = 0;
        for (int b = 0; b < 4; b++) begin
            if ($isunknown(model_code[b]))
                unknown_bits++;
            if ($isunknown(code[b]))
                unknown_bits++;
        end
        reset_checks++;
        if (unknown_bits > 0) begin
            reset_unknowns += unknown_bits;
            $display("UNKNOWN %s: model code %b, direct code %b", label, model_code, code);
        end
    endtask

    // Patterns are applied on falling edges and checked on the next one.
    task automatic apply(input string label, input logic [14:0] bits, input int want);
        therm = bits;
        @(posedge clk);
        @(negedge clk);
        expect_code($sformatf("%s, therm %b", label, bits), code, want);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin
        int level;
        int position;
        int seed;
        int seen [0:CODES-1];
        real inputs [0:RAMP_SAMPLES-1];

        // Reset, asserted after power-up and held through two edges
        vin   = VREFN;
        therm = 15'd0;
        #0.1;
        rst_n = 1'b0;
        #0.1;
        expect_known("reset asserted, before any edge");
        repeat (2) begin
            @(posedge clk);
            #0.1;
            expect_known("reset held, after an edge");
        end
        @(negedge clk);
        rst_n = 1'b1;
        #0.1;
        expect_known("reset released");
        repeat (3) begin
            @(posedge clk);
            #0.1;
            expect_known("after release, after an edge");
        end

        // Ramp through the model, one code read two edges after its sample
        for (int n = 0; n < RAMP_SAMPLES; n++)
            inputs[n] = VREFN - 0.5 * LSB + (0.05 + 0.1 * n) * LSB;
        for (int c = 0; c < CODES; c++)
            seen[c] = 0;
        @(negedge clk);
        for (int n = 0; n < RAMP_SAMPLES + 2; n++) begin
            if (n >= 2) begin
                expect_code($sformatf("ramp sample %0d at %.5f V", n - 2, inputs[n - 2]),
                            model_code, ideal_code(inputs[n - 2]));
                ramp_checks++;
                if (!$isunknown(model_code))
                    seen[model_code]++;
            end
            if (n < RAMP_SAMPLES)
                vin = inputs[n];
            @(posedge clk);
            @(negedge clk);
        end
        for (int c = 0; c < CODES; c++)
            if (seen[c] == 0) begin
                failures++;
                $display("FAIL ramp: code %0d never seen", c);
            end

        // Every thermometer and every single-bit bubble in it
        apply("bits 1 to 4 = 1,1,0,1", 15'b000000000001011, 3);
        apply("bit 1 low under code 15", 15'b111111111111110, 15);
        apply("bit 15 high over code 0", 15'b100000000000000, 0);
        apply("bit 1 low under code 6", 15'b000000000111110, 6);
        apply("bit 15 high over code 9", 15'b100000111111111, 9);
        directed_checks += 5;
        for (level = 0; level < CODES; level++)
            for (position = 0; position <= 15; position++) begin
                apply($sformatf("level %0d, bit %0d flipped", level, position),
                      pattern(level, position), corrected_code(level, position));
                directed_checks++;
            end

        // Random single bubbles, one a clock
        seed = RANDOM_SEED;
        for (int n = 0; n < RANDOM_PATTERNS; n++) begin
            level    = {$random(seed)} % CODES;
            position = 1 + {$random(seed)} % 15;
            apply($sformatf("random %0d, level %0d, bit %0d flipped", n, level, position),
                  pattern(level, position), corrected_code(level, position));
            random_checks++;
        end

        // Reset in mid-cycle clears at once and releases cleanly
        #0.5;
        rst_n = 1'b0;
        #0.1;
        expect_known("reset asserted in mid-cycle");
        expect_code("reset asserted in mid-cycle, direct", code, 0);
        expect_code("reset asserted in mid-cycle, model", model_code, 0);
        @(posedge clk);
        #0.1;
        expect_known("reset held, after an edge");
        @(negedge clk);
        rst_n = 1'b1;
        repeat (2) begin
            @(posedge clk);
            #0.1;
            expect_known("after the second release, after an edge");
        end

        $display("ramp_checks = %0d", ramp_checks);
        $display("directed_checks = %0d", directed_checks);
        $display("random_checks = %0d", random_checks);
        $display("reset_checks = %0d", reset_checks);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
