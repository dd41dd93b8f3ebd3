module gearbox (
    input  logic        ser_clk,
    input  logic        word_clk,
    input  logic        rst_n,
    input  logic        dqs_en,
    input  logic [15:0] tx_word,
    input  logic [7:0]  rx_byte,
    output logic [7:0]  tx_byte,
    output logic [7:0]  dqst_byte,
    output logic [7:0]  dqsc_byte,
    output logic [15:0] rx_word
);

    gearbox_write write_path (
        .ser_clk   (ser_clk),
        .word_clk  (word_clk),
        .rst_n     (rst_n),
        .dqs_en    (dqs_en),
        .tx_word   (tx_word),
        .tx_byte   (tx_byte),
        .dqst_byte (dqst_byte),
        .dqsc_byte (dqsc_byte)
    );

    gearbox_read read_path (
        .word_clk (word_clk),
        .rst_n    (rst_n),
        .rx_byte  (rx_byte),
        .rx_word  (rx_word)
    );

endmodule

// the two leaves are synthesised on their own for the lane's halves, and stay in this file
// because the flow and the logic bench read the gearbox as one source
/* verilator lint_off DECLFILENAME */
module gearbox_write (
    input  logic        ser_clk,
    input  logic        word_clk,
    input  logic        rst_n,
    input  logic        dqs_en,
    input  logic [15:0] tx_word,
    output logic [7:0]  tx_byte,
    output logic [7:0]  dqst_byte,
    output logic [7:0]  dqsc_byte
);

    // word register
    logic [15:0] word;
    logic        word_strobe;

    always_ff @(posedge word_clk) begin
        word        <= tx_word;
        word_strobe <= dqs_en;
    end

    // byte register
    // ck6 comes one line delay after the DLL's input, so at lock it follows the rising edge of
    // ser_clk by the splitter and phase buffer only (about 50 ps) in either band. the bytes
    // therefore leave on the falling edge, half a period from every ck6 load. word_clk sampled
    // on the same edge marks the second byte of a word, and realigns by itself after reset or
    // a stopped ser_clk. the byte is held as its complement for the kit's QN flops.
    logic       word_clk_seen;
    logic       take_low;
    logic       take_high;
    logic [7:0] tx_byte_n;
    logic       strobe_n;

    assign take_low  = rst_n & ~word_clk_seen;
    assign take_high = rst_n & word_clk_seen;

    always_ff @(negedge ser_clk) begin
        word_clk_seen <= word_clk;
        tx_byte_n     <= ~({8{take_low}} & word[7:0] | {8{take_high}} & word[15:8]);
        strobe_n      <= ~(rst_n & word_strobe);
    end

    assign tx_byte = ~tx_byte_n;

    // strobe bytes, bit 0 first on the line
    assign dqst_byte = {1'b0, ~strobe_n, 1'b0, ~strobe_n, 1'b0, ~strobe_n, 1'b0, ~strobe_n};
    assign dqsc_byte = {1'b1, strobe_n, 1'b1, strobe_n, 1'b1, strobe_n, 1'b1, strobe_n};

endmodule

module gearbox_read (
    input  logic        word_clk,
    input  logic        rst_n,
    input  logic [7:0]  rx_byte,
    output logic [15:0] rx_word
);

    // both word_clk edges sample rx_byte where ser_clk rises, clear of the deserializer's byte
    // register, which changes after ck0 or ck4. the registers hold complements because the kit's
    // flops have a QN output only, which saves an inverter on every output bit of the cell netlist.
    logic [7:0]  rx_gated;
    logic [7:0]  rx_first_n;
    logic [15:0] rx_word_n;

    assign rx_gated = rst_n ? rx_byte : 8'h00;

    always_ff @(negedge word_clk)
        rx_first_n <= ~rx_gated;

    always_ff @(posedge word_clk)
        rx_word_n <= ~{rx_gated, ~rx_first_n};

    assign rx_word = ~rx_word_n;

endmodule
/* verilator lint_on DECLFILENAME */
