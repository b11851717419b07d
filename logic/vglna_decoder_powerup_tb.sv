// -----------------------------------------------------------------------------
// vglna_decoder_powerup_tb.sv    Open gain pins behind pull-downs
// -----------------------------------------------------------------------------

module vglna_decoder_powerup_tb;

    // Nothing drives the pins, so each reads the weak 0 of its pull-down as on chip.
    tri0 [4:0]   pin;
    logic [30:0] unit;
    int          unknown = 0;

    vglna_decoder dut (.b(pin), .u(unit));

    initial begin
        #10;
        for (int line = 0; line < 31; line++)
            if ($isunknown(unit[line])) begin
                unknown++;
                $display("U%02d = %b after power-up", line, unit[line]);
            end

        $display("unknown_outputs = %0d", unknown);
        if (unknown != 0)
            $fatal(1, "decoder outputs unknown with the pins open");
        $finish;
    end

endmodule
