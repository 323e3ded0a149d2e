// Word clock divider and the reset synchronisers of both clock domains

module rx_clocks (
    input  logic clk250,
    input  logic reset,
    output logic word_clk,
    output logic word_reset
);

    // clk250 domain reset
    logic clk250_meta;
    logic clk250_reset;

    always_ff @(posedge clk250 or posedge reset)
        if (reset) begin
            clk250_meta  <= 1'b1;
            clk250_reset <= 1'b1;
        end else begin
            clk250_meta  <= 1'b0;
            clk250_reset <= clk250_meta;
        end

    // Divide by 2 from a flop so that word_clk stands at 0 through reset and its first rising
    // edge falls a fixed number of clk250 cycles after release. The word boundary therefore
    // follows reset release. Timing needs word_clk declared as a generated clock of clk250.
    always_ff @(posedge clk250 or posedge clk250_reset)
        if (clk250_reset) word_clk <= 1'b0;
        else                word_clk <= ~word_clk;

    // word_clk domain reset
    // Asserted at once by reset, released after two word_clk edges, which only begin once the
    // divider has left its own reset.
    logic word_meta;

    always_ff @(posedge word_clk or posedge reset)
        if (reset) begin
            word_meta  <= 1'b1;
            word_reset <= 1'b1;
        end else begin
            word_meta  <= 1'b0;
            word_reset <= word_meta;
        end

endmodule
