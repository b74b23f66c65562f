`timescale 1ns / 1ps

module trim_decoder_tb;

    logic        pd;
    logic [3:0]  gtrim;
    logic [3:0]  ptrim;
    logic [15:0] gsel;
    logic [14:0] pth;
    logic        pd_o;

    int passed = 0;
    int failed = 0;

    trim_decoder dut (.*);

    // REFERENCE
    function automatic logic [15:0] expected_gsel(logic power_down, logic [3:0] code);
        return power_down ? 16'd0 : 16'd1 << code;
    endfunction

    function automatic logic [14:0] expected_pth(logic power_down, logic [3:0] code);
        return power_down ? 15'd0 : 15'((16'd1 << code) - 16'd1);
    endfunction

    task automatic check();
        #1;
        if ($isunknown({gsel, pth, pd_o})
                || gsel !== expected_gsel(pd, gtrim)
                || pth !== expected_pth(pd, ptrim)
                || pd_o !== pd) begin
            failed++;
            if (failed <= 10)
                $display("FAIL pd=%b gtrim=%b ptrim=%b gsel=%b pth=%b pd_o=%b",
                         pd, gtrim, ptrim, gsel, pth, pd_o);
        end else begin
            passed++;
        end
    endtask

    initial begin
        // POWER-DOWN WITH UNDRIVEN CODES
        // The codes can still be unknown while the digital domain starts up, so the
        // outputs must settle from pd alone.
        pd = 1'b1;
        gtrim = 4'bx;
        ptrim = 4'bz;
        check();

        // EVERY CODE
        for (int vector = 0; vector < 512; vector++) begin
            {pd, gtrim, ptrim} = vector[8:0];
            check();
        end

        $display("%0d passed, %0d failed", passed, failed);
        if (failed > 0)
            $fatal(1);
        $finish(0);
    end

endmodule
