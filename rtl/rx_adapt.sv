// Sign-sign LMS on the error threshold and the CTLE boost.
// Each word carries eight error samples, each with its data bit d[k] (stream 14) and the bit
// before it d[k-1] (stream 13). Samples with d[k] = +1 vote: the threshold moves by sign(e[k])
// and boost by sign(e[k]) * d[k-1]. Votes add into an accumulator per loop, and the code steps
// by one when the accumulator reaches +-2^shift, which then starts again from zero. Beside the
// loops we track whether each code dithers inside its band and whether a code is pushed
// against an end of its range, which fails training for the threshold and only sets a flag
// for boost.

module rx_adapt (
    input  logic        word_clk,
    input  logic        word_reset,
    input  logic [63:0] pair_first,
    input  logic [63:0] pair_second,
    input  logic [7:0]  pair_error,
    input  logic        load_start,
    input  logic        flag_clear,
    input  logic        threshold_run,
    input  logic        boost_run,
    input  logic [3:0]  threshold_shift,
    input  logic [3:0]  boost_shift,
    input  logic [3:0]  boost_start,
    input  logic [5:0]  threshold_start,
    output logic [3:0]  boost,
    output logic [5:0]  threshold,
    output logic        threshold_settled,
    output logic        threshold_stuck,
    output logic        boost_settled,
    output logic        boost_at_end
);

    // Settled after 64 full steps' worth of votes inside the band. A loop that still drifts by
    // more than about one code in 16 steps' worth (threshold) or 32 (boost) leaves its band first
    // and keeps training.
    localparam int SETTLE_SPAN = 64;
    localparam int THRESHOLD_DITHER = 2;
    localparam int BOOST_DITHER = 1;
    // Sixteen pushes past an end without a step back, well inside the settle span, so a pinned
    // threshold fails before it can pass as settled.
    localparam int THRESHOLD_STUCK_PUSHES = 16;
    // Boost gets the same count. A best code inside the range steps the loop back off an end
    // long before, so sixteen pushes in a row mean that the channel asks for more than the
    // CTLE holds.
    localparam int BOOST_END_PUSHES = 16;
    localparam int BOOST_PUSH_BITS = $clog2(BOOST_END_PUSHES + 1);
    // The threshold loop runs at least 8x faster than the boost loop whatever the register holds.
    localparam int LOOP_RATIO_SHIFT = 3;
    localparam int THRESHOLD_SHIFT_MAX = 12;
    localparam int BOOST_SHIFT_MAX = 15;

    localparam int ACCUMULATOR_BITS = BOOST_SHIFT_MAX + 3;
    localparam logic [5:0] THRESHOLD_TOP = 6'd63;
    localparam logic [3:0] BOOST_TOP = 4'd15;

    // votes of one word
    logic [7:0] data_bit;
    logic [7:0] data_before;

    always_comb
        for (int t = 0; t < 4; t++) begin
            data_bit[t]        = pair_first[56 + t];
            data_bit[t + 4]    = pair_second[56 + t];
            data_before[t]     = pair_first[52 + t];
            data_before[t + 4] = pair_second[52 + t];
        end

    logic [3:0] voters;
    logic [3:0] threshold_ups;
    logic [3:0] boost_ups;

    always_comb begin
        voters        = '0;
        threshold_ups = '0;
        boost_ups     = '0;
        for (int t = 0; t < 8; t++) begin
            voters        = voters + {3'd0, data_bit[t]};
            threshold_ups = threshold_ups + {3'd0, data_bit[t] & pair_error[t]};
            boost_ups     = boost_ups + {3'd0, data_bit[t] & (pair_error[t] ~^ data_before[t])};
        end
    end

    logic signed [4:0] threshold_vote;
    logic signed [4:0] boost_vote;
    logic [3:0]        voted;

    always_ff @(posedge word_clk or posedge word_reset)
        if (word_reset) begin
            threshold_vote <= '0;
            boost_vote     <= '0;
            voted          <= '0;
        end else begin
            threshold_vote <= 5'({threshold_ups, 1'b0}) - 5'(voters);
            boost_vote     <= 5'({boost_ups, 1'b0}) - 5'(voters);
            voted          <= voters;
        end

    // step limits
    logic [3:0] threshold_shift_used;
    logic [3:0] boost_shift_used;

    always_comb begin
        threshold_shift_used = (threshold_shift > 4'(THRESHOLD_SHIFT_MAX)) ? 4'(THRESHOLD_SHIFT_MAX) : threshold_shift;
        boost_shift_used = (boost_shift < threshold_shift_used + 4'(LOOP_RATIO_SHIFT))
                         ? threshold_shift_used + 4'(LOOP_RATIO_SHIFT) : boost_shift;
    end

    logic signed [ACCUMULATOR_BITS-1:0] threshold_limit;
    logic signed [ACCUMULATOR_BITS-1:0] boost_limit;

    always_ff @(posedge word_clk or posedge word_reset)
        if (word_reset) begin
            threshold_limit <= ACCUMULATOR_BITS'(1) <<< 3;
            boost_limit     <= ACCUMULATOR_BITS'(1) <<< 6;
        end else begin
            threshold_limit <= ACCUMULATOR_BITS'(1) <<< threshold_shift_used;
            boost_limit     <= ACCUMULATOR_BITS'(1) <<< boost_shift_used;
        end

    // accumulators
    logic signed [ACCUMULATOR_BITS-1:0] threshold_sum;
    logic signed [ACCUMULATOR_BITS-1:0] boost_sum;
    logic signed [ACCUMULATOR_BITS-1:0] threshold_next;
    logic signed [ACCUMULATOR_BITS-1:0] boost_next;

    assign threshold_next = threshold_sum + ACCUMULATOR_BITS'(threshold_vote);
    assign boost_next     = boost_sum + ACCUMULATOR_BITS'(boost_vote);

    // Step decisions are registered and applied to the codes one word later, to keep the
    // accumulator, the code update and the dither windows in separate cycles.
    logic threshold_up, threshold_down;
    logic boost_up, boost_down;

    always_ff @(posedge word_clk or posedge word_reset)
        if (word_reset) begin
            threshold_sum  <= '0;
            boost_sum      <= '0;
            threshold_up   <= 1'b0;
            threshold_down <= 1'b0;
            boost_up       <= 1'b0;
            boost_down     <= 1'b0;
        end else if (load_start) begin
            threshold_sum  <= '0;
            boost_sum      <= '0;
            threshold_up   <= 1'b0;
            threshold_down <= 1'b0;
            boost_up       <= 1'b0;
            boost_down     <= 1'b0;
        end else begin
            threshold_up   <= threshold_run && threshold_next >= threshold_limit;
            threshold_down <= threshold_run && threshold_next <= -threshold_limit;
            boost_up       <= boost_run && boost_next >= boost_limit;
            boost_down     <= boost_run && boost_next <= -boost_limit;
            if (threshold_run)
                threshold_sum <= (threshold_next >= threshold_limit || threshold_next <= -threshold_limit)
                               ? '0 : threshold_next;
            if (boost_run)
                boost_sum <= (boost_next >= boost_limit || boost_next <= -boost_limit) ? '0 : boost_next;
        end

    // codes
    logic threshold_at_top, threshold_at_bottom;
    logic threshold_moved, threshold_blocked;

    assign threshold_at_top    = threshold == THRESHOLD_TOP;
    assign threshold_at_bottom = threshold == 6'd0;
    assign threshold_moved     = (threshold_up && !threshold_at_top) || (threshold_down && !threshold_at_bottom);
    assign threshold_blocked   = (threshold_up && threshold_at_top) || (threshold_down && threshold_at_bottom);

    always_ff @(posedge word_clk or posedge word_reset)
        if (word_reset) begin
            threshold <= 6'd32;
            boost     <= 4'd8;
        end else if (load_start) begin
            threshold <= threshold_start;
            boost     <= boost_start;
        end else begin
            if (threshold_up && !threshold_at_top)      threshold <= threshold + 6'd1;
            if (threshold_down && !threshold_at_bottom) threshold <= threshold - 6'd1;
            if (boost_up && boost != BOOST_TOP)         boost <= boost + 4'd1;
            if (boost_down && boost != 4'd0)            boost <= boost - 4'd1;
        end

    // dither windows
    // A loop counts as settled once its code has stayed inside its band for SETTLE_SPAN full
    // steps' worth of votes. Counting votes rather than steps also settles a loop that stands
    // still, as the threshold does when the ISI of a PRBS7 pattern cancels its votes exactly.
    logic [21:0] threshold_settle_votes;
    logic [21:0] boost_settle_votes;

    always_ff @(posedge word_clk or posedge word_reset)
        if (word_reset) begin
            threshold_settle_votes <= 22'(SETTLE_SPAN) << 3;
            boost_settle_votes     <= 22'(SETTLE_SPAN) << 6;
        end else begin
            threshold_settle_votes <= 22'(threshold_limit) << $clog2(SETTLE_SPAN);
            boost_settle_votes     <= 22'(boost_limit) << $clog2(SETTLE_SPAN);
        end

    logic [5:0]  threshold_low;
    logic [5:0]  threshold_high;
    logic [5:0]  threshold_low_next;
    logic [5:0]  threshold_high_next;
    logic [21:0] threshold_votes;
    logic [3:0]  boost_low;
    logic [3:0]  boost_high;
    logic [3:0]  boost_low_next;
    logic [3:0]  boost_high_next;
    logic [21:0] boost_votes;

    assign threshold_low_next  = (threshold < threshold_low) ? threshold : threshold_low;
    assign threshold_high_next = (threshold > threshold_high) ? threshold : threshold_high;
    assign boost_low_next  = (boost < boost_low) ? boost : boost_low;
    assign boost_high_next = (boost > boost_high) ? boost : boost_high;

    // Each window keeps the lowest and highest code since it began, and restarts only when they
    // lie more than twice the loop's dither apart. About four words of votes are in flight
    // when the code steps, so where the +1 levels are compressed and every vote has one sign, the
    // code swings about two codes past the level each way. A window centred on the code that
    // leaves it would restart on every swing.
    always_ff @(posedge word_clk or posedge word_reset)
        if (word_reset) begin
            threshold_low   <= '0;
            threshold_high  <= '0;
            threshold_votes <= '0;
        end else if (load_start || !threshold_run) begin
            threshold_low   <= load_start ? threshold_start : threshold;
            threshold_high  <= load_start ? threshold_start : threshold;
            threshold_votes <= '0;
        end else if (threshold_high_next - threshold_low_next > 6'(2 * THRESHOLD_DITHER)) begin
            threshold_low   <= threshold;
            threshold_high  <= threshold;
            threshold_votes <= '0;
        end else begin
            threshold_low  <= threshold_low_next;
            threshold_high <= threshold_high_next;
            if (!threshold_settled)
                threshold_votes <= threshold_votes + 22'(voted);
        end

    always_ff @(posedge word_clk or posedge word_reset)
        if (word_reset) begin
            boost_low   <= '0;
            boost_high  <= '0;
            boost_votes <= '0;
        end else if (load_start || !boost_run) begin
            boost_low   <= load_start ? boost_start : boost;
            boost_high  <= load_start ? boost_start : boost;
            boost_votes <= '0;
        end else if (boost_high_next - boost_low_next > 4'(2 * BOOST_DITHER)) begin
            boost_low   <= boost;
            boost_high  <= boost;
            boost_votes <= '0;
        end else begin
            boost_low  <= boost_low_next;
            boost_high <= boost_high_next;
            if (!boost_settled)
                boost_votes <= boost_votes + 22'(voted);
        end

    // threshold against an end
    logic [4:0] threshold_pushes;

    always_ff @(posedge word_clk or posedge word_reset)
        if (word_reset)                                  threshold_pushes <= '0;
        else if (load_start || !threshold_run)           threshold_pushes <= '0;
        else if (threshold_moved)                        threshold_pushes <= '0;
        else if (threshold_blocked && !threshold_stuck)  threshold_pushes <= threshold_pushes + 5'd1;

    // boost against an end
    // A flag for the host only, since a link may still be open at code 15.
    logic                       boost_moved;
    logic                       boost_blocked;
    logic [BOOST_PUSH_BITS-1:0] boost_pushes;

    assign boost_moved   = (boost_up && boost != BOOST_TOP) || (boost_down && boost != 4'd0);
    assign boost_blocked = (boost_up && boost == BOOST_TOP) || (boost_down && boost == 4'd0);

    always_ff @(posedge word_clk or posedge word_reset)
        if (word_reset) begin
            boost_pushes <= '0;
            boost_at_end <= 1'b0;
        end else if (load_start || flag_clear || boost_moved) begin
            boost_pushes <= '0;
            boost_at_end <= 1'b0;
        end else if (boost_blocked && !boost_at_end) begin
            boost_pushes <= boost_pushes + BOOST_PUSH_BITS'(1);
            boost_at_end <= boost_pushes == BOOST_PUSH_BITS'(BOOST_END_PUSHES - 1);
        end

    // flags to the sequencer
    always_ff @(posedge word_clk or posedge word_reset)
        if (word_reset) begin
            threshold_settled <= 1'b0;
            boost_settled     <= 1'b0;
            threshold_stuck   <= 1'b0;
        end else begin
            threshold_settled <= threshold_run && !load_start && threshold_votes >= threshold_settle_votes;
            boost_settled     <= boost_run && boost_votes >= boost_settle_votes;
            threshold_stuck   <= threshold_run && !load_start && threshold_pushes >= 5'(THRESHOLD_STUCK_PUSHES);
        end

endmodule
