// Word assembly bench: prints every word that rx_logic forms from the serial bits of +bits=FILE

`timescale 1ns / 1ps

module word_test;

    logic         clk250 = 1'b0;
    logic         reset = 1'b0;
    logic [63:0]  data_in;
    logic [3:0]   error_in;
    logic         word_clk;
    logic [127:0] word;
    logic [3:0]   boost;
    logic [5:0]   threshold;
    logic [2:0]   state;
    logic [31:0]  prdata;
    logic         pready;
    logic         pslverr;
    int           words;

    always #2 clk250 = ~clk250;

    stream_source source (
        .clk250   (clk250),
        .still    (1'b0),
        .hold     (reset),
        .data_in  (data_in),
        .error_in (error_in)
    );

    rx_logic dut (
        .psel    (1'b0),
        .penable (1'b0),
        .pwrite  (1'b0),
        .paddr   (8'h00),
        .pwdata  (32'h0),
        .*
    );

    initial begin
        if (!$value$plusargs("words=%d", words)) words = 24;
        // The asynchronous resets act on an edge in simulation, so reset rises after time 0.
        #1 reset = 1'b1;
        #40.3 reset = 1'b0;
        wait (dut.word_reset === 1'b0);
        repeat (4) @(posedge word_clk);
        repeat (words) begin
            @(negedge word_clk);
            $display("word %032h", word);
        end
        $display("done");
        $finish;
    end

endmodule
