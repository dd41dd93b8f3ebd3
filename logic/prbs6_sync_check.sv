module prbs6_sync_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        restart,
    input  logic        valid,
    input  logic [15:0] word,
    output logic [15:0] errors
);

    // restart marks the first word of a burst; its first six bits only fill the history, because
    // a burst carries no bits of the one before
    logic [5:0]  history;
    logic [2:0]  filled;
    logic [21:0] bits;
    logic [4:0]  word_errors;
    logic [2:0]  filled_next;
    logic [16:0] sum;

    always_comb begin
        bits[5:0]   = restart ? 6'b0 : history;
        bits[21:6]  = word;
        word_errors = '0;
        filled_next = restart ? 3'd0 : filled;
        for (int i = 0; i < 16; i++) begin
            if (filled_next == 3'd6)
                word_errors = word_errors + {4'd0, bits[i + 6] ^ bits[i + 1] ^ bits[i]};
            else
                filled_next = filled_next + 3'd1;
        end
        sum = {1'b0, errors} + 17'(word_errors);
    end

    always_ff @(posedge clk)
        if (!rst_n) begin
            history <= '0;
            filled  <= '0;
            errors  <= '0;
        end else begin
            if (valid) begin
                history <= bits[21:16];
                filled  <= filled_next;
            end
            if (clear)
                errors <= '0;
            else if (valid)
                errors <= sum[16] ? 16'hffff : sum[15:0];
        end

endmodule
