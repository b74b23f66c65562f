// Decodes the gain and phase trim codes, with every output held low in power-down.
module trim_decoder (
    input  logic        pd,
    input  logic [3:0]  gtrim,
    input  logic [3:0]  ptrim,
    output logic [15:0] gsel,   // one-hot gain tap
    output logic [3:0]  pth     // binary phase bank
);

    always_comb begin
        gsel = '0;
        pth  = '0;
        if (!pd) begin
            gsel[gtrim] = 1'b1;
            pth = ptrim;
        end
    end

endmodule
