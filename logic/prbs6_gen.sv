module prbs6_gen (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        seed,
    input  logic        advance,
    output logic [15:0] word
);

    // state holds the next six bits of the sequence, the earliest in bit 0
    localparam logic [5:0] SEED = 6'b000001;

    logic [5:0]  state;
    logic [21:0] bits;

    function automatic logic [21:0] extend(input logic [5:0] first);
        logic [21:0] sequence_bits;
        sequence_bits = {16'd0, first};
        for (int i = 6; i < 22; i++)
            sequence_bits[i] = sequence_bits[i - 5] ^ sequence_bits[i - 6];
        return sequence_bits;
    endfunction

    assign bits = extend(state);

    assign word = bits[15:0];

    always_ff @(posedge clk)
        if (!rst_n)
            state <= SEED;
        else if (seed)
            state <= SEED;
        else if (advance)
            state <= bits[21:16];

endmodule
