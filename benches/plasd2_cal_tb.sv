// ==========================================================================
// plasd2_cal_tb.sv - self-checking testbench of plasd2_cal
// ==========================================================================
`timescale 1ns / 1ps

// --------------------------------------------------------------------------
// Second-order loop of the modulator in reals
// --------------------------------------------------------------------------
// The input is the offset left at the applied trim code. The comparator
// decides on the falling edge and this model moves bs 20 to 40 ns later. In
// the circuit bs changes when p2 rises, two RC delay gaps after the falling
// edge; in both, bs is stable at the rising edge, where the logic takes it.
module plasd2_loop_model #(
    parameter real OFFSET_AT_CODE_ZERO = 0.0,
    parameter real STEP                = 0.68e-3
) (
    input  logic       clk,
    input  logic [5:0] trim,
    output logic       bs
);
    localparam real REFERENCE = 1.25;

    real    v1 = 0.0;
    real    v2 = 0.0;
    real    v1_old;
    real    x;
    real    feedback;
    logic   decision;
    integer cycle = 0;

    initial bs = 1'b0;

    always @(negedge clk) begin
        decision = v2 > 0.0;
        feedback = decision ? REFERENCE : -REFERENCE;
        x        = OFFSET_AT_CODE_ZERO - STEP * trim;
        v1_old   = v1;
        v1       = v1 + 0.25 * (x - feedback);
        v2       = v2 + 0.25 * v1_old - 0.125 * feedback;
        bs      <= #(20 + cycle % 21) decision;
        cycle    = cycle + 1;
    end
endmodule

// --------------------------------------------------------------------------
// One calibration against the loop
// --------------------------------------------------------------------------
module plasd2_cal_case #(
    parameter        NAME    = "case",
    parameter real   ZERO_AT = 32.0,
    parameter real   STEP    = 0.68e-3
) (
    input  logic clk,
    input  logic rst_n,
    output logic finished,
    output int   failed
);
    localparam int SEARCH_CYCLES = 256 + 7 * 4160;
    localparam int HOLD_CYCLES   = 200;

    logic       bs;
    logic       cal_short;
    logic       cal_done;
    logic [5:0] trim;

    plasd2_loop_model #(.OFFSET_AT_CODE_ZERO(ZERO_AT * STEP), .STEP(STEP)) loop (
        .clk (clk),
        .trim(trim),
        .bs  (bs)
    );

    plasd2_cal dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .bs       (bs),
        .cal_short(cal_short),
        .cal_done (cal_done),
        .trim     (trim)
    );

    // Least |offset|, the lower code on a tie
    function automatic int expected_code();
        real best;
        real offset;
        int  code;
        best = 1.0e9;
        code = 0;
        for (int candidate = 0; candidate < 64; candidate++) begin
            offset = ZERO_AT * STEP - STEP * candidate;
            if (offset < 0.0)
                offset = -offset;
            if (offset < best) begin
                best = offset;
                code = candidate;
            end
        end
        return code;
    endfunction

    // Edges from the rise of cal_short to the rise of cal_done
    int         edges;
    logic       short_seen;
    logic       dropped;
    int         expected;
    logic [5:0] final_trim;
    logic       held;

    initial begin
        finished   = 1'b0;
        failed     = 0;
        edges      = 0;
        short_seen = 1'b0;
        dropped    = 1'b0;
        expected   = expected_code();

        // A reset during the search starts the count again
        @(posedge rst_n);
        while (!cal_done) begin
            @(posedge clk or negedge rst_n);
            if (!rst_n) begin
                edges      = 0;
                short_seen = 1'b0;
                dropped    = 1'b0;
                @(posedge rst_n);
                continue;
            end
            #1;
            if (cal_short || cal_done)
                edges = edges + 1;
            if (cal_short)
                short_seen = 1'b1;
            else if (short_seen && !cal_done)
                dropped = 1'b1;
        end

        // Final code
        final_trim = trim;
        if (final_trim == expected)
            $display("PASS %s final code %0d (expected %0d)", NAME, final_trim, expected);
        else begin
            $display("FAIL %s final code %0d (expected %0d)", NAME, final_trim, expected);
            failed = failed + 1;
        end

        // Sequence length and cal_short
        if (edges == SEARCH_CYCLES && !dropped && !cal_short)
            $display("PASS %s cal_done after %0d cycles of cal_short", NAME, edges);
        else begin
            $display("FAIL %s cal_done after %0d cycles (expected %0d), cal_short dropped early %0b, still high %0b",
                     NAME, edges, SEARCH_CYCLES, dropped, cal_short);
            failed = failed + 1;
        end

        // Result held
        held = 1'b1;
        repeat (HOLD_CYCLES) begin
            @(posedge clk);
            #1;
            if (trim !== final_trim || cal_done !== 1'b1 || cal_short !== 1'b0)
                held = 1'b0;
        end
        if (held)
            $display("PASS %s result held for %0d cycles", NAME, HOLD_CYCLES);
        else begin
            $display("FAIL %s result not held after cal_done", NAME);
            failed = failed + 1;
        end

        finished = 1'b1;
    end
endmodule

// --------------------------------------------------------------------------
// Testbench
// --------------------------------------------------------------------------
module plasd2_cal_tb;
    localparam real PERIOD      = 3906.25;
    localparam real STEP        = 0.68e-3;
    localparam int  CASES       = 14;
    localparam int  TIMEOUT     = 256 + 7 * 4160 + 20000;
    localparam int  DENSITY_RUN = 4096;

    logic clk = 1'b0;
    logic rst_n;
    logic restart_n;
    int   failures;

    always #(PERIOD / 2) clk = ~clk;

    // ----------------------------------------------------------------------
    // Calibrations
    // ----------------------------------------------------------------------
    // Zero crossings are given in trim codes. The two at 0.1 and 0.9 above
    // a code fail a controller that keeps the smaller signed sum, and the
    // last case is reset in the middle of its search.
    logic [CASES-1:0] finished;
    int               failed [CASES];

    plasd2_cal_case #(.NAME("zero_at_5.3"),    .ZERO_AT(5.3),  .STEP(STEP)) case0  (clk, rst_n, finished[0],  failed[0]);
    plasd2_cal_case #(.NAME("zero_at_18.6"),   .ZERO_AT(18.6), .STEP(STEP)) case1  (clk, rst_n, finished[1],  failed[1]);
    plasd2_cal_case #(.NAME("zero_at_32.0"),   .ZERO_AT(32.0), .STEP(STEP)) case2  (clk, rst_n, finished[2],  failed[2]);
    plasd2_cal_case #(.NAME("zero_at_44.7"),   .ZERO_AT(44.7), .STEP(STEP)) case3  (clk, rst_n, finished[3],  failed[3]);
    plasd2_cal_case #(.NAME("zero_at_57.4"),   .ZERO_AT(57.4), .STEP(STEP)) case4  (clk, rst_n, finished[4],  failed[4]);
    plasd2_cal_case #(.NAME("zero_at_23.1"),   .ZERO_AT(23.1), .STEP(STEP)) case5  (clk, rst_n, finished[5],  failed[5]);
    plasd2_cal_case #(.NAME("zero_at_40.9"),   .ZERO_AT(40.9), .STEP(STEP)) case6  (clk, rst_n, finished[6],  failed[6]);
    plasd2_cal_case #(.NAME("zero_at_62.1"),   .ZERO_AT(62.1), .STEP(STEP)) case7  (clk, rst_n, finished[7],  failed[7]);
    plasd2_cal_case #(.NAME("zero_at_0.3"),    .ZERO_AT(0.3),  .STEP(STEP)) case8  (clk, rst_n, finished[8],  failed[8]);
    plasd2_cal_case #(.NAME("zero_at_62.7"),   .ZERO_AT(62.7), .STEP(STEP)) case9  (clk, rst_n, finished[9],  failed[9]);
    plasd2_cal_case #(.NAME("zero_at_-4.0"),   .ZERO_AT(-4.0), .STEP(STEP)) case10 (clk, rst_n, finished[10], failed[10]);
    plasd2_cal_case #(.NAME("zero_at_67.5"),   .ZERO_AT(67.5), .STEP(STEP)) case11 (clk, rst_n, finished[11], failed[11]);
    plasd2_cal_case #(.NAME("zero_at_11.9"),   .ZERO_AT(11.9), .STEP(STEP)) case12 (clk, rst_n, finished[12], failed[12]);
    plasd2_cal_case #(.NAME("restart_at_36.1"), .ZERO_AT(36.1), .STEP(STEP)) case13 (clk, restart_n, finished[13], failed[13]);

    // ----------------------------------------------------------------------
    // Trim direction of the loop
    // ----------------------------------------------------------------------
    logic bs_low_code;
    logic bs_high_code;

    plasd2_loop_model #(.OFFSET_AT_CODE_ZERO(32.0 * STEP), .STEP(STEP)) loop_low (
        .clk (clk),
        .trim(6'd0),
        .bs  (bs_low_code)
    );

    plasd2_loop_model #(.OFFSET_AT_CODE_ZERO(32.0 * STEP), .STEP(STEP)) loop_high (
        .clk (clk),
        .trim(6'd63),
        .bs  (bs_high_code)
    );

    int ones_low_code  = 0;
    int ones_high_code = 0;

    initial begin
        repeat (64) @(posedge clk);
        repeat (DENSITY_RUN) begin
            @(posedge clk);
            ones_low_code  = ones_low_code + bs_low_code;
            ones_high_code = ones_high_code + bs_high_code;
        end
    end

    // ----------------------------------------------------------------------
    // Reset values
    // ----------------------------------------------------------------------
    function automatic int reset_value_errors(logic cal_short, logic cal_done, logic [5:0] trim);
        return int'(cal_short !== 1'b0) + int'(cal_done !== 1'b0) + int'(trim !== 6'd32);
    endfunction

    // ----------------------------------------------------------------------
    // Sequence
    // ----------------------------------------------------------------------
    initial begin
        failures  = 0;
        rst_n     = 1'b0;
        restart_n = 1'b0;
        repeat (4) @(posedge clk);

        if (reset_value_errors(case0.cal_short, case0.cal_done, case0.trim) == 0)
            $display("PASS outputs at their reset values during reset");
        else begin
            $display("FAIL outputs during reset: cal_short %b cal_done %b trim %0d",
                     case0.cal_short, case0.cal_done, case0.trim);
            failures = failures + 1;
        end

        @(negedge clk);
        rst_n     = 1'b1;
        restart_n = 1'b1;

        // Reset of the last case during its fourth window
        repeat (13000) @(posedge clk);
        #100;
        restart_n = 1'b0;
        #100;
        if (reset_value_errors(case13.cal_short, case13.cal_done, case13.trim) == 0)
            $display("PASS reset during the search returns the outputs at once");
        else begin
            $display("FAIL outputs after a reset during the search: cal_short %b cal_done %b trim %0d",
                     case13.cal_short, case13.cal_done, case13.trim);
            failures = failures + 1;
        end
        @(negedge clk);
        restart_n = 1'b1;
    end

    initial begin
        fork
            wait (&finished);
            repeat (TIMEOUT) @(posedge clk);
        join_any

        for (int index = 0; index < CASES; index++) begin
            if (!finished[index]) begin
                $display("FAIL case %0d did not finish in %0d cycles", index, TIMEOUT);
                failures = failures + 1;
            end
            failures = failures + failed[index];
        end

        if (ones_high_code < ones_low_code)
            $display("PASS code 63 lowers the ones density: %0d against %0d of %0d at code 0",
                     ones_high_code, ones_low_code, DENSITY_RUN);
        else begin
            $display("FAIL code 63 gives %0d ones against %0d of %0d at code 0",
                     ones_high_code, ones_low_code, DENSITY_RUN);
            failures = failures + 1;
        end

        $display("failures = %0d", failures);
        $finish;
    end
endmodule
