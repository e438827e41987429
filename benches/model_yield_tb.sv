// ============================================================================
// model_yield_tb.sv : code histograms of model instances with mismatch
// ============================================================================

`timescale 1ns / 1ps

module model_yield_tb;

    localparam real PERIOD_NS   = 4.0;
    localparam int  RESET_EDGES = 2;
    localparam int  CODES       = 16;
    localparam real VREFN       = 0.3;
    localparam real VREFP       = 0.9;
    localparam real LSB         = 0.0375;
    localparam real STEP        = 0.01 * LSB;
    localparam real DNL_LIMIT   = 0.5;
    localparam int  SAMPLES     = 1801;

    real         vin;
    logic        clk;
    logic        rst_n;
    logic [14:0] therm;
    logic [3:0]  code;

    lovaq_adc_model model (
        .vin   (vin),
        .clk   (clk),
        .rst_n (rst_n),
        .therm (therm),
        .code  (code)
    );

    // ------------------------------------------------------------------------
    // Clock
    // ------------------------------------------------------------------------
    initial clk = 1'b0;
    always #(PERIOD_NS / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Instances
    // ------------------------------------------------------------------------
    int  instances;
    int  master_seed;
    int  instance_seed;
    int  histogram [0:CODES-1];
    int  good_instances;
    int  missing_instances;
    int  failing_instances;
    int  missing;
    int  unknowns;
    real dnl;
    real instance_worst;
    real worst_dnl;

    initial begin
        if (!$value$plusargs("instances=%d", instances) || instances < 1)
            $fatal(1, "model_yield_tb: give +instances=N with N of 1 or more");
        if (!$value$plusargs("seed=%d", master_seed))
            $fatal(1, "model_yield_tb: give +seed=N");

        if (SAMPLES != $rtoi((VREFP - VREFN + 2.0 * LSB) / STEP + 0.5) + 1)
            $fatal(1, "model_yield_tb: sweep of %0d samples does not span the range", SAMPLES);

        // Reset through two edges
        vin   = VREFN - LSB;
        rst_n = 1'b0;
        repeat (RESET_EDGES) @(posedge clk);
        @(negedge clk);
        if (model.delay_ns >= PERIOD_NS)
            $fatal(1, "model_yield_tb: decision delay of %.3f ns, a period or more",
                   model.delay_ns);
        rst_n = 1'b1;

        good_instances    = 0;
        missing_instances = 0;
        failing_instances = 0;
        unknowns          = 0;
        worst_dnl         = 0.0;

        for (int instance_number = 0; instance_number < instances; instance_number++) begin
            // Instance seeds are taken in turn from a generator on the master
            // seed and printed, which lets one instance be drawn again alone.
            instance_seed = $random(master_seed);
            model.draw_mismatch(instance_seed);
            for (int c = 0; c < CODES; c++)
                histogram[c] = 0;

            // Sweep from 1 LSB below vrefn to 1 LSB above vrefp. Sample n is
            // taken at edge n + 1 after the draw and read before edge n + 3.
            for (int n = 0; n < SAMPLES + 2; n++) begin
                if (n >= 2) begin
                    if ($isunknown(code))
                        unknowns++;
                    else
                        histogram[code]++;
                end
                if (n < SAMPLES)
                    vin = VREFN - LSB + n * STEP;
                @(posedge clk);
                @(negedge clk);
            end

            // Judgement
            missing        = 0;
            instance_worst = 0.0;
            for (int c = 0; c < CODES; c++)
                if (histogram[c] == 0)
                    missing++;
            for (int c = 1; c < CODES - 1; c++) begin
                dnl = histogram[c] * STEP / LSB - 1.0;
                if (dnl < 0.0)
                    dnl = -dnl;
                if (dnl > instance_worst)
                    instance_worst = dnl;
            end
            if (instance_worst > worst_dnl)
                worst_dnl = instance_worst;
            if (missing > 0)
                missing_instances++;
            if (missing == 0 && instance_worst <= DNL_LIMIT + 1e-9)
                good_instances++;
            else
                failing_instances++;

            $display("instance %0d seed %0d worst_dnl_lsb %.3f missing %0d",
                     instance_number, instance_seed, instance_worst, missing);
        end

        $display("instances = %0d", instances);
        $display("good_instances = %0d", good_instances);
        $display("failing_instances = %0d", failing_instances);
        $display("missing_instances = %0d", missing_instances);
        $display("unknown_codes = %0d", unknowns);
        $display("worst_dnl_lsb = %.4f", worst_dnl);
        $display("yield_pct = %.2f", 100.0 * good_instances / instances);
        $finish;
    end

endmodule
