// Falling-edge capture of two consecutive 250 MHz cycles of data and error bits

module rx_capture (
    input  logic        clk250,
    input  logic [63:0] data_in,
    input  logic [3:0]  error_in,
    output logic [67:0] cycle_older,
    output logic [67:0] cycle_newer
);

    // The TSPC outputs change after the rising edge, so we take them on the falling edge.
    // These flops carry data only and need no reset, since every register that reads them is
    // held in reset until they have been loaded from the inputs.
    always_ff @(negedge clk250) begin
        cycle_newer <= {error_in, data_in};
        cycle_older <= cycle_newer;
    end

endmodule
