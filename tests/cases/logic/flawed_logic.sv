// Deliberately flawed top for the synthesis test: a latch and an undriven output

module rx_logic (
    input  logic enable,
    input  logic value,
    output logic held,
    output logic floating
);

    always_latch
        if (enable) held = value;

endmodule
