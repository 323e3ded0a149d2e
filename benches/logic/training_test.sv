// Training bench on a toy channel: prints state changes and codes as rx_logic trains

`timescale 1ns / 1ps

module training_test;

    logic         clk250 = 1'b0;
    logic         reset = 1'b0;
    logic         still = 1'b0;
    logic [63:0]  data_in;
    logic [3:0]   source_errors;
    logic [3:0]   error_in = '0;
    logic         word_clk;
    logic [127:0] word;
    logic [3:0]   boost;
    logic [5:0]   threshold;
    logic [2:0]   state;
    logic         psel = 1'b0;
    logic         penable = 1'b0;
    logic         pwrite = 1'b0;
    logic [7:0]   paddr = 8'h00;
    logic [31:0]  pwdata = '0;
    logic [31:0]  prdata;
    logic         pready;
    logic         pslverr;

    always #2 clk250 = ~clk250;

    stream_source source (
        .clk250   (clk250),
        .hold     (reset),
        .still    (still),
        .data_in  (data_in),
        .error_in (source_errors)
    );

    rx_logic dut (.*);

    // Toy channel
    // The slicer input of an even bit is d[k] * amplitude + d[k-1] * (best - boost) * slope plus
    // uniform noise, so boost below best leaves a positive first post-cursor. Levels in mV,
    // threshold codes 6.25 mV apart.
    real amplitude, best, slope, noise;
    int  seed;

    always @(posedge clk250) begin
        #1.5ns;
        for (int j = 0; j < 4; j++) begin
            real level;
            level = (data_in[56 + j] ? amplitude : -amplitude)
                  + (data_in[52 + j] ? 1.0 : -1.0) * (best - real'(boost)) * slope
                  + noise * (real'($random(seed) % 1000) / 1000.0);
            error_in[j] = level > 6.25 * real'(threshold);
        end
    end

    // bus
    task automatic apb_transfer(input logic write, input logic [7:0] address, input logic [31:0] value,
                                output logic [31:0] read_value, output logic error);
        @(posedge word_clk) #1;
        psel    = 1'b1;
        penable = 1'b0;
        pwrite  = write;
        paddr   = address;
        pwdata  = value;
        @(posedge word_clk) #1;
        penable = 1'b1;
        read_value = prdata;
        error = pslverr;
        @(posedge word_clk) #1;
        psel    = 1'b0;
        penable = 1'b0;
    endtask

    // run
    int          start_boost, start_threshold, max_words, after_lock, kill_after_lock, restart_at_end, control;
    int          words;
    logic [31:0] value;
    logic        error;
    logic [2:0]  last_state;
    logic [3:0]  last_boost;

    initial begin
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 230.0;
        if (!$value$plusargs("best=%f", best)) best = 10.5;
        if (!$value$plusargs("slope=%f", slope)) slope = 12.0;
        if (!$value$plusargs("noise=%f", noise)) noise = 40.0;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("start_boost=%d", start_boost)) start_boost = 8;
        if (!$value$plusargs("start_threshold=%d", start_threshold)) start_threshold = 32;
        if (!$value$plusargs("max_words=%d", max_words)) max_words = 40000;
        if (!$value$plusargs("after_lock=%d", after_lock)) after_lock = 200;
        if (!$value$plusargs("kill_after_lock=%d", kill_after_lock)) kill_after_lock = 0;
        if (!$value$plusargs("restart_at_end=%d", restart_at_end)) restart_at_end = 0;
        if (!$value$plusargs("still=%d", control)) control = 0;
        still = control != 0;

        // The asynchronous resets act on an edge in simulation, so reset rises after time 0.
        #1 reset = 1'b1;
        #40.3 reset = 1'b0;
        wait (dut.word_reset === 1'b0);

        // hold training while the start codes go in
        apb_transfer(1'b1, 8'h00, 32'h0000_0630, value, error);
        apb_transfer(1'b1, 8'h0C, {18'd0, 6'(start_threshold), 4'd0, 4'(start_boost)}, value, error);
        apb_transfer(1'b0, 8'h0C, 32'h0, value, error);
        $display("start %08h error %0d", value, error);
        apb_transfer(1'b1, 8'h00, 32'h0000_0631, value, error);

        last_state = state;
        last_boost = boost;
        words = 0;
        while (words < max_words) begin
            @(negedge word_clk);
            words++;
            if (state != last_state)
                $display("state %0d word %0d boost %0d threshold %0d", state, words, boost, threshold);
            if (boost != last_boost)
                $display("boost %0d word %0d", boost, words);
            last_state = state;
            last_boost = boost;
            if (state == 3'd6 || state == 3'd7) break;
            if (state == 3'd5) begin
                if (kill_after_lock != 0) still = 1'b1;
                if (after_lock-- == 0) break;
            end
        end

        apb_transfer(1'b0, 8'h04, 32'h0, value, error);
        $display("status state %0d cause %0d boost_at_end %0d", value[2:0], value[6:4], value[8]);
        apb_transfer(1'b0, 8'h08, 32'h0, value, error);
        $display("codes boost %0d threshold %0d", value[3:0], value[13:8]);
        apb_transfer(1'b0, 8'h10, 32'h0, value, error);
        $display("errored_words %0d", value);
        apb_transfer(1'b0, 8'h14, 32'h0, value, error);
        $display("checked_words %0d", value);
        apb_transfer(1'b0, 8'h40, 32'h0, value, error);
        $display("unmapped_error %0d", error);

        // a restart clears the cause and the end flag
        if (restart_at_end != 0) begin
            apb_transfer(1'b1, 8'h00, 32'h0000_1631, value, error);
            repeat (4) @(negedge word_clk);
            apb_transfer(1'b0, 8'h04, 32'h0, value, error);
            $display("restarted state %0d cause %0d boost_at_end %0d", value[2:0], value[6:4], value[8]);
        end
        $display("words %0d", words);
        $display("done");
        $finish;
    end

endmodule
