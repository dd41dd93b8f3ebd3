module gearbox (
    // ser_clk is unused and kept for the slice's port list, because word_clk rises with it
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic        ser_clk,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic        word_clk,
    input  logic        rst_n,
    input  logic        dqs_en,
    input  logic [15:0] tx_word,
    input  logic [7:0]  rx_byte,
    output logic [7:0]  tx_byte,
    output logic [7:0]  dqs_byte,
    output logic [15:0] rx_word
);

    // write path
    // word_clk selects the byte with no register, the low byte while it is high and the high
    // byte while it is low. this holds each byte across the serializer's ck6 capture as long
    // as word_clk keeps a 50% duty cycle and tx_word settles within about 600 ps.
    logic [7:0] tx_half;
    logic       strobe;

    assign tx_half  = word_clk ? tx_word[7:0] : tx_word[15:8];
    assign tx_byte  = rst_n ? tx_half : 8'h00;
    assign strobe   = rst_n & dqs_en;
    assign dqs_byte = {1'b0, strobe, 1'b0, strobe, 1'b0, strobe, 1'b0, strobe};

    // read path
    // both word_clk edges sample rx_byte where ser_clk rises, clear of the byte register's
    // changes after ck0 and ck4. the registers hold complements because the kit's flops have
    // a QN output only, which saves an inverter on every output bit of the cell netlist.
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
