// APB register file on the word clock.
// Reads are decoded in the setup phase and held in registers, so prdata and pslverr come from
// flops during the access phase and never follow the bus inputs. Writes land at the end of
// the access phase. An unmapped or unaligned address, or a write to a read-only register,
// completes with pslverr.

module rx_registers (
    input  logic        word_clk,
    input  logic        word_reset,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    // The bus is 32 bits wide and the registers use bits 13:0 of it.
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [31:0] pwdata,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    input  logic [2:0]  state,
    input  logic [2:0]  failure_cause,
    input  logic        boost_at_end,
    input  logic [3:0]  boost,
    input  logic [5:0]  threshold,
    input  logic [31:0] errored_words,
    input  logic [31:0] checked_words,
    output logic        enable,
    output logic        freeze_boost,
    output logic [3:0]  threshold_shift,
    output logic [3:0]  boost_shift,
    output logic        restart,
    output logic [3:0]  boost_start,
    output logic [5:0]  threshold_start
);

    localparam logic [7:0] CONTROL = 8'h00;
    localparam logic [7:0] STATUS  = 8'h04;
    localparam logic [7:0] CODES   = 8'h08;
    localparam logic [7:0] START   = 8'h0C;
    localparam logic [7:0] ERRORED = 8'h10;
    localparam logic [7:0] CHECKED = 8'h14;

    localparam logic [3:0] THRESHOLD_SHIFT_RESET = 4'd3;
    localparam logic [3:0] BOOST_SHIFT_RESET = 4'd6;
    localparam logic [3:0] BOOST_START_RESET = 4'd8;
    localparam logic [5:0] THRESHOLD_START_RESET = 6'd32;

    // bus phases
    logic setup;
    logic access;

    assign setup  = psel && !penable;
    assign access = psel && penable;
    assign pready = 1'b1;

    // read decode
    logic [31:0] read_value;
    logic        mapped;
    logic        writable;

    always_comb begin
        read_value = '0;
        mapped     = 1'b1;
        writable   = 1'b0;
        case (paddr)
            CONTROL: begin
                read_value = {19'd0, 1'b0, boost_shift, threshold_shift, 2'd0, freeze_boost, enable};
                writable   = 1'b1;
            end
            STATUS:  read_value = {23'd0, boost_at_end, 1'b0, failure_cause, 1'b0, state};
            CODES:   read_value = {18'd0, threshold, 4'd0, boost};
            START: begin
                read_value = {18'd0, threshold_start, 4'd0, boost_start};
                writable   = 1'b1;
            end
            ERRORED: read_value = errored_words;
            CHECKED: read_value = checked_words;
            default: mapped = 1'b0;
        endcase
    end

    always_ff @(posedge word_clk or posedge word_reset)
        if (word_reset) begin
            prdata  <= '0;
            pslverr <= 1'b0;
        end else if (setup) begin
            prdata  <= pwrite ? '0 : read_value;
            pslverr <= !mapped || (pwrite && !writable);
        end else begin
            pslverr <= 1'b0;
        end

    // writes
    logic write;

    assign write = access && pwrite && !pslverr;

    always_ff @(posedge word_clk or posedge word_reset)
        if (word_reset) begin
            enable          <= 1'b1;
            freeze_boost    <= 1'b0;
            threshold_shift <= THRESHOLD_SHIFT_RESET;
            boost_shift     <= BOOST_SHIFT_RESET;
            restart         <= 1'b0;
            boost_start     <= BOOST_START_RESET;
            threshold_start <= THRESHOLD_START_RESET;
        end else begin
            restart <= 1'b0;
            if (write && paddr == CONTROL) begin
                enable          <= pwdata[0];
                freeze_boost    <= pwdata[1];
                threshold_shift <= pwdata[7:4];
                boost_shift     <= pwdata[11:8];
                restart         <= pwdata[12];
            end
            if (write && paddr == START) begin
                boost_start     <= pwdata[3:0];
                threshold_start <= pwdata[13:8];
            end
        end

endmodule
