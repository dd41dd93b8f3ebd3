module lock_detect #(
    parameter int SETTLE_WORDS = 64
) (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    input  logic late,
    output logic found,
    output logic locked
);

    // late also changes from 0 to 1 where the line delay passes half a period, so lock is the
    // first change from 1 to 0 and a start at 0 has to see late high first
    logic       seen_high;
    logic [6:0] settle;

    always_ff @(posedge clk)
        if (!rst_n) begin
            seen_high <= 1'b0;
            found     <= 1'b0;
            settle    <= '0;
            locked    <= 1'b0;
        end else if (!enable) begin
            seen_high <= 1'b0;
            found     <= 1'b0;
            settle    <= '0;
            locked    <= 1'b0;
        end else begin
            if (late)
                seen_high <= 1'b1;
            if (seen_high && !late)
                found <= 1'b1;
            if (found && !locked) begin
                settle <= settle + 7'd1;
                locked <= settle == 7'(SETTLE_WORDS - 1);
            end
        end

endmodule
