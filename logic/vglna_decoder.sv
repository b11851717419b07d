// -----------------------------------------------------------------------------
// vglna_decoder.sv    Gain code to 31 unit lines
// -----------------------------------------------------------------------------

module vglna_decoder (
    input  logic [4:0]  b,
    output logic [30:0] u
);

    always_comb begin
        for (int i = 0; i < 31; i++)
            u[i] = (b > 5'(i));
    end

endmodule
