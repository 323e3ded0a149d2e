// Training sequencer.
// After reset the slice waits for transitions in the words, lets the threshold loop settle,
// then the boost loop, and then asks for a clean PRBS7 run before it reports LOCKED. Every
// training state has a time-out or a try count, and LOCKED fails on 32 errored words in any
// 64 or on a run of 64 words without a transition. FAILED and NO_SIGNAL hold with their cause
// until reset, a restart or a cleared enable.

module rx_sequencer (
    input  logic       word_clk,
    input  logic       word_reset,
    input  logic       enable,
    input  logic       restart,
    input  logic       freeze_boost,
    input  logic       word_errored,
    input  logic       word_transitions,
    input  logic       threshold_settled,
    input  logic       threshold_stuck,
    input  logic       boost_settled,
    output logic       load_start,
    output logic       threshold_run,
    output logic       boost_run,
    output logic       count_enable,
    output logic       count_clear,
    output logic       flag_clear,
    output logic [2:0] state,
    output logic [2:0] failure_cause
);

    typedef enum logic [2:0] {
        RESET     = 3'd0,
        DETECT    = 3'd1,
        THRESHOLD = 3'd2,
        BOOST     = 3'd3,
        CHECK     = 3'd4,
        LOCKED    = 3'd5,
        FAILED    = 3'd6,
        NO_SIGNAL = 3'd7
    } state_t;

    typedef enum logic [2:0] {
        CAUSE_NONE              = 3'd0,
        CAUSE_THRESHOLD_TIMEOUT = 3'd1,
        CAUSE_BOOST_TIMEOUT     = 3'd2,
        CAUSE_CHECK_TRIES       = 3'd3,
        CAUSE_THRESHOLD_END     = 3'd4,
        CAUSE_TRANSITIONS_LOST  = 3'd5,
        CAUSE_NO_SIGNAL         = 3'd6,
        CAUSE_LOCK_ERRORS       = 3'd7
    } cause_t;

    // time-outs and counts in words
    localparam int DETECT_TIMEOUT = 4096;
    localparam int THRESHOLD_TIMEOUT = 65536;
    localparam int BOOST_TIMEOUT = 262144;
    localparam int CHECK_WORDS = 4096;
    localparam int CHECK_TRIES = 3;
    // 2,048 bits in a row with transitions, so that one glitch on a still line starts nothing.
    localparam int DETECT_RUN_WORDS = 16;
    // 8,192 bits at one level is far past any run in PRBS7 or coded data.
    localparam int LOSS_RUN_WORDS = 64;
    // Errored words within four words of a failed try belong to the same event, since a bit
    // error in a word's last seven bits marks two words. They restart the window but cost no try.
    localparam int CHECK_BLANK_WORDS = 4;
    // Errored words in LOCKED, counted over a window sliding by one word
    localparam int LOCK_WINDOW_WORDS = 64;
    localparam int LOCK_ERRORED_WORDS = 32;
    localparam int LOCK_COUNT_BITS = $clog2(LOCK_WINDOW_WORDS + 1);

    state_t     current;
    state_t     next;
    cause_t     cause;
    cause_t     next_cause;
    logic [17:0] state_words;
    logic [6:0]  run_words;
    logic [1:0]  failed_tries;
    logic        retry;
    logic        failed_try;

    // errored-word window
    // The count follows the history: the newest flag enters it and the flag of the word 64
    // before leaves it, so it always holds the errored words among the last 64 in LOCKED.
    logic [LOCK_WINDOW_WORDS-1:0] errored_history;
    logic [LOCK_COUNT_BITS-1:0]   errored_count;
    logic [LOCK_COUNT_BITS-1:0]   errored_count_next;

    assign errored_count_next = errored_count + LOCK_COUNT_BITS'(word_errored)
                              - LOCK_COUNT_BITS'(errored_history[LOCK_WINDOW_WORDS-1]);

    always_ff @(posedge word_clk or posedge word_reset)
        if (word_reset) begin
            errored_history <= '0;
            errored_count   <= '0;
        end else if (current != LOCKED) begin
            errored_history <= '0;
            errored_count   <= '0;
        end else begin
            errored_history <= {errored_history[LOCK_WINDOW_WORDS-2:0], word_errored};
            errored_count   <= errored_count_next;
        end

    // next state
    always_comb begin
        next       = current;
        next_cause = cause;
        retry      = 1'b0;
        failed_try = 1'b0;

        case (current)
            RESET:
                next = DETECT;

            DETECT:
                if (word_transitions && run_words == 7'(DETECT_RUN_WORDS - 1)) begin
                    next = THRESHOLD;
                end else if (state_words == 18'(DETECT_TIMEOUT - 1)) begin
                    next       = NO_SIGNAL;
                    next_cause = CAUSE_NO_SIGNAL;
                end

            THRESHOLD:
                if (threshold_stuck) begin
                    next       = FAILED;
                    next_cause = CAUSE_THRESHOLD_END;
                end else if (threshold_settled) begin
                    next = BOOST;
                end else if (state_words == 18'(THRESHOLD_TIMEOUT - 1)) begin
                    next       = FAILED;
                    next_cause = CAUSE_THRESHOLD_TIMEOUT;
                end

            BOOST:
                if (threshold_stuck) begin
                    next       = FAILED;
                    next_cause = CAUSE_THRESHOLD_END;
                end else if (boost_settled) begin
                    next = CHECK;
                end else if (state_words == 18'(BOOST_TIMEOUT - 1)) begin
                    next       = FAILED;
                    next_cause = CAUSE_BOOST_TIMEOUT;
                end

            CHECK:
                if (threshold_stuck) begin
                    next       = FAILED;
                    next_cause = CAUSE_THRESHOLD_END;
                end else if (word_errored) begin
                    retry      = 1'b1;
                    failed_try = run_words >= 7'(CHECK_BLANK_WORDS);
                    if (failed_try && failed_tries == 2'(CHECK_TRIES - 1)) begin
                        next       = FAILED;
                        next_cause = CAUSE_CHECK_TRIES;
                    end
                end else if (state_words == 18'(CHECK_WORDS - 1)) begin
                    next = LOCKED;
                end

            LOCKED:
                if (threshold_stuck) begin
                    next       = FAILED;
                    next_cause = CAUSE_THRESHOLD_END;
                end else if (!word_transitions && run_words == 7'(LOSS_RUN_WORDS - 1)) begin
                    next       = FAILED;
                    next_cause = CAUSE_TRANSITIONS_LOST;
                end else if (errored_count_next >= LOCK_COUNT_BITS'(LOCK_ERRORED_WORDS)) begin
                    next       = FAILED;
                    next_cause = CAUSE_LOCK_ERRORS;
                end

            default: ;
        endcase

        if (!enable || restart) begin
            next       = RESET;
            next_cause = CAUSE_NONE;
        end
    end

    // state registers
    // In CHECK the state timer counts clean words of the current try and the run counter the
    // words since the last failed try. The run counter counts words with transitions in DETECT
    // and words without in LOCKED.
    always_ff @(posedge word_clk or posedge word_reset)
        if (word_reset) begin
            current      <= RESET;
            cause        <= CAUSE_NONE;
            state_words  <= '0;
            run_words    <= '0;
            failed_tries <= '0;
            load_start   <= 1'b0;
            count_clear  <= 1'b1;
        end else begin
            current     <= next;
            cause       <= next_cause;
            load_start  <= current == DETECT && next == THRESHOLD;
            count_clear <= next == RESET || (current == BOOST && next == CHECK);

            if (next != current || retry) state_words <= '0;
            else                          state_words <= state_words + 18'd1;

            if (next != current || failed_try)                      run_words <= '0;
            else if (current == CHECK)                              run_words <= run_words + 7'(run_words != 7'd127);
            else if (current == DETECT && word_transitions)         run_words <= run_words + 7'd1;
            else if (current == LOCKED && !word_transitions)        run_words <= run_words + 7'd1;
            else                                                    run_words <= '0;

            if (next != current)  failed_tries <= '0;
            else if (failed_try)  failed_tries <= failed_tries + 2'd1;
        end

    // loop and counter controls
    assign state         = current;
    assign failure_cause = cause;
    assign threshold_run = current == THRESHOLD || current == BOOST || current == CHECK || current == LOCKED;
    assign boost_run     = current == BOOST || current == CHECK || (current == LOCKED && !freeze_boost);
    assign count_enable  = current == CHECK || current == LOCKED;
    assign flag_clear    = current == RESET;

endmodule
