// ==========================================================================
// plasd2_cal_replay_tb.sv - plasd2_cal fed from a recorded bit stream
// ==========================================================================
// Run with +bits=FILE, one bit a line. Line 1 is consumed on the edge on
// which cal_short rises, whatever trim the controller applies.
`timescale 1ns / 1ps

module plasd2_cal_replay_tb;
    localparam real PERIOD        = 3906.25;
    localparam int  SEARCH_CYCLES = 256 + 7 * 4160;
    localparam int  WINDOWS       = 7;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       bs;
    logic       cal_short;
    logic       cal_done;
    logic [5:0] trim;

    always #(PERIOD / 2) clk = ~clk;

    plasd2_cal dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .bs       (bs),
        .cal_short(cal_short),
        .cal_done (cal_done),
        .trim     (trim)
    );

    // ----------------------------------------------------------------------
    // Window sums
    // ----------------------------------------------------------------------
    // Read in the active region of the edge, before the controller's own
    // registers update, so trim is the code that the window measured.
    int windows = 0;

    always @(posedge clk) begin
        if (dut.window_end) begin
            $display("window %0d %0d", trim, dut.total);
            windows = windows + 1;
        end
    end

    // ----------------------------------------------------------------------
    // Bits
    // ----------------------------------------------------------------------
    string path;
    int    file;
    int    value;
    int    count;

    initial begin
        rst_n = 1'b0;
        bs    = 1'b0;

        if (!$value$plusargs("bits=%s", path))
            $fatal(1, "no +bits=FILE given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);

        repeat (4) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;

        // Two edges for the reset synchroniser
        repeat (2) @(posedge clk);

        for (int line = 1; line <= SEARCH_CYCLES; line++) begin
            @(negedge clk);
            count = $fscanf(file, "%d", value);
            if (count != 1 || (value != 0 && value != 1))
                $fatal(1, "%s: no bit on line %0d", path, line);
            #30 bs = value[0];

            @(posedge clk);
            #1;
            if (line == 1 && cal_short !== 1'b1)
                $fatal(1, "cal_short did not rise on the edge of line 1");
            if (line < SEARCH_CYCLES && cal_done !== 1'b0)
                $fatal(1, "cal_done rose on line %0d", line);
        end

        if ($fscanf(file, "%d", value) == 1)
            $fatal(1, "%s has more than %0d bits", path, SEARCH_CYCLES);
        $fclose(file);

        if (cal_done !== 1'b1 || cal_short !== 1'b0)
            $fatal(1, "cal_done did not rise on the last line");
        if (windows != WINDOWS)
            $fatal(1, "%0d windows instead of %0d", windows, WINDOWS);
        $display("final %0d", trim);
        $finish;
    end
endmodule
