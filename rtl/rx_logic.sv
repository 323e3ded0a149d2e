// Digital back end of the quillane receiver slice.
// rx_logic takes the 64 data and 4 error bits of the TSPC stages at 250 MHz, builds the
// 128-bit word on a divided 125 MHz word clock, and trains the slice: it adapts the slicer's
// error threshold and the CTLE boost by sign-sign LMS, steps through its training states,
// checks PRBS7 on the word and holds its registers on an APB port.

module rx_logic (
    input  logic         clk250,
    input  logic         reset,
    input  logic [63:0]  data_in,
    input  logic [3:0]   error_in,
    output logic         word_clk,
    output logic [127:0] word,
    output logic [3:0]   boost,
    output logic [5:0]   threshold,
    output logic [2:0]   state,
    input  logic         psel,
    input  logic         penable,
    input  logic         pwrite,
    input  logic [7:0]   paddr,
    input  logic [31:0]  pwdata,
    output logic [31:0]  prdata,
    output logic         pready,
    output logic         pslverr
);

    // clocks and resets
    logic word_reset;

    rx_clocks clocks (
        .clk250     (clk250),
        .reset      (reset),
        .word_clk   (word_clk),
        .word_reset (word_reset)
    );

    // capture on the falling edge
    logic [67:0] cycle_older;
    logic [67:0] cycle_newer;

    rx_capture capture (
        .clk250      (clk250),
        .data_in     (data_in),
        .error_in    (error_in),
        .cycle_older (cycle_older),
        .cycle_newer (cycle_newer)
    );

    // word assembly
    logic [63:0] pair_first;
    logic [63:0] pair_second;
    logic [7:0]  pair_error;

    rx_word word_builder (
        .word_clk    (word_clk),
        .word_reset  (word_reset),
        .cycle_older (cycle_older),
        .cycle_newer (cycle_newer),
        .pair_first  (pair_first),
        .pair_second (pair_second),
        .pair_error  (pair_error),
        .word        (word)
    );

    // registers
    logic        enable;
    logic        freeze_boost;
    logic [3:0]  threshold_shift;
    logic [3:0]  boost_shift;
    logic        restart;
    logic [3:0]  boost_start;
    logic [5:0]  threshold_start;
    logic [2:0]  failure_cause;
    logic        boost_at_end;
    logic [31:0] errored_words;
    logic [31:0] checked_words;

    rx_registers registers (
        .word_clk        (word_clk),
        .word_reset      (word_reset),
        .psel            (psel),
        .penable         (penable),
        .pwrite          (pwrite),
        .paddr           (paddr),
        .pwdata          (pwdata),
        .prdata          (prdata),
        .pready          (pready),
        .pslverr         (pslverr),
        .state           (state),
        .failure_cause   (failure_cause),
        .boost_at_end    (boost_at_end),
        .boost           (boost),
        .threshold       (threshold),
        .errored_words   (errored_words),
        .checked_words   (checked_words),
        .enable          (enable),
        .freeze_boost    (freeze_boost),
        .threshold_shift (threshold_shift),
        .boost_shift     (boost_shift),
        .restart         (restart),
        .boost_start     (boost_start),
        .threshold_start (threshold_start)
    );

    // PRBS7 checker
    logic word_errored;
    logic word_transitions;
    logic count_enable;
    logic count_clear;

    rx_prbs_check prbs_checker (
        .word_clk         (word_clk),
        .word_reset       (word_reset),
        .word             (word),
        .count_enable     (count_enable),
        .count_clear      (count_clear),
        .word_errored     (word_errored),
        .word_transitions (word_transitions),
        .errored_words    (errored_words),
        .checked_words    (checked_words)
    );

    // adaptation
    logic load_start;
    logic flag_clear;
    logic threshold_run;
    logic boost_run;
    logic threshold_settled;
    logic threshold_stuck;
    logic boost_settled;

    rx_adapt adapt (
        .word_clk          (word_clk),
        .word_reset        (word_reset),
        .pair_first        (pair_first),
        .pair_second       (pair_second),
        .pair_error        (pair_error),
        .load_start        (load_start),
        .flag_clear        (flag_clear),
        .threshold_run     (threshold_run),
        .boost_run         (boost_run),
        .threshold_shift   (threshold_shift),
        .boost_shift       (boost_shift),
        .boost_start       (boost_start),
        .threshold_start   (threshold_start),
        .boost             (boost),
        .threshold         (threshold),
        .threshold_settled (threshold_settled),
        .threshold_stuck   (threshold_stuck),
        .boost_settled     (boost_settled),
        .boost_at_end      (boost_at_end)
    );

    // training sequencer
    rx_sequencer sequencer (
        .word_clk          (word_clk),
        .word_reset        (word_reset),
        .enable            (enable),
        .restart           (restart),
        .freeze_boost      (freeze_boost),
        .word_errored      (word_errored),
        .word_transitions  (word_transitions),
        .threshold_settled (threshold_settled),
        .threshold_stuck   (threshold_stuck),
        .boost_settled     (boost_settled),
        .load_start        (load_start),
        .threshold_run     (threshold_run),
        .boost_run         (boost_run),
        .count_enable      (count_enable),
        .count_clear       (count_clear),
        .flag_clear        (flag_clear),
        .state             (state),
        .failure_cause     (failure_cause)
    );

endmodule
