// ==========================================================================
// plasd2_logic.sv - VDDD logic top, calibration and decimator
// ==========================================================================

module plasd2_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bs,
    input  logic        mode,
    input  logic        order,
    output logic [5:0]  trim,
    output logic        cal_short,
    output logic        cal_done,
    output logic [19:0] word,
    output logic        word_valid
);

    // ----------------------------------------------------------------------
    // Start-up calibration
    // ----------------------------------------------------------------------
    plasd2_cal calibration (
        .clk       (clk),
        .rst_n     (rst_n),
        .bs        (bs),
        .cal_short (cal_short),
        .cal_done  (cal_done),
        .trim      (trim)
    );

    // ----------------------------------------------------------------------
    // Decimator
    // ----------------------------------------------------------------------
    // cal_done comes from a flop on the same clock, so it enters the
    // decimator without a synchroniser. mode is synchronised inside, and
    // order is retimed inside on the falling edge, where the modulator
    // takes it too.
    plasd2_dec decimator (
        .clk        (clk),
        .rst_n      (rst_n),
        .bs         (bs),
        .cal_done   (cal_done),
        .mode       (mode),
        .order      (order),
        .word       (word),
        .word_valid (word_valid)
    );

endmodule
