// ==========================================================================
// plasd2_cal_reset_tb.sv - unknown outputs of plasd2_cal around reset
// ==========================================================================
`timescale 1ns / 1ps

module plasd2_cal_reset_tb;
    localparam real PERIOD        = 3906.25;
    localparam int  SEARCH_CYCLES = 256 + 7 * 4160;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       bs;
    logic       cal_short;
    logic       cal_done;
    logic [5:0] trim;
    int         unknown_outputs;
    logic [7:0] outputs;

    always #(PERIOD / 2) clk = ~clk;

    plasd2_cal dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .bs       (bs),
        .cal_short(cal_short),
        .cal_done (cal_done),
        .trim     (trim)
    );

    assign outputs = {cal_short, cal_done, trim};

    task automatic check(input string point);
        int unknown;
        unknown = 0;
        for (int index = 0; index < 8; index++)
            if ($isunknown(outputs[index]))
                unknown = unknown + 1;
        $display("%s: cal_short %b cal_done %b trim %b, %0d unknown",
                 point, cal_short, cal_done, trim, unknown);
        unknown_outputs = unknown_outputs + unknown;
    endtask

    // ----------------------------------------------------------------------
    // bs after the falling edge
    // ----------------------------------------------------------------------
    // bs stays unknown for the first half of reset. A fixed-seed LFSR then
    // drives it, so that the windows accumulate known bits.
    logic [15:0] lfsr = 16'hACE1;
    logic        bs_known = 1'b0;

    always @(negedge clk) begin
        lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        bs   <= #30 bs_known ? lfsr[0] : 1'bx;
    end

    // ----------------------------------------------------------------------
    // Check points
    // ----------------------------------------------------------------------
    initial begin
        unknown_outputs = 0;
        rst_n           = 1'b0;

        repeat (4) @(posedge clk);
        #100;
        check("reset, bs unknown");

        bs_known = 1'b1;
        repeat (4) @(posedge clk);
        #100;
        check("reset, bs known");

        @(negedge clk);
        rst_n = 1'b1;
        #100;
        check("released");
        for (int edge_index = 1; edge_index <= 4; edge_index++) begin
            @(posedge clk);
            #100;
            check($sformatf("edge %0d after release", edge_index));
        end

        repeat (SEARCH_CYCLES / 2) @(posedge clk);
        #100;
        check("mid-search");

        wait (cal_done === 1'b1);
        #100;
        check("cal_done");
        repeat (100) @(posedge clk);
        #100;
        check("100 cycles after cal_done");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // A controller that never finishes leaves its outputs unchecked
    initial begin
        #(PERIOD * (SEARCH_CYCLES + 1000));
        $display("cal_done did not rise within %0d cycles", SEARCH_CYCLES + 1000);
        $fatal(1);
    end
endmodule
