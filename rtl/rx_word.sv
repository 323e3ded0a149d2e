// Word assembly: two 250 MHz cycles to one 128-bit word at 125 MHz.
// Cycle bit 4s + j holds stream s in 1 GHz slot j, and slot t of the word (t = 0..7) is slot
// t mod 4 of the first or second cycle. Stream 15 carries the bit before stream 0 of its own
// slot, so word bit 16t + 15 comes from the next slot, and bit 127 from the first slot of the
// following cycle. We hold each pair of cycles for one word to wait for that bit.

module rx_word (
    input  logic         word_clk,
    input  logic         word_reset,
    input  logic [67:0]  cycle_older,
    input  logic [67:0]  cycle_newer,
    output logic [63:0]  pair_first,
    output logic [63:0]  pair_second,
    output logic [7:0]   pair_error,
    output logic [127:0] word
);

    localparam int LATE_STREAM = 15;

    // serial order
    logic [126:0] assembled;

    always_comb begin
        for (int t = 0; t < 8; t++)
            for (int s = 0; s < LATE_STREAM; s++)
                assembled[16 * t + s] = (t < 4) ? pair_first[4 * s + t % 4] : pair_second[4 * s + t % 4];

        for (int t = 0; t < 7; t++)
            assembled[16 * t + LATE_STREAM] = (t < 3) ? pair_first[4 * LATE_STREAM + (t + 1) % 4]
                                                      : pair_second[4 * LATE_STREAM + (t + 1) % 4];
    end

    // pair and word registers
    always_ff @(posedge word_clk or posedge word_reset)
        if (word_reset) begin
            pair_first  <= '0;
            pair_second <= '0;
            pair_error  <= '0;
            word        <= '0;
        end else begin
            pair_first  <= cycle_older[63:0];
            pair_second <= cycle_newer[63:0];
            pair_error  <= {cycle_newer[67:64], cycle_older[67:64]};
            word        <= {cycle_older[4 * LATE_STREAM], assembled};
        end

endmodule
