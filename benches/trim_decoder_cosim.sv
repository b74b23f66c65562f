// Presents the gate-level trim decoder to ngspice's d_cosim as one input and one output vector.
`timescale 1ns / 1ps

module trim_decoder_cosim (
    input  logic [8:0]  pins,    // pd, gtrim[3:0], ptrim[3:0]
    output logic [19:0] lines    // gsel[15:0], pth[3:0], inverted
);

    logic [15:0] gsel;
    logic [3:0]  pth;

    trim_decoder decoder (
        .pd    (pins[8]),
        .gtrim (pins[7:4]),
        .ptrim (pins[3:0]),
        .gsel  (gsel),
        .pth   (pth)
    );

    // d_cosim holds every output at 0 until Icarus first reports. The lines go out inverted,
    // so that the operating point sees every gain tap closed rather than the Q load open.
    assign lines = ~{gsel, pth};

endmodule
