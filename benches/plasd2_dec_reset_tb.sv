// ==========================================================================
// plasd2_dec_reset_tb.sv - unknown outputs of plasd2_dec around reset
// ==========================================================================
`timescale 1ns / 1ps

module plasd2_dec_reset_tb;
    localparam real PERIOD       = 3906.25;
    localparam int  RESET_CYCLES = 6;

    // Edges after each release, counted from edge 0
    localparam int  CAL_RISE     = 3000;
    localparam int  MODE_RISE    = 9013;
    localparam int  MODE_FALL    = 16049;
    localparam int  ORDER_RISE   = 17031;
    localparam int  CAL_FALL     = 20000;
    localparam int  CAL_RETURN   = 21000;
    localparam int  ORDER_FALL   = 23011;
    localparam int  FIRST_RUN    = 26000;
    localparam int  SECOND_RUN   = 9000;

    logic               clk = 1'b0;
    logic               rst_n;
    logic               bs;
    logic               cal_done;
    logic               mode;
    logic               order;
    logic signed [19:0] word;
    logic               word_valid;
    logic [15:0]        lfsr         = 16'hACE1;
    logic               inputs_known = 1'b0;
    logic               cal_level    = 1'b0;
    logic               mode_level   = 1'b0;
    logic               order_level  = 1'b0;

    always #(PERIOD / 2) clk = ~clk;

    plasd2_dec dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .bs        (bs),
        .cal_done  (cal_done),
        .mode      (mode),
        .order     (order),
        .word      (word),
        .word_valid(word_valid)
    );

    // ----------------------------------------------------------------------
    // Output watch
    // ----------------------------------------------------------------------
    // Every rising edge counts, in reset as well as in operation.
    int unknown_outputs    = 0;
    int reset_value_errors = 0;
    int words              = 0;
    int averages           = 0;

    always @(posedge clk) begin
        if ($isunknown(word) || $isunknown(word_valid)) begin
            unknown_outputs = unknown_outputs + 1;
            if (unknown_outputs <= 20)
                $display("FAIL unknown output at %0t: word %b word_valid %b", $time, word, word_valid);
        end
        if (word_valid === 1'b1) begin
            words = words + 1;
            if (mode_level)
                averages = averages + 1;
        end
        if (rst_n === 1'b0 && (word !== 20'd0 || word_valid !== 1'b0)) begin
            reset_value_errors = reset_value_errors + 1;
            $display("FAIL outputs in reset at %0t: word %b word_valid %b", $time, word, word_valid);
        end
    end

    // ----------------------------------------------------------------------
    // Inputs
    // ----------------------------------------------------------------------
    // Every input is unknown in reset and at the first release edge, and
    // cal_done also at the second, since no flop but the falling-edge flop
    // of order takes an input before edge 0. A fixed-seed LFSR then drives
    // bs 20 to 40 ns after the falling edge.
    always @(negedge clk) begin
        lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        bs   <= #(20 + lfsr[3:0]) inputs_known ? lfsr[0] : 1'bx;
    end

    always @(posedge clk) begin
        #1 cal_done = inputs_known ? cal_level : 1'bx;
    end

    always @(posedge clk) begin
        #(PERIOD / 4);
        mode  = inputs_known ? mode_level : 1'bx;
        order = inputs_known ? order_level : 1'bx;
    end

    // ----------------------------------------------------------------------
    // Reset and release
    // ----------------------------------------------------------------------
    task automatic release_reset();
        repeat (RESET_CYCLES) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        @(posedge clk);
        #(PERIOD / 8) inputs_known = 1'b1;
        @(posedge clk);
    endtask

    // Returns just after the edge before edge_number
    task automatic run_to(input int edge_number, inout int edge_now);
        while (edge_now < edge_number) begin
            @(posedge clk);
            edge_now = edge_now + 1;
        end
    endtask

    int edge_now;

    initial begin
        #10 rst_n = 1'b0;
        release_reset();

        // First run, both modes, both orders and a drop of cal_done
        edge_now = 0;
        run_to(CAL_RISE - 1, edge_now);
        cal_level = 1'b1;
        run_to(MODE_RISE - 2, edge_now);
        mode_level = 1'b1;
        run_to(MODE_FALL - 2, edge_now);
        mode_level = 1'b0;
        run_to(ORDER_RISE - 2, edge_now);
        order_level = 1'b1;
        run_to(CAL_FALL - 1, edge_now);
        cal_level = 1'b0;
        run_to(CAL_RETURN - 1, edge_now);
        cal_level = 1'b1;
        run_to(ORDER_FALL - 2, edge_now);
        order_level = 1'b0;
        run_to(FIRST_RUN, edge_now);

        // Reset in mid-cycle, inputs unknown again, then a run in mode 1
        // and order high
        #(PERIOD / 3);
        rst_n        = 1'b0;
        inputs_known = 1'b0;
        cal_level    = 1'b1;
        mode_level   = 1'b1;
        order_level  = 1'b1;
        release_reset();
        edge_now = 0;
        run_to(SECOND_RUN, edge_now);

        $display("words = %0d", words);
        $display("averages = %0d", averages);
        $display("reset_value_errors = %0d", reset_value_errors);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // A stalled sequence leaves the outputs unchecked
    initial begin
        repeat (FIRST_RUN + SECOND_RUN + 4 * RESET_CYCLES + 100) @(posedge clk);
        $fatal(1, "the reset sequence did not finish");
    end
endmodule
