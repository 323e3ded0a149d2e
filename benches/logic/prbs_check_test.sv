// PRBS7 checker bench: feeds the words of +words=FILE (hex, one a line) and prints the
// errored flag of every word after the first and the two counts over those words

`timescale 1ns / 1ps

module prbs_check_test;

    localparam int MAX_WORDS = 1024;

    logic         word_clk = 1'b0;
    logic         word_reset = 1'b1;
    logic [127:0] word = '0;
    logic         count_enable = 1'b0;
    logic         count_clear = 1'b1;
    logic         word_errored;
    logic         word_transitions;
    logic [31:0]  errored_words;
    logic [31:0]  checked_words;
    logic [127:0] words [MAX_WORDS];
    string        words_file;
    int           count;

    always #4 word_clk = ~word_clk;

    rx_prbs_check dut (.*);

    // The flag of the word driven before edge k is printed before edge k + 2 and counted at
    // edge k + 2. Word 0 only seeds the prediction, so it is neither printed nor counted.
    initial begin
        if (!$value$plusargs("words=%s", words_file)) begin
            $display("error: no +words=FILE");
            $finish;
        end
        for (int i = 0; i < MAX_WORDS; i++) words[i] = 'x;
        $readmemh(words_file, words);
        count = 0;
        while (count < MAX_WORDS && !$isunknown(words[count])) count++;

        #10 word_reset = 1'b0;
        for (int k = 0; k < count + 2; k++) begin
            @(negedge word_clk);
            if (k < count) word = words[k];
            count_clear  = k <= 2;
            count_enable = k >= 3;
            if (k >= 3) $display("flag %0d %0d %0d", k - 2, word_errored, word_transitions);
        end
        @(posedge word_clk) #1;
        count_enable = 1'b0;
        $display("errored_words %0d", errored_words);
        $display("checked_words %0d", checked_words);
        $display("done");
        $finish;
    end

endmodule
