// ============================================================================
// lovaq_adc_model.sv : real-number model of the Lovaq converter
// ============================================================================

`timescale 1ns / 1ps

module lovaq_adc_model (
    input  var real     vin,
    input  logic        clk,
    input  logic        rst_n,
    output logic [14:0] therm,
    output logic [3:0]  code
);

    localparam int THRESHOLDS = 15;

    // ------------------------------------------------------------------------
    // Parameters and levels
    // ------------------------------------------------------------------------
    real delay_ns;
    real tap_v    [1:THRESHOLDS];
    real offset_v [1:THRESHOLDS];
    real sigma_v  [1:THRESHOLDS];
    real z        [1:THRESHOLDS];
    real level    [1:THRESHOLDS];

    function automatic void update_levels();
        for (int k = 1; k <= THRESHOLDS; k++)
            level[k] = tap_v[k] + offset_v[k] + z[k] * sigma_v[k];
    endfunction

    // ------------------------------------------------------------------------
    // Mismatch draws
    // ------------------------------------------------------------------------
    // Each z is drawn in millionths because $dist_normal returns an integer.
    task automatic draw_mismatch(input int seed);
        int state;
        state = seed;
        for (int k = 1; k <= THRESHOLDS; k++)
            z[k] = $dist_normal(state, 0, 1_000_000) / 1.0e6;
        update_levels();
    endtask

    task automatic clear_mismatch();
        for (int k = 1; k <= THRESHOLDS; k++)
            z[k] = 0.0;
        update_levels();
    endtask

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------
    function automatic bit is_index(string token);
        if (token.len() == 0 || token.len() > 2)
            return 0;
        for (int i = 0; i < token.len(); i++)
            if (token[i] < "0" || token[i] > "9")
                return 0;
        return 1;
    endfunction

    // Icarus reads "." or "5e" as a number, which the screen below refuses
    function automatic bit is_number(string token);
        int  digits;
        byte character;
        digits = 0;
        for (int i = 0; i < token.len(); i++) begin
            character = token[i];
            if (character >= "0" && character <= "9")
                digits++;
            else if (character != "+" && character != "-" && character != "."
                     && character != "e" && character != "E")
                return 0;
        end
        character = token[token.len() - 1];
        return digits > 0 && ((character >= "0" && character <= "9") || character == ".");
    endfunction

    task automatic load_parameters(input string path);
        int    file;
        int    line_number;
        int    count;
        int    index;
        int    cut;
        string line;
        string key;
        string first;
        string second;
        string extra;
        real   value;
        bit    seen_delay;
        bit    seen_tap    [1:THRESHOLDS];
        bit    seen_offset [1:THRESHOLDS];
        bit    seen_sigma  [1:THRESHOLDS];

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "lovaq_adc_model: cannot open parameter file '%s'", path);

        seen_delay = 0;
        for (int k = 1; k <= THRESHOLDS; k++) begin
            seen_tap[k]    = 0;
            seen_offset[k] = 0;
            seen_sigma[k]  = 0;
        end

        line_number = 0;
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0)
                break;
            line_number++;

            // Comment and blank lines
            cut = -1;
            for (int i = 0; i < line.len() && cut < 0; i++)
                if (line[i] == "#")
                    cut = i;
            if (cut >= 0)
                line = line.substr(0, cut - 1);
            key = "";
            if ($sscanf(line, "%s", key) != 1)
                continue;

            first  = "";
            second = "";
            count  = $sscanf(line, "%s %s %s %s", key, first, second, extra);

            if (key == "delay_ns") begin
                if (count != 2 || !is_number(first) || $sscanf(first, "%f", value) != 1)
                    $fatal(1, "lovaq_adc_model: %s line %0d: expected 'delay_ns VALUE'",
                           path, line_number);
                if (seen_delay)
                    $fatal(1, "lovaq_adc_model: %s line %0d: delay_ns given twice",
                           path, line_number);
                if (value < 0.0)
                    $fatal(1, "lovaq_adc_model: %s line %0d: negative delay %f ns",
                           path, line_number, value);
                delay_ns   = value;
                seen_delay = 1;
                continue;
            end

            if (key != "tap_v" && key != "offset_v" && key != "sigma_v")
                $fatal(1, "lovaq_adc_model: %s line %0d: unknown entry '%s'",
                       path, line_number, key);
            if (count != 3 || !is_index(first) || !is_number(second)
                || $sscanf(second, "%f", value) != 1)
                $fatal(1, "lovaq_adc_model: %s line %0d: expected '%s K VALUE'",
                       path, line_number, key);
            void'($sscanf(first, "%d", index));
            if (index < 1 || index > THRESHOLDS)
                $fatal(1, "lovaq_adc_model: %s line %0d: threshold %0d outside 1 to %0d",
                       path, line_number, index, THRESHOLDS);

            if (key == "tap_v") begin
                if (seen_tap[index])
                    $fatal(1, "lovaq_adc_model: %s line %0d: tap_v %0d given twice",
                           path, line_number, index);
                tap_v[index]    = value;
                seen_tap[index] = 1;
            end else if (key == "offset_v") begin
                if (seen_offset[index])
                    $fatal(1, "lovaq_adc_model: %s line %0d: offset_v %0d given twice",
                           path, line_number, index);
                offset_v[index]    = value;
                seen_offset[index] = 1;
            end else begin
                if (seen_sigma[index])
                    $fatal(1, "lovaq_adc_model: %s line %0d: sigma_v %0d given twice",
                           path, line_number, index);
                if (value < 0.0)
                    $fatal(1, "lovaq_adc_model: %s line %0d: negative sigma_v %0d",
                           path, line_number, index);
                sigma_v[index]    = value;
                seen_sigma[index] = 1;
            end
        end
        $fclose(file);

        // Every entry present
        if (!seen_delay)
            $fatal(1, "lovaq_adc_model: %s: delay_ns missing", path);
        for (int k = 1; k <= THRESHOLDS; k++) begin
            if (!seen_tap[k])
                $fatal(1, "lovaq_adc_model: %s: tap_v %0d missing", path, k);
            if (!seen_offset[k])
                $fatal(1, "lovaq_adc_model: %s: offset_v %0d missing", path, k);
            if (!seen_sigma[k])
                $fatal(1, "lovaq_adc_model: %s: sigma_v %0d missing", path, k);
        end
    endtask

    initial begin
        string path;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "lovaq_adc_model: no parameter file, give +params=FILE");
        load_parameters(path);
        clear_mismatch();
    end

    // ------------------------------------------------------------------------
    // Comparators
    // ------------------------------------------------------------------------
    // Decisions go out with a transport delay. Every decision is kept in
    // order even where the delay passes the clock period.
    always @(posedge clk) begin
        logic [14:0] decision;
        for (int k = 1; k <= THRESHOLDS; k++)
            decision[k-1] = vin > level[k];
        therm <= #(delay_ns) decision;
    end

    // ------------------------------------------------------------------------
    // Encoder
    // ------------------------------------------------------------------------
    lovaq_encoder encoder (
        .clk   (clk),
        .rst_n (rst_n),
        .therm (therm),
        .code  (code)
    );

endmodule
