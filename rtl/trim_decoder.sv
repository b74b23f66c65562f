// Decodes the gain and phase trim codes, with both outputs cleared in power-down.
module trim_decoder (
    input  logic        pd,
    input  logic [3:0]  gtrim,
    input  logic [3:0]  ptrim,
    output logic [15:0] gsel,   // one-hot gain tap
    output logic [14:0] pth,    // thermometer phase bank
    output logic        pd_o
);

    always_comb begin
        gsel = '0;
        pth  = '0;
        if (!pd) begin
            gsel[gtrim] = 1'b1;
            for (int i = 0; i < 15; i++)
                pth[i] = (ptrim > 4'(i));
        end
    end

    assign pd_o = pd;

endmodule
