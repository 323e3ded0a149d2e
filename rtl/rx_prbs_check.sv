// Self-synchronising PRBS7 checker on the word, with transition detection.
// Every bit is predicted from the word's own bits six and seven places earlier (x^7 + x^6 + 1),
// reaching into the previous word's last seven bits, so the checker needs no seed and no lock.
// A word is errored when any prediction fails or when it is all zero, which the recurrence
// alone would pass. A single wrong bit counts in one word, or in two when it lies in the last
// seven bits of a word. The reduction is split over two registered stages to fit 8 ns.

module rx_prbs_check (
    input  logic         word_clk,
    input  logic         word_reset,
    input  logic [127:0] word,
    input  logic         count_enable,
    input  logic         count_clear,
    output logic         word_errored,
    output logic         word_transitions,
    output logic [31:0]  errored_words,
    output logic [31:0]  checked_words
);

    localparam int GROUPS = 16;
    localparam int GROUP_BITS = 128 / GROUPS;

    // previous word's tail
    logic [6:0] tail;

    always_ff @(posedge word_clk or posedge word_reset)
        if (word_reset) tail <= '0;
        else            tail <= word[127:121];

    // bit predictions
    logic [134:0] extended;
    logic [127:0] mismatch;

    assign extended = {word, tail};

    always_comb
        for (int k = 0; k < 128; k++)
            mismatch[k] = extended[k + 7] ^ extended[k + 1] ^ extended[k];

    // first reduction stage
    logic [GROUPS-1:0] group_mismatch;
    logic [GROUPS-1:0] group_ones;
    logic [GROUPS-1:0] group_zeros;

    always_ff @(posedge word_clk or posedge word_reset)
        if (word_reset) begin
            group_mismatch <= '0;
            group_ones     <= '0;
            group_zeros    <= '0;
        end else begin
            for (int g = 0; g < GROUPS; g++) begin
                group_mismatch[g] <= |mismatch[g * GROUP_BITS +: GROUP_BITS];
                group_ones[g]     <= |word[g * GROUP_BITS +: GROUP_BITS];
                group_zeros[g]    <= ~&word[g * GROUP_BITS +: GROUP_BITS];
            end
        end

    // second reduction stage
    always_ff @(posedge word_clk or posedge word_reset)
        if (word_reset) begin
            word_errored     <= 1'b0;
            word_transitions <= 1'b0;
        end else begin
            word_errored     <= (|group_mismatch) | ~(|group_ones);
            word_transitions <= (|group_ones) & (|group_zeros);
        end

    // saturating counts
    always_ff @(posedge word_clk or posedge word_reset)
        if (word_reset) begin
            errored_words <= '0;
            checked_words <= '0;
        end else if (count_clear) begin
            errored_words <= '0;
            checked_words <= '0;
        end else if (count_enable) begin
            if (~&checked_words)
                checked_words <= checked_words + 32'd1;
            if (word_errored && ~&errored_words)
                errored_words <= errored_words + 32'd1;
        end

endmodule
