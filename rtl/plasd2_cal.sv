// ==========================================================================
// plasd2_cal.sv - start-up offset calibration controller
// ==========================================================================

module plasd2_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       bs,
    output logic       cal_short,
    output logic       cal_done,
    output logic [5:0] trim
);

    // ----------------------------------------------------------------------
    // Schedule
    // ----------------------------------------------------------------------
    // The count runs from a negative start through the ignored cycles, so
    // that its low twelve bits are the sample index once it turns positive.
    localparam logic [12:0] SETTLE_START = 13'h1F00;    // -256
    localparam logic [12:0] SETTLE_LAST  = 13'h1FFF;    // -1
    localparam logic [12:0] WINDOW_START = 13'h1FC0;    // -64
    localparam logic [12:0] WINDOW_LAST  = 13'h0FFF;    // 4095
    localparam logic [5:0]  MIDSCALE     = 6'd32;
    localparam logic [5:0]  TOP_CODE     = 6'd63;
    localparam logic [2:0]  LAST_TRIAL   = 3'd5;
    localparam logic [2:0]  NEIGHBOUR    = 3'd6;

    typedef enum logic [1:0] {
        SETTLE  = 2'd0,
        MEASURE = 2'd1,
        DONE    = 2'd2
    } phase_t;

    // ----------------------------------------------------------------------
    // Reset release
    // ----------------------------------------------------------------------
    // rst_n clears everything at once, but its release passes two flops, so
    // the first sample is taken on the third rising edge after rst_n rises.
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
    // State
    // ----------------------------------------------------------------------
    phase_t             phase;
    logic [12:0]        count;
    logic [2:0]         step;
    logic [5:0]         code;
    logic signed [23:0] sum;
    logic [22:0]        trial_magnitude;

    // ----------------------------------------------------------------------
    // Triangular weight and running sum
    // ----------------------------------------------------------------------
    // ramp is the weight less one. A one adds ramp + 1 and a zero adds the
    // complement of ramp, which is -weight, so one adder with bs as its
    // carry-in serves both.
    logic [11:0]        index;
    logic [10:0]        ramp;
    logic [23:0]        addend;
    logic signed [23:0] total;
    logic               window_end;
    logic               keep;

    assign index      = count[11:0];
    assign ramp       = index[10:0] ^ {11{index[11]}};
    assign addend     = {13'd0, ramp} ^ {24{~bs}};
    assign total      = sum + $signed(addend) + $signed({23'd0, bs});
    assign window_end = (phase == MEASURE) && (count == WINDOW_LAST);
    assign keep       = !total[23] && (total != 24'sd0);

    // ----------------------------------------------------------------------
    // Search decisions
    // ----------------------------------------------------------------------
    logic [5:0]  bit_mask;
    logic [5:0]  next_code;
    logic [5:0]  neighbour;
    logic [5:0]  last_trial;
    logic [22:0] total_magnitude;
    logic        take_neighbour;
    logic [5:0]  final_code;

    assign bit_mask  = 6'b100000 >> step;
    assign next_code = keep ? trim : code;

    always_comb begin
        if (!keep)
            neighbour = trim - 6'd1;
        else if (trim == TOP_CODE)
            neighbour = TOP_CODE;
        else
            neighbour = trim + 6'd1;
    end

    // A window sum never exceeds 4,196,352 in magnitude, so 23 bits hold it.
    assign total_magnitude = total[23] ? 23'(-total) : total[22:0];

    // The bit-0 trial always has bit 0 set and the search code equals it or
    // lies one below, so the trial is rebuilt here instead of being stored.
    assign last_trial     = {code[5:1], 1'b1};
    assign take_neighbour = (total_magnitude < trial_magnitude) ||
                            ((total_magnitude == trial_magnitude) && (trim < last_trial));
    assign final_code     = take_neighbour ? trim : last_trial;

    // ----------------------------------------------------------------------
    // Sequencer
    // ----------------------------------------------------------------------
    // One sample is taken on every rising edge, the first on the edge that
    // raises cal_short. On the edge that takes the last sample of a window,
    // the decision includes that sample and trim moves to the next code,
    // whose first 64 samples are ignored while the loop settles.
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            phase           <= SETTLE;
            count           <= SETTLE_START;
            step            <= 3'd0;
            code            <= 6'd0;
            sum             <= 24'sd0;
            trial_magnitude <= 23'd0;
            trim            <= MIDSCALE;
            cal_short       <= 1'b0;
            cal_done        <= 1'b0;
        end else begin
            case (phase)
                SETTLE: begin
                    cal_short <= 1'b1;
                    if (count == SETTLE_LAST) begin
                        phase <= MEASURE;
                        count <= WINDOW_START;
                        trim  <= bit_mask;
                    end else begin
                        count <= count + 13'd1;
                    end
                end

                MEASURE: begin
                    sum <= count[12] ? 24'sd0 : total;

                    if (!window_end) begin
                        count <= count + 13'd1;
                    end else if (step < LAST_TRIAL) begin
                        code  <= next_code;
                        trim  <= next_code | (bit_mask >> 1);
                        step  <= step + 3'd1;
                        count <= WINDOW_START;
                    end else if (step == LAST_TRIAL) begin
                        code            <= next_code;
                        trim            <= neighbour;
                        trial_magnitude <= total_magnitude;
                        step            <= NEIGHBOUR;
                        count           <= WINDOW_START;
                    end else begin
                        trim      <= final_code;
                        phase     <= DONE;
                        cal_short <= 1'b0;
                        cal_done  <= 1'b1;
                    end
                end

                default: begin
                    cal_short <= 1'b0;
                    cal_done  <= 1'b1;
                end
            endcase
        end
    end

endmodule
