module zq_search #(
    parameter int SETTLE_WORDS = 4,
    parameter int DECIDE_WORDS = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       pull_down,
    input  logic       cmp,
    output logic [6:0] trial,
    output logic       swap,
    output logic       strobe,
    output logic       busy,
    output logic       done,
    output logic       fail,
    output logic [6:0] code,
    output logic [5:0] first,
    output logic [5:0] second
);

    // each trial holds its code for SETTLE_WORDS, strobes the comparator for one word, and then
    // waits DECIDE_WORDS for the decision to pass the synchroniser
    localparam int TRIAL_WORDS = SETTLE_WORDS + 1 + DECIDE_WORDS;

    logic [3:0] timer;
    logic [2:0] bit_index;
    logic [5:0] result;
    logic       decided_strong;
    logic       decided_weak;
    logic       too_strong;
    logic [5:0] candidate;
    logic       half_trial;
    logic [5:0] rounded;
    logic       pass_fail;

    // the comparator reads 1 for a replica node above vhalf; a pull-up step then has a leg too
    // strong, a pull-down step one too weak, and the swapped pass reads the other way round
    assign too_strong = cmp ^ swap ^ pull_down;
    assign half_trial = bit_index == 3'd6;
    assign candidate  = result | 6'(6'd32 >> bit_index);
    assign trial      = half_trial ? {result, 1'b1} : {candidate, 1'b0};
    assign strobe     = busy && timer == 4'(SETTLE_WORDS);

    // round up after the half-step trial only where the next code exists
    always_comb begin
        rounded = result;
        if (!too_strong && result != 6'd63)
            rounded = result + 6'd1;
        pass_fail = too_strong ? !decided_weak : !decided_strong;
    end

    always_ff @(posedge clk)
        if (!rst_n) begin
            busy           <= 1'b0;
            swap           <= 1'b0;
            timer          <= '0;
            bit_index      <= '0;
            result         <= '0;
            decided_strong <= 1'b0;
            decided_weak   <= 1'b0;
            done           <= 1'b0;
            fail           <= 1'b0;
            code           <= '0;
            first          <= '0;
            second         <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                busy           <= 1'b1;
                swap           <= 1'b0;
                timer          <= '0;
                bit_index      <= '0;
                result         <= '0;
                decided_strong <= 1'b0;
                decided_weak   <= 1'b0;
                fail           <= 1'b0;
            end else if (busy) begin
                timer <= timer + 4'd1;
                if (timer == 4'(TRIAL_WORDS - 1)) begin
                    timer          <= '0;
                    decided_strong <= decided_strong | too_strong;
                    decided_weak   <= decided_weak | !too_strong;
                    if (!half_trial) begin
                        if (!too_strong)
                            result <= candidate;
                        bit_index <= bit_index + 3'd1;
                    end else begin
                        // a search whose decisions never changed has run into a rail
                        bit_index      <= '0;
                        result         <= '0;
                        decided_strong <= 1'b0;
                        decided_weak   <= 1'b0;
                        fail           <= fail | pass_fail;
                        if (!swap) begin
                            first <= rounded;
                            swap  <= 1'b1;
                        end else begin
                            second <= rounded;
                            code   <= {1'b0, first} + {1'b0, rounded};
                            swap   <= 1'b0;
                            busy   <= 1'b0;
                            done   <= 1'b1;
                        end
                    end
                end
            end
        end

endmodule
