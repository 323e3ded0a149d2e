// Boost end bench: plays the pushes of +events=FILE into rx_adapt and prints boost and its end flag

`timescale 1ns / 1ps

module adapt_test;

    logic        word_clk = 1'b0;
    logic        word_reset = 1'b0;
    logic [63:0] pair_first = '0;
    logic [63:0] pair_second = '0;
    logic [7:0]  pair_error = '0;
    logic        load_start = 1'b0;
    logic        flag_clear = 1'b0;
    logic        threshold_run = 1'b0;
    logic        boost_run = 1'b0;
    logic [3:0]  threshold_shift = 4'd0;
    logic [3:0]  boost_shift = 4'd3;
    logic [3:0]  boost_start;
    logic [5:0]  threshold_start = 6'd32;
    logic [3:0]  boost;
    logic [5:0]  threshold;
    logic        threshold_settled;
    logic        threshold_stuck;
    logic        boost_settled;
    logic        boost_at_end;

    always #4 word_clk = ~word_clk;

    rx_adapt dut (.*);

    // One word of eight votes, all for more boost or all for less, or a word without voters.
    // At a boost shift of 3 a step takes 8 votes, so each voting word asks for exactly one step.
    task automatic vote_word(input int direction);
        @(negedge word_clk);
        pair_first  = '0;
        pair_second = '0;
        pair_error  = '0;
        if (direction != 0) begin
            for (int t = 0; t < 4; t++) begin
                pair_first[56 + t]  = 1'b1;
                pair_second[56 + t] = 1'b1;
                pair_first[52 + t]  = 1'b1;
                pair_second[52 + t] = 1'b1;
            end
            pair_error = direction > 0 ? 8'hff : 8'h00;
        end
    endtask

    // The step lands three words after its votes, so four quiet words settle each event.
    task automatic settle;
        repeat (4) vote_word(0);
        @(posedge word_clk) #1;
    endtask

    // Event names are read into a vector, since Icarus 13 fails on a case over a string.
    string        events_file;
    logic [63:0]  event_name;
    int    events;
    int    start;
    int    index;

    initial begin
        if (!$value$plusargs("events=%s", events_file)) begin
            $display("error: no +events=FILE");
            $finish;
        end
        events = $fopen(events_file, "r");
        if (events == 0) begin
            $display("error: %s cannot be read", events_file);
            $finish;
        end
        if (!$value$plusargs("start=%d", start)) start = 8;
        boost_start = 4'(start);

        // The asynchronous resets act on an edge in simulation, so reset rises after time 0.
        #1 word_reset = 1'b1;
        #10 word_reset = 1'b0;

        @(negedge word_clk) load_start = 1'b1;
        @(negedge word_clk) load_start = 1'b0;
        boost_run = 1'b1;
        settle();
        $display("start boost %0d at_end %0d", boost, boost_at_end);

        index = 0;
        while ($fscanf(events, "%s", event_name) == 1) begin
            if (event_name == "up") begin
                vote_word(1);
            end else if (event_name == "down") begin
                vote_word(-1);
            end else if (event_name == "clear") begin
                @(negedge word_clk) flag_clear = 1'b1;
                @(negedge word_clk) flag_clear = 1'b0;
            end else if (event_name == "load") begin
                @(negedge word_clk) load_start = 1'b1;
                @(negedge word_clk) load_start = 1'b0;
            end else begin
                $display("error: unknown event %0s", event_name);
                $finish;
            end
            settle();
            $display("event %0d %0s boost %0d at_end %0d", index, event_name, boost, boost_at_end);
            index++;
        end
        $fclose(events);
        $display("done");
        $finish;
    end

endmodule
