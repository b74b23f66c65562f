// Presents the trim decoder and the level shifters' logic to ngspice's d_cosim as one input and one output vector.
`timescale 1ns / 1ps

module trim_decoder_cosim (
    input  logic [8:0]  pins,   // pd, gtrim[3:0], ptrim[3:0]
    output logic [17:0] vcc_lines,   // pd_hv, pd_hv_b before its inverting driver, gsel_b[15:0]
    output logic [14:0] vddd_lines   // pth[14:0]
);

    logic [15:0] gsel;
    logic [14:0] pth;
    logic        pd_o;

    trim_decoder decoder (
        .pd    (pins[8]),
        .gtrim (pins[7:4]),
        .ptrim (pins[3:0]),
        .gsel  (gsel),
        .pth   (pth),
        .pd_o  (pd_o)
    );

    // ivlng passes ports as 32-bit words, so no vector is wider. ngspice solves the operating
    // point with every d_cosim output at 0, and the driver of pd_hv_b inverts, so that state is
    // powered up with every gain tap closed and an empty phase bank. The lines settle 1 ps later.
    assign vcc_lines = {pd_o, pd_o, ~gsel};
    assign vddd_lines = pth;

endmodule
