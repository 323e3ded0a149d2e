// Sequencer bench: trains rx_sequencer to LOCKED on forced flags, then plays +flags=FILE there

`timescale 1ns / 1ps

module sequencer_test;

    localparam int MAX_WORDS = 4096;

    logic       word_clk = 1'b0;
    logic       word_reset = 1'b0;
    logic       enable = 1'b1;
    logic       restart = 1'b0;
    logic       freeze_boost = 1'b0;
    logic       word_errored = 1'b0;
    logic       word_transitions = 1'b0;
    logic       threshold_settled = 1'b0;
    logic       threshold_stuck = 1'b0;
    logic       boost_settled = 1'b0;
    logic       load_start;
    logic       threshold_run;
    logic       boost_run;
    logic       count_enable;
    logic       count_clear;
    logic       flag_clear;
    logic [2:0] state;
    logic [2:0] failure_cause;

    always #4 word_clk = ~word_clk;

    rx_sequencer dut (.*);

    // Each line of the flags file is one word in LOCKED, errored flag then transition flag.
    logic [1:0] flags [MAX_WORDS];
    string      flags_file;
    int         file;
    int         count;
    int         lockings;
    int         limit;

    // training on forced flags
    // Words in THRESHOLD and BOOST are flagged errored, which must not reach the LOCKED window.
    task automatic train_to_locked(output logic locked);
        word_errored      = 1'b0;
        word_transitions  = 1'b1;
        threshold_settled = 1'b0;
        boost_settled     = 1'b0;
        limit = 0;
        while (state != 3'd5 && state != 3'd6 && state != 3'd7 && limit < 8 * MAX_WORDS) begin
            @(negedge word_clk);
            threshold_settled = state == 3'd2;
            boost_settled     = state == 3'd3;
            word_errored      = state == 3'd2 || state == 3'd3;
            limit++;
        end
        locked = state == 3'd5;
    endtask

    logic locked;

    initial begin
        if (!$value$plusargs("flags=%s", flags_file)) begin
            $display("error: no +flags=FILE");
            $finish;
        end
        file = $fopen(flags_file, "r");
        if (file == 0) begin
            $display("error: %s cannot be read", flags_file);
            $finish;
        end
        count = 0;
        while (count < MAX_WORDS && $fscanf(file, "%b", flags[count]) == 1) begin
            if ($isunknown(flags[count])) begin
                $display("error: line %0d of %s is not two binary digits", count + 1, flags_file);
                $finish;
            end
            count++;
        end
        $fclose(file);
        if (count == 0) begin
            $display("error: %s holds no flags", flags_file);
            $finish;
        end
        if (!$value$plusargs("lockings=%d", lockings)) lockings = 1;
        $display("flags %0d", count);

        // The asynchronous resets act on an edge in simulation, so reset rises after time 0.
        #1 word_reset = 1'b1;
        #10 word_reset = 1'b0;

        // +lockings=2 plays the file once, restarts from LOCKED and plays it again
        for (int pass = 0; pass < lockings; pass++) begin
            train_to_locked(locked);
            if (!locked) begin
                $display("error: LOCKED not reached, state %0d", state);
                $finish;
            end
            $display("locked pass %0d", pass);

            for (int k = 0; k < count; k++) begin
                @(negedge word_clk);
                word_errored     = flags[k][1];
                word_transitions = flags[k][0];
                @(posedge word_clk) #1;
                $display("word %0d state %0d cause %0d", k, state, failure_cause);
                if (state != 3'd5) break;
            end

            if (pass + 1 < lockings) begin
                @(negedge word_clk);
                restart = 1'b1;
                @(negedge word_clk);
                restart = 1'b0;
            end
        end
        $display("done");
        $finish;
    end

endmodule
