module run_tracker #(
    parameter int LANES = 64,
    parameter int GROUP = 4
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             clear,
    input  logic             update,
    input  logic [5:0]       lane_base,
    input  logic [GROUP-1:0] mask,
    input  logic [GROUP-1:0] passed,
    input  logic [5:0]       code,
    input  logic             last,
    output logic [6:0]       best_length,
    output logic [5:0]       best_start,
    output logic [5:0]       best_lane
);

    // every lane (a bit offset and rd_phase) sees the codes in rising order; a run closes at its
    // first failing code or at the last code, and only a strictly longer run displaces the best,
    // so the earliest of equal runs stays
    logic [LANES-1:0] active;
    logic [5:0]       start [LANES];

    // a lane's start is written whenever it turns active and read only while it is, so it holds
    // through reset
    always_ff @(posedge clk)
        if (!rst_n) begin
            active      <= '0;
            best_length <= '0;
            best_start  <= '0;
            best_lane   <= '0;
        end else if (clear) begin
            active      <= '0;
            best_length <= '0;
            best_start  <= '0;
            best_lane   <= '0;
        end else if (update) begin
            logic [6:0] length;
            logic [5:0] first;
            logic [6:0] top_length;
            logic [5:0] top_start;
            logic [5:0] top_lane;
            int         lane;
            logic       closes;

            top_length = best_length;
            top_start  = best_start;
            top_lane   = best_lane;
            for (int k = 0; k < GROUP; k++) begin
                lane   = int'(lane_base) + k;
                closes = 1'b0;
                length = '0;
                first  = start[lane % LANES];
                if (mask[k] && lane < LANES) begin
                    if (passed[k]) begin
                        if (!active[lane]) begin
                            active[lane] <= 1'b1;
                            start[lane]  <= code;
                            first         = code;
                        end
                        closes = last;
                        length = 7'(code) - 7'(first) + 7'd1;
                    end else if (active[lane]) begin
                        active[lane] <= 1'b0;
                        closes = 1'b1;
                        length = 7'(code) - 7'(first);
                    end
                    if (closes && length > top_length) begin
                        top_length = length;
                        top_start  = first;
                        top_lane   = 6'(lane);
                    end
                end
            end
            best_length <= top_length;
            best_start  <= top_start;
            best_lane   <= top_lane;
        end

endmodule
