// ==========================================================================
// plasd2_dec_tb.sv - self-checking testbench of plasd2_dec
// ==========================================================================
`timescale 1ns / 1ps

module plasd2_dec_tb;
    localparam real PERIOD          = 3906.25;
    localparam int  RESET_CYCLES    = 4;
    localparam int  RELEASE_EDGES   = 2;
    localparam int  WORD_LATENCY    = 65;
    localparam int  AVERAGE_LATENCY = 65;
    localparam int  PRINTED_FAILS   = 100;

    logic               clk = 1'b0;
    logic               rst_n;
    logic               bs;
    logic               cal_done;
    logic               mode;
    logic               order;
    logic signed [19:0] word;
    logic               word_valid;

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
    // Stimulus and expected outputs
    // ----------------------------------------------------------------------
    // Each stimulus line holds bs, cal_done, mode and order for one edge.
    // Each expected line holds the index, value and mode of one output.
    logic [3:0] stimulus [];
    int         expected_index [];
    int         expected_value [];
    int         expected_mode [];
    int         edges;
    int         outputs;

    task automatic load_stimulus(input string path);
        int         file;
        int         count;
        logic [3:0] line;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open the stimulus file %s", path);
        if ($fscanf(file, "edges %d\n", edges) != 1 || edges <= 0)
            $fatal(1, "%s has no edge count", path);
        stimulus = new[edges];
        for (int index = 0; index < edges; index++) begin
            count = $fscanf(file, "%b\n", line);
            if (count != 1 || $isunknown(line))
                $fatal(1, "%s ends or breaks at edge %0d of %0d", path, index, edges);
            stimulus[index] = line;
        end
        $fclose(file);
    endtask

    task automatic load_expected(input string path);
        int file;
        int count;
        int index_read;
        int value_read;
        int mode_read;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open the expected file %s", path);
        if ($fscanf(file, "outputs %d\n", outputs) != 1 || outputs < 0)
            $fatal(1, "%s has no output count", path);
        expected_index = new[outputs];
        expected_value = new[outputs];
        expected_mode  = new[outputs];
        for (int index = 0; index < outputs; index++) begin
            count = $fscanf(file, "%d %d %d\n", index_read, value_read, mode_read);
            if (count != 3)
                $fatal(1, "%s ends or breaks at output %0d of %0d", path, index, outputs);
            expected_index[index] = index_read;
            expected_value[index] = value_read;
            expected_mode[index]  = mode_read;
        end
        $fclose(file);
    endtask

    function automatic int output_edge(input int index);
        return 64 * expected_index[index] + 64 +
               (expected_mode[index] != 0 ? AVERAGE_LATENCY : WORD_LATENCY);
    endfunction

    // ----------------------------------------------------------------------
    // Output checks
    // ----------------------------------------------------------------------
    int          failures = 0;
    int          checked  = 0;
    int          next     = 0;
    logic [19:0] held     = 20'd0;

    task automatic fail(input string message);
        failures = failures + 1;
        if (failures <= PRINTED_FAILS)
            $display("FAIL %s", message);
        else if (failures == PRINTED_FAILS + 1)
            $display("FAIL further failures are counted but not printed");
    endtask

    // Runs at the rising edge, before the flops update, so it sees the
    // outputs as they stand just before that edge.
    task automatic check_edge(input int edge_number);
        logic [19:0] expected;

        while (next < outputs && output_edge(next) < edge_number) begin
            fail($sformatf("output %0d (value %0d, mode %0d) missing at edge %0d",
                           expected_index[next], expected_value[next], expected_mode[next],
                           output_edge(next)));
            next = next + 1;
        end

        if (word_valid === 1'b1) begin
            if (next < outputs && output_edge(next) == edge_number) begin
                expected = 20'(expected_value[next]);
                if (word !== expected)
                    fail($sformatf("output %0d at edge %0d reads %0d, expected %0d (mode %0d)",
                                   expected_index[next], edge_number, word,
                                   expected_value[next], expected_mode[next]));
                checked = checked + 1;
                next    = next + 1;
            end else begin
                fail($sformatf("unexpected output %0d at edge %0d", word, edge_number));
            end
            held = word;
        end else if (word_valid !== 1'b0) begin
            fail($sformatf("word_valid unknown at edge %0d", edge_number));
        end else begin
            if (word !== held)
                fail($sformatf("word changed to %0d without word_valid at edge %0d",
                               word, edge_number));
        end
    endtask

    // ----------------------------------------------------------------------
    // Sequence
    // ----------------------------------------------------------------------
    // cal_done moves 1 ns after a rising edge like a flop of plasd2_cal,
    // mode and order a quarter period later, and bs 20 to 40 ns after the
    // falling edge. order is thus taken by the falling edge before the
    // rising edge of its row.
    string      stimulus_path;
    string      expected_path;
    logic       finished = 1'b0;
    logic [3:0] row;
    int         beyond;

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_path))
            $fatal(1, "no +stimulus=FILE given");
        if (!$value$plusargs("expected=%s", expected_path))
            $fatal(1, "no +expected=FILE given");
        load_stimulus(stimulus_path);
        load_expected(expected_path);

        rst_n    = 1'b0;
        bs       = 1'b0;
        cal_done = 1'b0;
        mode     = 1'b0;
        order    = 1'b0;
        repeat (RESET_CYCLES) @(posedge clk);

        @(negedge clk);
        rst_n = 1'b1;
        for (int edge_number = -RELEASE_EDGES; edge_number < 0; edge_number++) begin
            @(posedge clk);
            check_edge(edge_number);
        end

        for (int edge_number = 0; edge_number < edges; edge_number++) begin
            row = stimulus[edge_number];
            #1 cal_done = row[2];
            #(PERIOD / 4 - 1);
            mode  = row[1];
            order = row[0];
            @(negedge clk);
            bs <= #(20 + edge_number % 21) row[3];
            @(posedge clk);
            check_edge(edge_number);
        end

        beyond = outputs - next;
        $display("edges = %0d", edges);
        $display("words = %0d", checked);
        $display("beyond_record = %0d", beyond);
        $display("failures = %0d", failures);
        finished = 1'b1;
        $finish;
    end

    // A stalled sequence must not pass
    initial begin
        wait (edges > 0);
        repeat (RESET_CYCLES + RELEASE_EDGES + edges + 16) @(posedge clk);
        if (!finished)
            $fatal(1, "the sequence did not finish within %0d edges", edges + 16);
    end
endmodule
