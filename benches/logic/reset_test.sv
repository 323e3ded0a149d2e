// Reset test: every output of rx_logic must be known from reset's first edge on

`timescale 1ns / 1ps

module reset_test;

    localparam real RESET_EDGE_NS = 3.0;
    localparam real SETTLE_NS = 1.0;
    localparam real RELEASE_NS = 61.3;
    localparam real END_NS = 12000.0;

    logic         clk250 = 1'b0;
    logic         reset = 1'bx;
    logic [63:0]  data_in;
    logic [3:0]   error_in;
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
        .still    (1'b0),
        .hold     (reset !== 1'b0),
        .data_in  (data_in),
        .error_in (error_in)
    );

    rx_logic dut (.*);

    // reset
    initial begin
        #(RESET_EDGE_NS) reset = 1'b1;
        #(RELEASE_NS - RESET_EDGE_NS) reset = 1'b0;
    end

    // bus traffic after release
    task automatic apb_transfer(input logic write, input logic [7:0] address, input logic [31:0] value);
        @(posedge word_clk) #1;
        psel    = 1'b1;
        penable = 1'b0;
        pwrite  = write;
        paddr   = address;
        pwdata  = value;
        @(posedge word_clk) #1;
        penable = 1'b1;
        @(posedge word_clk) #1;
        psel    = 1'b0;
        penable = 1'b0;
    endtask

    initial begin
        wait (reset === 1'b0);
        repeat (20) @(posedge word_clk);
        for (int address = 0; address <= 8'h18; address += 4) apb_transfer(1'b0, 8'(address), '0);
        apb_transfer(1'b1, 8'h0C, 32'h0000_2409);
        apb_transfer(1'b1, 8'h08, 32'h0000_0001);
        apb_transfer(1'b1, 8'h00, 32'h0000_1631);
        forever begin
            repeat (200) @(posedge word_clk);
            for (int address = 0; address <= 8'h14; address += 4) apb_transfer(1'b0, 8'(address), '0);
        end
    end

    // unknown outputs
    int unknown_word, unknown_boost, unknown_threshold, unknown_state;
    int unknown_prdata, unknown_pready, unknown_pslverr, unknown_word_clk;
    int samples;

    initial begin
        unknown_word = 0; unknown_boost = 0; unknown_threshold = 0; unknown_state = 0;
        unknown_prdata = 0; unknown_pready = 0; unknown_pslverr = 0; unknown_word_clk = 0;
        samples = 0;
        #(RESET_EDGE_NS + SETTLE_NS);
        while ($realtime < END_NS) begin
            samples++;
            if ($isunknown(word))      unknown_word++;
            if ($isunknown(boost))     unknown_boost++;
            if ($isunknown(threshold)) unknown_threshold++;
            if ($isunknown(state))     unknown_state++;
            if ($isunknown(prdata))    unknown_prdata++;
            if ($isunknown(pready))    unknown_pready++;
            if ($isunknown(pslverr))   unknown_pslverr++;
            if ($isunknown(word_clk))  unknown_word_clk++;
            #0.5;
        end
        $display("samples %0d", samples);
        $display("unknown word %0d", unknown_word);
        $display("unknown boost %0d", unknown_boost);
        $display("unknown threshold %0d", unknown_threshold);
        $display("unknown state %0d", unknown_state);
        $display("unknown prdata %0d", unknown_prdata);
        $display("unknown pready %0d", unknown_pready);
        $display("unknown pslverr %0d", unknown_pslverr);
        $display("unknown word_clk %0d", unknown_word_clk);
        $display("final state %0d boost %0d threshold %0d", state, boost, threshold);
        $display("done");
        $finish;
    end

endmodule
