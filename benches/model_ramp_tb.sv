// ============================================================================
// model_ramp_tb.sv : the model's codes for a list of inputs
// ============================================================================

`timescale 1ns / 1ps

module model_ramp_tb;

    localparam real PERIOD_NS   = 4.0;
    localparam int  RESET_EDGES = 2;
    localparam int  MAX_SAMPLES = 100000;

    real         vin;
    logic        clk;
    logic        rst_n;
    logic [14:0] therm;
    logic [3:0]  code;

    real inputs [0:MAX_SAMPLES-1];
    int  samples;

    lovaq_adc_model model (
        .vin   (vin),
        .clk   (clk),
        .rst_n (rst_n),
        .therm (therm),
        .code  (code)
    );

    // ------------------------------------------------------------------------
    // Clock, first rising edge at 2 ns
    // ------------------------------------------------------------------------
    initial clk = 1'b0;
    always #(PERIOD_NS / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Input list
    // ------------------------------------------------------------------------
    task automatic load_inputs();
        string path;
        int    file;
        if (!$value$plusargs("inputs=%s", path))
            $fatal(1, "model_ramp_tb: no input list, give +inputs=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model_ramp_tb: cannot open input list '%s'", path);
        if ($fscanf(file, "%d", samples) != 1 || samples < 1 || samples > MAX_SAMPLES)
            $fatal(1, "model_ramp_tb: %s: first line must give a count of 1 to %0d",
                   path, MAX_SAMPLES);
        for (int n = 0; n < samples; n++)
            if ($fscanf(file, "%f", inputs[n]) != 1)
                $fatal(1, "model_ramp_tb: %s: input %0d of %0d unreadable", path, n, samples);
        $fclose(file);
    endtask

    // ------------------------------------------------------------------------
    // Ramp
    // ------------------------------------------------------------------------
    // Sample n is taken at edge n + 2 (sample 0 at the last edge in reset)
    // and its code is read in the half period before edge n + 4. Inputs
    // change and codes are read on the falling edges.
    initial begin
        load_inputs();
        vin   = inputs[0];
        rst_n = 1'b0;

        for (int edge_number = 1; edge_number <= samples + RESET_EDGES + 1; edge_number++) begin
            if (edge_number > 1)
                @(negedge clk);
            if (edge_number == RESET_EDGES + 1) begin
                if (model.delay_ns >= PERIOD_NS)
                    $fatal(1, "model_ramp_tb: decision delay of %.3f ns, a period or more",
                           model.delay_ns);
                rst_n = 1'b1;
            end
            if (edge_number >= RESET_EDGES + 2)
                $display("code %0d %b", edge_number - RESET_EDGES - 2, code);
            if (edge_number >= RESET_EDGES && edge_number < samples + RESET_EDGES)
                vin = inputs[edge_number - RESET_EDGES];
            @(posedge clk);
        end

        $display("samples = %0d", samples);
        $finish;
    end

endmodule
