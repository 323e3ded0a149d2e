// Slice outputs for the logic benches: 64 data and 4 error bits per 250 MHz cycle

`timescale 1ns / 1ps

module stream_source #(
    parameter int MAX_BITS = 65536
) (
    input  logic        clk250,
    input  logic        hold,
    input  logic        still,
    output logic [63:0] data_in,
    output logic [3:0]  error_in
);

    // Serial bits come from +bits=FILE (one 0 or 1 a line, read with $readmemb) or, without
    // the plusarg, from PRBS7 by the recurrence b(i) = b(i-6) ^ b(i-7) with seed 1111111.
    logic       serial [MAX_BITS];
    logic       errors [MAX_BITS];
    int         bit_count;
    int         cycle;
    string      bits_file;
    string      errors_file;
    int         flip_every;

    initial begin
        if ($value$plusargs("bits=%s", bits_file)) begin
            for (int i = 0; i < MAX_BITS; i++) serial[i] = 1'bx;
            $readmemb(bits_file, serial);
            bit_count = 0;
            while (bit_count < MAX_BITS && serial[bit_count] !== 1'bx) bit_count++;
            if (bit_count < 128) begin
                $display("error: %s holds %0d bits", bits_file, bit_count);
                $finish;
            end
        end else begin
            bit_count = 127;
            for (int i = 0; i < 7; i++) serial[i] = 1'b1;
            for (int i = 7; i < 127; i++) serial[i] = serial[i - 6] ^ serial[i - 7];
        end

        // +flip_every=N inverts every Nth serial bit, to give the PRBS7 checker errors
        if (!$value$plusargs("flip_every=%d", flip_every)) flip_every = 0;

        // Error samples, one per 16 serial bits, from +errors=FILE or else from PRBS9
        // (x^9 + x^5 + 1), so that both loops move.
        if ($value$plusargs("errors=%s", errors_file)) begin
            for (int i = 0; i < MAX_BITS; i++) errors[i] = 1'b0;
            $readmemb(errors_file, errors);
        end else begin
            for (int i = 0; i < 9; i++) errors[i] = 1'b1;
            for (int i = 9; i < MAX_BITS; i++) errors[i] = errors[i - 5] ^ errors[i - 9];
        end
    end

    function automatic logic serial_bit(int index);
        logic value;
        value = serial[((index % bit_count) + bit_count) % bit_count];
        if (flip_every > 0 && index >= 0 && index % flip_every == flip_every - 1) value = ~value;
        return value;
    endfunction

    // The TSPC stages change their outputs after the rising edge.
    always @(posedge clk250) begin
        #1ns;
        if (hold) begin
            data_in  = 'x;
            error_in = 'x;
            cycle    = 0;
        end else if (still) begin
            data_in  = '0;
            error_in = '0;
            cycle    = cycle + 1;
        end else begin
            for (int j = 0; j < 4; j++) begin
                for (int s = 0; s < 15; s++)
                    data_in[4 * s + j] = serial_bit(64 * cycle + 16 * j + s);
                data_in[60 + j] = serial_bit(64 * cycle + 16 * j - 1);
                error_in[j] = errors[((4 * cycle + j) % MAX_BITS + MAX_BITS) % MAX_BITS];
            end
            cycle = cycle + 1;
        end
    end

endmodule
