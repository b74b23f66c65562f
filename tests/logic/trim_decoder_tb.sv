`timescale 1ns / 1ps

module trim_decoder_tb;

    logic        pd;
    logic [3:0]  gtrim;
    logic [3:0]  ptrim;
    logic [15:0] gsel;
    logic [3:0]  pth;

    int passed = 0;
    int failed = 0;

    trim_decoder dut (.*);

    task automatic check(logic [15:0] want_gsel, logic [3:0] want_pth);
        #1;
        // Icarus keeps $isunknown of a concatenation true once it has seen an x, so each
        // vector is tested on its own.
        if ($isunknown(gsel) || $isunknown(pth) || gsel !== want_gsel || pth !== want_pth) begin
            failed++;
            if (failed <= 10)
                $display("FAIL pd=%b gtrim=%b ptrim=%b gsel=%b pth=%b", pd, gtrim, ptrim, gsel, pth);
        end else begin
            passed++;
        end
    endtask

    initial begin
        // POWER-UP
        // The codes may still be unknown while the digital supply comes up, and pd alone must
        // clear every output.
        pd = 1'b1;
        gtrim = 4'bx;
        ptrim = 4'bz;
        check('0, '0);

        // EVERY INPUT
        for (int vector = 0; vector < 512; vector++) begin
            {pd, gtrim, ptrim} = vector[8:0];
            check(pd ? '0 : 16'd1 << gtrim, pd ? '0 : ptrim);
        end

        $display("%0d passed, %0d failed", passed, failed);
        if (failed > 0)
            $fatal(1);
        $finish(0);
    end

endmodule
