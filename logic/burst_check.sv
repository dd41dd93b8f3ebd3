module burst_check #(
    parameter int WORDS   = 6,
    parameter int OFFSETS = 32,
    parameter int GROUP   = 4
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  shift,
    input  logic [15:0]           word,
    input  logic                  evaluate,
    input  logic [63:0]           expected,
    output logic [16*WORDS-1:0]   window,
    output logic                  result_valid,
    output logic [4:0]            result_base,
    output logic [7*GROUP-1:0]    result_errors,
    output logic                  done
);

    localparam int GROUPS = OFFSETS / GROUP;

    // the window takes the read's words in order, so bit 0 of the first word is window[0], and
    // each offset is compared with the whole burst, every bit of it
    logic       running;
    logic [4:0] group;

    // a read fills the whole window before it is compared, so it takes no reset
    always_ff @(posedge clk)
        if (shift)
            window <= {word, window[16*WORDS-1:16]};

    function automatic logic [6:0] count_errors(input logic [63:0] bits);
        logic [6:0] total;
        total = '0;
        for (int i = 0; i < 64; i++)
            total = total + 7'(bits[i]);
        return total;
    endfunction

    always_ff @(posedge clk)
        if (!rst_n) begin
            running       <= 1'b0;
            group         <= '0;
            result_valid  <= 1'b0;
            result_base   <= '0;
            result_errors <= '0;
            done          <= 1'b0;
        end else begin
            result_valid <= running;
            done         <= running && group == 5'(GROUPS - 1);
            if (running) begin
                result_base <= 5'(group * GROUP);
                for (int k = 0; k < GROUP; k++)
                    result_errors[7*k +: 7] <= count_errors(window[group * GROUP + k +: 64] ^ expected);
            end
            if (evaluate) begin
                running <= 1'b1;
                group   <= '0;
            end else if (running) begin
                running <= group != 5'(GROUPS - 1);
                group   <= group + 5'd1;
            end
        end

endmodule
