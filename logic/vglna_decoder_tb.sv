// -----------------------------------------------------------------------------
// vglna_decoder_tb.sv    Decoder against a thermometer model, every code
// -----------------------------------------------------------------------------

module vglna_decoder_tb;

    logic [4:0]  code;
    logic [30:0] unit;
    int          failures = 0;
    int          checks   = 0;

    vglna_decoder dut (.b(code), .u(unit));

    // ---- model ----
    // Ones are filled in from line 0 upward, one per code step.
    function automatic logic [30:0] thermometer(input int value);
        logic [30:0] word = '0;
        int          filled = 0;
        while (filled < value) begin
            word[filled] = 1'b1;
            filled++;
        end
        return word;
    endfunction

    task automatic apply(input int value);
        logic [30:0] expected;
        code = 5'(value);
        #10;
        expected = thermometer(value);
        for (int line = 0; line < 31; line++) begin
            checks++;
            if (unit[line] !== expected[line]) begin
                failures++;
                $display("code %0d: U%02d = %b, expected %b", value, line, unit[line], expected[line]);
            end
        end
    endtask

    initial begin
        // ---- every code ----
        for (int value = 0; value < 32; value++)
            apply(value);

        // ---- one-code steps up, then down ----
        apply(0);
        for (int value = 1; value < 32; value++)
            apply(value);
        for (int value = 30; value >= 0; value--)
            apply(value);

        // ---- full-scale steps ----
        apply(0);
        apply(31);
        apply(0);

        // Every step above is 31 output checks; a short count means a loop was skipped.
        if (checks != 31 * (32 + 1 + 31 + 31 + 3))
            $fatal(1, "only %0d output checks ran", checks);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "decoder differs from its model");
        $finish;
    end

endmodule
