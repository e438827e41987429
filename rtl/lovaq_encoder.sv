// ============================================================================
// lovaq_encoder.sv : thermometer-to-binary encoder with output register
// ============================================================================

`timescale 1ns / 1ps

module lovaq_encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [14:0] therm,
    output logic [3:0]  code
);

    // ------------------------------------------------------------------------
    // Bubble correction
    // ------------------------------------------------------------------------
    // Thermometer t[1..15] is padded with t[0] = 1 and t[16] = 0, so the end
    // bits see a fixed neighbour and a single bubble at either end is removed.
    logic [16:0] thermometer;
    logic [16:0] corrected;

    assign thermometer = {1'b0, therm, 1'b1};

    assign corrected[0]  = 1'b1;
    assign corrected[16] = 1'b0;

    genvar k;
    generate
        for (k = 1; k <= 15; k = k + 1) begin : majority
            assign corrected[k] = (thermometer[k-1] & thermometer[k])
                                | (thermometer[k]   & thermometer[k+1])
                                | (thermometer[k-1] & thermometer[k+1]);
        end
    endgenerate

    // ------------------------------------------------------------------------
    // One-hot of the top set bit
    // ------------------------------------------------------------------------
    logic [15:0] hot;

    generate
        for (k = 0; k <= 15; k = k + 1) begin : edge_detect
            assign hot[k] = corrected[k] & ~corrected[k+1];
        end
    endgenerate

    // ------------------------------------------------------------------------
    // OR-gate ROM
    // ------------------------------------------------------------------------
    logic [3:0] binary;

    integer b, n;
    always_comb begin
        binary = 4'b0000;
        for (b = 0; b < 4; b = b + 1)
            for (n = 0; n < 16; n = n + 1)
                if (n[b])
                    binary[b] = binary[b] | hot[n];
    end

    // ------------------------------------------------------------------------
    // Output register
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            code <= 4'b0000;
        else
            code <= binary;
    end

endmodule
