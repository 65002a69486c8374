// ==========================================================================
// plasd2_dec.sv - decimator from bit stream to 20-bit words
// ==========================================================================

// Edge 0 is the third rising edge after rst_n rises, the first at which the
// integrators take a bit. The newest sample of word m is taken at edge
// 64m + 64, and word_valid is seen high at edge 64m + 64 + 65 in both modes
// (L = L1 = 65).

module plasd2_dec (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               bs,
    input  logic               cal_done,
    input  logic               mode,
    input  logic               order,
    output logic signed [19:0] word,
    output logic               word_valid
);

    `include "plasd2_dec_coefficients.svh"

    // ----------------------------------------------------------------------
    // Constants
    // ----------------------------------------------------------------------
    localparam int                 COMB_WIDTH   = 22;
    localparam int                 SAMPLE_WIDTH = 18;
    localparam int                 ACC_WIDTH    = 36;
    localparam int                 SUM_WIDTH    = 24;
    localparam int                 ENTRIES      = DEC_TAPS + 1;
    localparam logic [11:0]        CLEAN_AGE    = 12'd2112;
    localparam logic signed [21:0] WORD_MAX     =  22'sd524287;
    localparam logic signed [21:0] WORD_MIN     = -22'sd524287;

    // ----------------------------------------------------------------------
    // Reset release
    // ----------------------------------------------------------------------
    // The release passes two flops, as in plasd2_cal, so every register
    // below leaves reset together and edge 0 falls on the third rising edge.
    logic [1:0] release_sync;
    logic       run_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};
    end

    assign run_n = release_sync[1];

    // ----------------------------------------------------------------------
    // Schedule
    // ----------------------------------------------------------------------
    // phase is the edge number modulo 64. A sample is taken when its low
    // five bits are zero, and a sweep runs on phases 1 to 63.
    logic [5:0] phase;
    logic       sample_edge;
    logic       sweep_start;
    logic       first_product;

    assign sample_edge   = (phase[4:0] == 5'd0);
    assign sweep_start   = (phase == 6'd0);
    assign first_product = (phase == 6'd1);

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n)
            phase <= 6'd0;
        else
            phase <= phase + 6'd1;
    end

    // ----------------------------------------------------------------------
    // Comb integrators
    // ----------------------------------------------------------------------
    logic signed [COMB_WIDTH-1:0] integrator [4];
    logic signed [COMB_WIDTH-1:0] input_step;

    assign input_step = bs ? COMB_WIDTH'(1) : COMB_WIDTH'(-1);

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            for (int stage = 0; stage < 4; stage++)
                integrator[stage] <= '0;
        end else begin
            integrator[0] <= integrator[0] + input_step;
            for (int stage = 1; stage < 4; stage++)
                integrator[stage] <= integrator[stage] + integrator[stage-1];
        end
    end

    // ----------------------------------------------------------------------
    // Comb differentiators
    // ----------------------------------------------------------------------
    // Edge 0 counts as a sample edge too. The integrators are still zero
    // there, so it leaves the delays at zero and writes zero into entry 63,
    // which is the slot of sample -1.
    logic signed [COMB_WIDTH-1:0] delay [4];
    logic signed [COMB_WIDTH-1:0] difference [5];

    always_comb begin
        difference[0] = integrator[3];
        for (int stage = 0; stage < 4; stage++)
            difference[stage+1] = difference[stage] - delay[stage];
    end

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            for (int stage = 0; stage < 4; stage++)
                delay[stage] <= '0;
        end else if (sample_edge) begin
            for (int stage = 0; stage < 4; stage++)
                delay[stage] <= difference[stage];
        end
    end

    // ----------------------------------------------------------------------
    // Sample rounding
    // ----------------------------------------------------------------------
    logic signed [COMB_WIDTH-1:0]   comb_out;
    logic signed [COMB_WIDTH-1:0]   comb_rounded;
    logic signed [SAMPLE_WIDTH-1:0] sample;

    assign comb_out     = difference[4];
    assign comb_rounded = comb_out + COMB_WIDTH'(8) - COMB_WIDTH'(comb_out[COMB_WIDTH-1]);
    assign sample       = SAMPLE_WIDTH'(comb_rounded >>> 4);

    // ----------------------------------------------------------------------
    // Sample buffer
    // ----------------------------------------------------------------------
    // A new sample lands halfway through each sweep. It goes into the one
    // entry that the sweep does not read, which is why the buffer holds 64
    // entries for 63 taps and the read pointer is latched at the start.
    logic signed [SAMPLE_WIDTH-1:0] buffer [ENTRIES];
    logic [5:0]                     write_pointer;
    logic [5:0]                     read_pointer;
    logic signed [SAMPLE_WIDTH-1:0] read_sample;

    assign read_sample = buffer[read_pointer];

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            for (int entry = 0; entry < ENTRIES; entry++)
                buffer[entry] <= '0;
            write_pointer <= 6'd63;
        end else if (sample_edge) begin
            buffer[write_pointer] <= sample;
            write_pointer         <= write_pointer + 6'd1;
        end
    end

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n)
            read_pointer <= 6'd0;
        else if (sweep_start)
            read_pointer <= write_pointer;
        else
            read_pointer <= read_pointer - 6'd1;
    end

    // ----------------------------------------------------------------------
    // Multiply-accumulate
    // ----------------------------------------------------------------------
    // Phase p applies tap p - 1. The taps are symmetric, so the tap of
    // index 63 - p, the bitwise complement of phase, is the same value and
    // saves a decrement.
    logic signed [DEC_TAP_WIDTH-1:0]             tap;
    logic signed [DEC_TAP_WIDTH+SAMPLE_WIDTH-1:0] product;
    logic signed [ACC_WIDTH-1:0]                  accumulator;

    assign tap     = dec_tap(~phase);
    assign product = tap * read_sample;

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n)
            accumulator <= '0;
        else if (first_product)
            accumulator <= ACC_WIDTH'(product);
        else if (!sweep_start)
            accumulator <= accumulator + ACC_WIDTH'(product);
    end

    // ----------------------------------------------------------------------
    // Word rounding and saturation
    // ----------------------------------------------------------------------
    logic signed [ACC_WIDTH-1:0] acc_rounded;
    logic signed [21:0]          filtered;
    logic signed [19:0]          filter_word;

    assign acc_rounded = accumulator + ACC_WIDTH'(1 << (DEC_FRACTION - 1)) -
                         ACC_WIDTH'(accumulator[ACC_WIDTH-1]);
    assign filtered    = 22'(acc_rounded >>> DEC_FRACTION);

    assign filter_word = (filtered > WORD_MAX) ? WORD_MAX[19:0] :
                         (filtered < WORD_MIN) ? WORD_MIN[19:0] : filtered[19:0];

    // ----------------------------------------------------------------------
    // Order retiming
    // ----------------------------------------------------------------------
    // order is taken on the falling edge, where the modulator retimes it, so
    // both switch loops at the same cycle boundary. The decision at the next
    // rising edge is the new loop's first, and it arrives here as the bit of
    // the edge after. The modulator's latch is open through phi2 and passes a
    // later change at once, so the modulator may switch a cycle before this
    // flop but never after it. order_sync then follows like mode_sync, which
    // puts the restart one edge after the new loop's first bit.
    logic       order_fall;
    logic [1:0] order_sync;

    always_ff @(negedge clk or negedge run_n) begin
        if (!run_n)
            order_fall <= 1'b0;
        else
            order_fall <= order;
    end

    // ----------------------------------------------------------------------
    // Restarts
    // ----------------------------------------------------------------------
    // age counts the edges since the latest restart and stops at CLEAN_AGE,
    // the 2,048 edges that a word spans plus the 64 of one word. A change
    // of cal_done restarts at the edge that first sees it, so the word
    // judged on that edge is held back. plasd2_cal raises cal_done on such
    // an edge (29,376), and that word holds the shorted input. A change of
    // the synchronised mode or order is seen one flop early and restarts at
    // the next edge.
    logic [1:0]  mode_sync;
    logic        cal_done_last;
    logic        cal_change;
    logic        mode_change;
    logic        order_change;
    logic [11:0] age;
    logic        clean;

    assign cal_change   = (cal_done != cal_done_last);
    assign mode_change  = (mode_sync[0] != mode_sync[1]);
    assign order_change = (order_sync[0] != order_sync[1]);
    assign clean        = cal_done && !cal_change && (age == CLEAN_AGE);

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            mode_sync     <= 2'b00;
            order_sync    <= 2'b00;
            cal_done_last <= 1'b0;
            age           <= 12'd0;
        end else begin
            mode_sync     <= {mode_sync[0], mode};
            order_sync    <= {order_sync[0], order_fall};
            cal_done_last <= cal_done;
            if (mode_change || order_change)
                age <= 12'd0;
            else if (cal_change)
                age <= 12'd1;
            else if (age != CLEAN_AGE)
                age <= age + 12'd1;
        end
    end

    // ----------------------------------------------------------------------
    // Word bookkeeping
    // ----------------------------------------------------------------------
    // The word of a sweep is judged at its start, when its newest sample is
    // taken, and the verdict is carried to the end of the sweep. Blocks of
    // the averaging mode count clean words from the first after a restart.
    logic       sweep_clean;
    logic       sweep_average;
    logic       block_first;
    logic       block_last;
    logic [3:0] block_position;

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            sweep_clean    <= 1'b0;
            sweep_average  <= 1'b0;
            block_first    <= 1'b0;
            block_last     <= 1'b0;
            block_position <= 4'd0;
        end else if (sweep_start) begin
            sweep_clean    <= clean;
            sweep_average  <= mode_sync[1];
            block_first    <= (block_position == 4'd0);
            block_last     <= (block_position == 4'd15);
            block_position <= clean ? block_position + 4'd1 : 4'd0;
        end
    end

    // ----------------------------------------------------------------------
    // Output
    // ----------------------------------------------------------------------
    logic signed [SUM_WIDTH-1:0] block_sum;
    logic signed [SUM_WIDTH-1:0] block_total;
    logic signed [SUM_WIDTH-1:0] total_rounded;
    logic                        word_out;
    logic                        average_out;

    assign block_total   = (block_first ? 24'sd0 : block_sum) + SUM_WIDTH'(filter_word);
    assign total_rounded = block_total + SUM_WIDTH'(8) - SUM_WIDTH'(block_total[SUM_WIDTH-1]);
    assign word_out      = sweep_start && sweep_clean && !sweep_average;
    assign average_out   = sweep_start && sweep_clean && sweep_average && block_last;

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            block_sum  <= '0;
            word       <= '0;
            word_valid <= 1'b0;
        end else begin
            if (sweep_start && sweep_clean && sweep_average)
                block_sum <= block_total;

            if (word_out)
                word <= filter_word;
            else if (average_out)
                word <= 20'(total_rounded >>> 4);

            word_valid <= word_out || average_out;
        end
    end

endmodule
