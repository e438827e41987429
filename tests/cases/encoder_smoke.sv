// ============================================================================
// encoder_smoke.sv : directed smoke bench for lovaq_encoder in Icarus
// ============================================================================

`timescale 1ns / 1ps

module encoder_smoke;

    logic        clk;
    logic        rst_n;
    logic [14:0] therm;
    logic [3:0]  code;

    integer failures = 0;
    integer unknowns = 0;

    lovaq_encoder dut (
        .clk   (clk),
        .rst_n (rst_n),
        .therm (therm),
        .code  (code)
    );

    // ------------------------------------------------------------------------
    // Clock, 4 ns period
    // ------------------------------------------------------------------------
    initial clk = 1'b0;
    always #2 clk = ~clk;

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    task automatic expect_code(input string label, input logic [3:0] want);
        if ($isunknown(code)) begin
            unknowns = unknowns + 1;
            $display("UNKNOWN %s: code = %b", label, code);
        end else if (code !== want) begin
            failures = failures + 1;
            $display("FAIL %s: code = %0d, expected %0d", label, code, want);
        end else begin
            $display("ok %s: code = %0d", label, code);
        end
    endtask

    // Apply a pattern away from the edge, then read after the next rising edge.
    task automatic apply(input string label, input logic [14:0] pattern,
                         input logic [3:0] want);
        @(negedge clk);
        therm = pattern;
        @(posedge clk);
        #1;
        expect_code(label, want);
    endtask

    // ------------------------------------------------------------------------
    // Directed patterns
    // ------------------------------------------------------------------------
    initial begin
        rst_n = 1'b0;
        therm = 15'h7fff;
        #1;
        expect_code("reset, asynchronous", 4'd0);
        @(posedge clk);
        #1;
        expect_code("reset, clocked with all ones", 4'd0);
        @(negedge clk);
        rst_n = 1'b1;

        apply("all zero",                          15'b000000000000000, 4'd0);
        apply("all one",                           15'b111111111111111, 4'd15);
        apply("bits 1 to 4 = 1,1,0,1",             15'b000000000001011, 4'd3);
        apply("code 7",                            15'b000000001111111, 4'd7);
        apply("code 8",                            15'b000000011111111, 4'd8);
        apply("code 1",                            15'b000000000000001, 4'd1);
        apply("code 14",                           15'b011111111111111, 4'd14);
        apply("bubble at the bottom, bit 1 low",   15'b111111111111110, 4'd15);
        apply("bubble at the top, bit 14 low",     15'b101111111111111, 4'd14);
        apply("lone bit 15 above code 5",          15'b100000000011111, 4'd5);
        apply("bubble in the middle, bit 6 low",   15'b000000111011111, 4'd9);

        // Register holds between edges
        @(negedge clk);
        therm = 15'b000000000000111;
        #1;
        expect_code("held before the edge", 4'd9);
        @(posedge clk);
        #1;
        expect_code("taken at the edge", 4'd3);

        // Reset in mid-cycle clears at once
        #0.5;
        rst_n = 1'b0;
        #0.2;
        expect_code("reset in mid-cycle", 4'd0);
        rst_n = 1'b1;

        $display("failures = %0d", failures);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
