module bagsel_ctrl (
    input  logic        word_clk,
    // the outputs reset asynchronously and the inner state synchronously
    /* verilator lint_off SYNCASYNCNET */
    input  logic        rst_n,
    /* verilator lint_on SYNCASYNCNET */

    // register port
    input  logic [7:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,

    // controller side
    output logic        cmd_ready,
    input  logic        wr_en,
    input  logic [15:0] wr_word,
    input  logic        rd_req,
    output logic        rd_valid,
    output logic [15:0] rd_word,

    // gearbox
    output logic [15:0] tx_word,
    output logic        dqs_en,
    input  logic [15:0] rx_word,

    // dll
    output logic        dll_preset,
    output logic        dll_hold,
    output logic        dll_arm,
    output logic        dll_band,
    output logic        clk_en,
    input  logic        dll_late,

    // zq
    output logic        zq_step,
    output logic [6:0]  zq_rep_pu,
    output logic [6:0]  zq_rep_pd,
    output logic        zq_swap,
    output logic        zq_strobe,
    output logic [6:0]  zq_pu,
    output logic [6:0]  zq_pd,
    input  logic        zq_cmp,

    // read path and drivers
    output logic [5:0]  vref_code,
    output logic [5:0]  dqs_code,
    output logic        rd_phase,
    output logic        rd_en,
    output logic        drv_oe,
    output logic        drv_odt,
    output logic        dram_rd
);

    // register map
    localparam logic [7:0] A_CTRL         = 8'h00;
    localparam logic [7:0] A_STEPS        = 8'h01;
    localparam logic [7:0] A_STATUS       = 8'h02;
    localparam logic [7:0] A_TIMEOUT      = 8'h03;
    localparam logic [7:0] A_STATE        = 8'h04;
    localparam logic [7:0] A_ZQ_PU        = 8'h05;
    localparam logic [7:0] A_ZQ_PD        = 8'h06;
    localparam logic [7:0] A_ZQ_PU_SEARCH = 8'h07;
    localparam logic [7:0] A_ZQ_PD_SEARCH = 8'h08;
    localparam logic [7:0] A_VREF         = 8'h09;
    localparam logic [7:0] A_DQS          = 8'h0a;
    localparam logic [7:0] A_READ_ALIGN   = 8'h0b;
    localparam logic [7:0] A_READ_LATENCY = 8'h0c;
    localparam logic [7:0] A_MIN_RUN      = 8'h0d;
    localparam logic [7:0] A_DQS_RUN      = 8'h0e;
    localparam logic [7:0] A_VREF_RUN     = 8'h0f;
    localparam logic [7:0] A_WAKE_COUNT   = 8'h10;
    localparam logic [7:0] A_IDLE_LIMIT   = 8'h11;
    localparam logic [7:0] A_IDLE_TIME    = 8'h12;
    localparam logic [7:0] A_ERRORS       = 8'h13;
    localparam logic [7:0] A_CHECK        = 8'h14;
    localparam logic [7:0] A_RECENTRE_RUN = 8'h15;

    // reset values
    localparam logic [6:0]  ZQ_RESET           = 7'd64;
    localparam logic [5:0]  VREF_RESET         = 6'd32;
    localparam logic [5:0]  DQS_RESET          = 6'd32;
    // the window opens a word after rd_en, which puts the burst's first bit near the middle of
    // the offsets searched at every corner
    localparam logic [3:0]  READ_LATENCY_RESET = 4'd2;
    // six codes of the delay line's step at ss (about 3.9 ps) are the least eye width of 20 ps
    localparam logic [5:0]  MIN_RUN_RESET      = 6'd6;
    localparam logic [5:0]  WAKE_COUNT_RESET   = 6'd4;
    localparam logic [5:0]  WAKE_COUNT_MIN     = 6'd2;
    localparam logic [5:0]  WAKE_COUNT_MAX     = 6'd32;
    // 1 us in 2 ns units
    localparam logic [15:0] IDLE_LIMIT_RESET   = 16'd500;

    // step limits in word clocks
    localparam logic [13:0] PRESET_WORDS     = 14'd16;
    localparam logic [13:0] PRESET_TIMEOUT   = 14'd256;
    localparam logic [13:0] LOCK_TIMEOUT     = 14'd512;
    localparam logic [13:0] ZQ_TIMEOUT       = 14'd256;
    localparam logic [13:0] DQS_TIMEOUT      = 14'd8191;
    localparam logic [13:0] VREF_TIMEOUT     = 14'd4095;
    localparam logic [13:0] RECENTRE_TIMEOUT = 14'd4095;

    // write burst, in word clocks from the edge that takes the first word
    localparam logic [3:0] WRITE_WORDS = 4'd4;
    localparam logic [3:0] WRITE_END   = 4'd8;

    typedef enum logic [3:0] {
        S_HALT, S_PRESET, S_LOCK, S_ZQ_PU, S_ZQ_PD, S_PREPARE, S_DQS, S_VREF, S_RECENTRE,
        S_READY, S_SLEEP, S_WAKE
    } state_t;

    typedef enum logic [1:0] {R_BRINGUP, R_WAKE, R_BAND} resume_t;

    typedef enum logic [1:0] {T_ISSUE, T_WAIT, T_EVALUATE, T_CHOOSE} train_t;

    state_t  state, state_before;
    resume_t resume;
    train_t  train;

    // control and status
    logic        ctrl_idle, ctrl_band, ctrl_prbs_write, ctrl_prbs_check;
    logic [2:0]  steps;
    logic        next_zq, next_train;
    logic        done, locked, zq_fail, train_fail, cmd_dropped, long_wake, check_done;
    logic [6:0]  timeouts;
    logic [11:0] zq_pu_search, zq_pd_search;
    logic [4:0]  bit_offset;
    logic [3:0]  read_latency;
    logic [5:0]  min_run;
    logic [12:0] dqs_run, vref_run, recentre_run;
    logic [5:0]  wake_count;
    logic [15:0] idle_limit, idle_time, idle_count;
    logic [6:0]  check_errors;

    logic start_request, check_request, bring_up;

    assign start_request = reg_we && reg_addr == A_CTRL && reg_wdata[0];
    assign check_request = reg_we && reg_addr == A_CTRL && reg_wdata[5];
    assign bring_up      = resume == R_BRINGUP;

    // synchronisers for the analog decisions
    logic [1:0] late_sync, cmp_sync;
    logic       late, cmp;

    always_ff @(posedge word_clk) begin
        late_sync <= {late_sync[0], dll_late};
        cmp_sync  <= {cmp_sync[0], zq_cmp};
    end

    assign late = late_sync[1];
    assign cmp  = cmp_sync[1];

    // step timer, and how long the late bit has held still
    logic [13:0] step_timer, step_time;
    logic [4:0]  steady;
    logic        late_before;

    always_ff @(posedge word_clk)
        if (!rst_n) begin
            state_before <= S_HALT;
            step_timer   <= '0;
            steady       <= '0;
            late_before  <= 1'b0;
        end else begin
            state_before <= state;
            late_before  <= late;
            if (state != state_before)
                step_timer <= 14'd1;
            else if (step_timer != 14'h3fff)
                step_timer <= step_timer + 14'd1;
            if (state != state_before || late != late_before)
                steady <= '0;
            else if (steady != 5'h1f)
                steady <= steady + 5'd1;
        end

    assign step_time = state != state_before ? 14'd0 : step_timer;

    // lock
    logic lock_found, lock_done;

    lock_detect lock (
        .clk    (word_clk),
        .rst_n  (rst_n),
        .enable (state == S_LOCK),
        .late   (late),
        .found  (lock_found),
        .locked (lock_done)
    );

    // zq
    logic       zq_start, zq_busy, zq_done, zq_search_fail, zq_trial_swap, zq_trial_strobe;
    logic [6:0] zq_trial, zq_code;
    logic [5:0] zq_first, zq_second;

    zq_search zq (
        .clk       (word_clk),
        .rst_n     (rst_n),
        .start     (zq_start),
        .pull_down (state == S_ZQ_PD),
        .cmp       (cmp),
        .trial     (zq_trial),
        .swap      (zq_trial_swap),
        .strobe    (zq_trial_strobe),
        .busy      (zq_busy),
        .done      (zq_done),
        .fail      (zq_search_fail),
        .code      (zq_code),
        .first     (zq_first),
        .second    (zq_second)
    );

    always_ff @(posedge word_clk or negedge rst_n)
        if (!rst_n) begin
            zq_step   <= 1'b0;
            zq_rep_pu <= ZQ_RESET;
            zq_rep_pd <= ZQ_RESET;
            zq_swap   <= 1'b0;
            zq_strobe <= 1'b0;
        end else begin
            zq_step   <= state == S_ZQ_PD;
            zq_rep_pu <= state == S_ZQ_PU ? zq_trial : zq_pu;
            zq_rep_pd <= state == S_ZQ_PD ? zq_trial : zq_pd;
            zq_swap   <= zq_busy && zq_trial_swap;
            zq_strobe <= zq_trial_strobe;
        end

    // generator, for the training burst and for writes in prbs mode
    logic        generator_seed, generator_advance;
    logic [15:0] generator_word;
    logic [63:0] expected;
    logic [2:0]  prepare_count;
    logic        write_start, writing;
    logic [3:0]  write_timer;

    assign generator_seed    = state == S_PREPARE && prepare_count == 3'd0;
    assign generator_advance = state == S_PREPARE && prepare_count != 3'd0
                               || ctrl_prbs_write && (write_start || writing && write_timer < WRITE_WORDS - 4'd1);

    prbs6_gen generator (
        .clk     (word_clk),
        .rst_n   (rst_n),
        .seed    (generator_seed),
        .advance (generator_advance),
        .word    (generator_word)
    );

    // read engine: the command, termination, rd_en and a window of six words at a fixed latency
    // after rd_en
    logic        read_start, reading, captured;
    logic [4:0]  read_timer, capture_from;
    logic        capture_shift;
    logic [95:0] window;

    assign capture_from  = 5'd2 + {1'b0, read_latency};
    assign capture_shift = reading && read_timer >= capture_from && read_timer <= capture_from + 5'd5;

    always_ff @(posedge word_clk)
        if (!rst_n) begin
            reading    <= 1'b0;
            read_timer <= '0;
            captured   <= 1'b0;
        end else begin
            captured <= 1'b0;
            if (read_start) begin
                reading    <= 1'b1;
                read_timer <= '0;
            end else if (reading) begin
                read_timer <= read_timer + 5'd1;
                if (read_timer == capture_from + 5'd6) begin
                    reading  <= 1'b0;
                    captured <= 1'b1;
                end
            end
        end

    always_ff @(posedge word_clk or negedge rst_n)
        if (!rst_n) begin
            dram_rd <= 1'b0;
            rd_en   <= 1'b0;
            drv_odt <= 1'b0;
        end else begin
            dram_rd <= read_start;
            if (read_start)
                drv_odt <= 1'b1;
            else if (reading) begin
                // the command edge is k, so rd_en rises on edge k + 3
                if (read_timer == 5'd2)
                    rd_en <= 1'b1;
                if (read_timer == capture_from + 5'd6) begin
                    rd_en   <= 1'b0;
                    drv_odt <= 1'b0;
                end
            end
        end

    // training checker
    logic        evaluate, result_valid, check_finished;
    logic [4:0]  result_base;
    logic [27:0] result_errors;
    logic [3:0]  result_pass;
    logic [6:0]  offset_errors;
    logic        offset_result;

    burst_check check (
        .clk           (word_clk),
        .rst_n         (rst_n),
        .shift         (capture_shift),
        .word          (rx_word),
        .evaluate      (evaluate),
        .expected      (expected),
        .window        (window),
        .result_valid  (result_valid),
        .result_base   (result_base),
        .result_errors (result_errors),
        .done          (check_finished)
    );

    always_comb
        for (int k = 0; k < 4; k++)
            result_pass[k] = result_errors[7*k +: 7] == 7'd0;

    assign offset_errors = result_errors[7*bit_offset[1:0] +: 7];
    assign offset_result = result_valid && result_base[4:2] == bit_offset[4:2];

    // longest error-free run of the swept code, for every bit offset and rd_phase at once in the
    // delay search, and for the trained pair alone in the others
    logic       tracker_clear, tracker_update, sweep_phase, sweep_last;
    logic [5:0] tracker_base, sweep_code;
    logic [3:0] tracker_mask;
    logic [6:0] best_length;
    logic [5:0] best_start, best_lane, best_centre;

    assign sweep_code     = state == S_VREF ? vref_code : dqs_code;
    assign sweep_last     = sweep_code == 6'd63 && (state != S_DQS || sweep_phase);
    assign tracker_base   = state == S_DQS ? {sweep_phase, result_base} : {rd_phase, bit_offset[4:2], 2'b00};
    assign tracker_mask   = state == S_DQS ? 4'b1111 : 4'b0001 << bit_offset[1:0];
    assign tracker_update = state == S_DQS ? result_valid : (state == S_VREF || state == S_RECENTRE) && offset_result;
    assign best_centre    = best_start + best_length[6:1] - {5'd0, best_length[0] ^ 1'b1};

    run_tracker tracker (
        .clk         (word_clk),
        .rst_n       (rst_n),
        .clear       (tracker_clear),
        .update      (tracker_update),
        .lane_base   (tracker_base),
        .mask        (tracker_mask),
        .passed      (result_pass),
        .code        (sweep_code),
        .last        (sweep_code == 6'd63),
        .best_length (best_length),
        .best_start  (best_start),
        .best_lane   (best_lane)
    );

    // mission reads, aligned by the trained bit offset
    logic       mission_read, mission_check, delivering;
    logic [1:0] deliver_index;
    logic       errors_clear;
    logic [15:0] mission_errors;

    // the window is not reset, so rd_word reads zero outside rd_valid
    always_comb begin
        rd_word = '0;
        for (int i = 0; i < 4; i++)
            if (delivering && 2'(i) == deliver_index)
                rd_word = window[16*i + int'(bit_offset) +: 16];
    end

    assign rd_valid     = delivering;
    assign errors_clear = reg_we && reg_addr == A_ERRORS;

    prbs6_sync_check sync_check (
        .clk     (word_clk),
        .rst_n   (rst_n),
        .clear   (errors_clear),
        .restart (deliver_index == 2'd0),
        .valid   (delivering && ctrl_prbs_check),
        .word    (rd_word),
        .errors  (mission_errors)
    );

    // mission writes: the drivers turn on a word ahead of the burst's first word
    logic [15:0] write_hold;
    logic        busy, in_training;

    assign in_training = state == S_DQS || state == S_VREF || state == S_RECENTRE;
    assign busy        = writing || reading || mission_read || mission_check || delivering;
    assign write_start = cmd_ready && wr_en;
    assign read_start  = cmd_ready && !wr_en && (rd_req || check_request)
                         || in_training && train == T_ISSUE;

    // the gearbox holds its bytes at zero while rst_n is low, so tx_word and dqs_en take a
    // synchronous reset, and write_hold is loaded at every write_start before tx_word reads it
    always_ff @(posedge word_clk)
        if (!rst_n) begin
            writing     <= 1'b0;
            write_timer <= '0;
            tx_word     <= '0;
            dqs_en      <= 1'b0;
        end else if (write_start) begin
            writing     <= 1'b1;
            write_timer <= '0;
            write_hold  <= ctrl_prbs_write ? generator_word : wr_word;
        end else if (writing) begin
            write_timer <= write_timer + 4'd1;
            tx_word     <= write_timer < WRITE_WORDS ? write_hold : 16'd0;
            dqs_en      <= write_timer < WRITE_WORDS;
            if (write_timer < WRITE_WORDS - 4'd1)
                write_hold <= ctrl_prbs_write ? generator_word : wr_word;
            if (write_timer == WRITE_END - 4'd1)
                writing <= 1'b0;
        end

    always_ff @(posedge word_clk or negedge rst_n)
        if (!rst_n)
            drv_oe <= 1'b0;
        else if (write_start)
            drv_oe <= 1'b1;
        else if (writing && write_timer == WRITE_END - 4'd1)
            drv_oe <= 1'b0;

    // traffic
    always_ff @(posedge word_clk or negedge rst_n)
        if (!rst_n) begin
            cmd_ready  <= 1'b0;
            delivering <= 1'b0;
        end else begin
            cmd_ready <= state == S_READY && !ctrl_idle && ctrl_band == dll_band && !busy
                         && !write_start && !read_start && !start_request;
            if (captured && mission_read)
                delivering <= !mission_check;
            if (delivering)
                delivering <= deliver_index != 2'd3;
        end

    always_ff @(posedge word_clk)
        if (!rst_n) begin
            cmd_dropped   <= 1'b0;
            mission_read  <= 1'b0;
            mission_check <= 1'b0;
            deliver_index <= '0;
            check_done    <= 1'b0;
            check_errors  <= '0;
        end else begin
            if (start_request)
                cmd_dropped <= 1'b0;
            else if ((wr_en || rd_req) && !cmd_ready && !(writing && write_timer < WRITE_WORDS - 4'd1)
                     || wr_en && rd_req && cmd_ready)
                cmd_dropped <= 1'b1;

            if (cmd_ready && !wr_en && (rd_req || check_request)) begin
                mission_read  <= 1'b1;
                mission_check <= check_request;
                check_done    <= check_done && !check_request;
            end

            if (captured && mission_read) begin
                mission_read  <= 1'b0;
                deliver_index <= '0;
            end

            if (delivering)
                deliver_index <= deliver_index + 2'd1;

            if (mission_check && offset_result) begin
                check_errors <= offset_errors;
                check_done   <= 1'b1;
            end
            if (mission_check && check_finished)
                mission_check <= 1'b0;
        end

    assign evaluate = captured && (in_training || mission_check);

    // sequencer
    state_t      state_next;
    resume_t     resume_next;
    train_t      train_next;
    logic        ctrl_idle_next, ctrl_band_next, ctrl_prbs_write_next, ctrl_prbs_check_next;
    logic [2:0]  steps_next, prepare_count_next;
    logic        next_zq_next, next_train_next;
    logic        done_next, locked_next, zq_fail_next, train_fail_next, long_wake_next;
    logic [6:0]  timeouts_next, zq_pu_next, zq_pd_next;
    logic [11:0] zq_pu_search_next, zq_pd_search_next;
    logic [5:0]  vref_code_next, dqs_code_next, min_run_next, wake_count_next;
    logic        rd_phase_next, sweep_phase_next, zq_start_next, tracker_clear_next;
    logic [4:0]  bit_offset_next;
    logic [3:0]  read_latency_next;
    logic [12:0] dqs_run_next, vref_run_next, recentre_run_next;
    logic [15:0] idle_limit_next, idle_time_next, idle_count_next;
    logic [63:0] expected_next;
    logic        dll_preset_next, dll_hold_next, dll_arm_next, dll_band_next, clk_en_next;

    always_comb begin
        state_next           = state;
        resume_next          = resume;
        train_next           = train;
        ctrl_idle_next       = ctrl_idle;
        ctrl_band_next       = ctrl_band;
        ctrl_prbs_write_next = ctrl_prbs_write;
        ctrl_prbs_check_next = ctrl_prbs_check;
        steps_next           = steps;
        next_zq_next         = next_zq;
        next_train_next      = next_train;
        done_next            = done;
        locked_next          = locked;
        zq_fail_next         = zq_fail;
        train_fail_next      = train_fail;
        long_wake_next       = long_wake;
        timeouts_next        = timeouts;
        zq_pu_next           = zq_pu;
        zq_pd_next           = zq_pd;
        zq_pu_search_next    = zq_pu_search;
        zq_pd_search_next    = zq_pd_search;
        vref_code_next       = vref_code;
        dqs_code_next        = dqs_code;
        rd_phase_next        = rd_phase;
        bit_offset_next      = bit_offset;
        read_latency_next    = read_latency;
        min_run_next         = min_run;
        dqs_run_next         = dqs_run;
        vref_run_next        = vref_run;
        recentre_run_next    = recentre_run;
        wake_count_next      = wake_count;
        idle_limit_next      = idle_limit;
        idle_time_next       = idle_time;
        idle_count_next      = idle_count;
        expected_next        = expected;
        prepare_count_next   = prepare_count;
        sweep_phase_next     = sweep_phase;
        dll_preset_next      = dll_preset;
        dll_hold_next        = dll_hold;
        dll_arm_next         = dll_arm;
        dll_band_next        = dll_band;
        clk_en_next          = clk_en;

        zq_start_next      = 1'b0;
        tracker_clear_next = 1'b0;

        // register writes; the sequencer's own updates further down take precedence
        if (reg_we)
            case (reg_addr)
                A_CTRL: begin
                    ctrl_idle_next       = reg_wdata[1];
                    ctrl_band_next       = reg_wdata[2];
                    ctrl_prbs_write_next = reg_wdata[3];
                    ctrl_prbs_check_next = reg_wdata[4];
                end
                A_STEPS:        steps_next     = reg_wdata[2:0];
                A_ZQ_PU:        zq_pu_next     = reg_wdata[6:0];
                A_ZQ_PD:        zq_pd_next     = reg_wdata[6:0];
                A_VREF:         vref_code_next = reg_wdata[5:0];
                A_DQS:          dqs_code_next  = reg_wdata[5:0];
                A_READ_ALIGN: begin
                    bit_offset_next = reg_wdata[4:0];
                    rd_phase_next   = reg_wdata[8];
                end
                A_READ_LATENCY: read_latency_next = reg_wdata[3:0];
                A_MIN_RUN:      min_run_next      = reg_wdata[5:0] == 6'd0 ? 6'd1 : reg_wdata[5:0];
                A_WAKE_COUNT:   wake_count_next   = reg_wdata[5:0] > WAKE_COUNT_MAX ? WAKE_COUNT_MAX
                                                    : reg_wdata[5:0] < WAKE_COUNT_MIN ? WAKE_COUNT_MIN : reg_wdata[5:0];
                A_IDLE_LIMIT:   idle_limit_next   = reg_wdata;
                default: ;
            endcase

        case (state)
            S_HALT, S_READY: begin
                if (start_request) begin
                    resume_next     = R_BRINGUP;
                    next_zq_next    = steps[1];
                    next_train_next = steps[2];
                    done_next       = 1'b0;
                    zq_fail_next    = 1'b0;
                    train_fail_next = 1'b0;
                    timeouts_next   = '0;
                    long_wake_next  = 1'b0;
                    if (steps[0]) begin
                        state_next      = S_PRESET;
                        locked_next     = 1'b0;
                        dll_preset_next = 1'b1;
                        dll_arm_next    = 1'b0;
                    end else if (steps[1]) begin
                        state_next    = S_ZQ_PU;
                        zq_start_next = 1'b1;
                    end else if (steps[2])
                        state_next = S_PREPARE;
                    else
                        done_next = 1'b1;
                end else if (state == S_READY && !busy && ctrl_band != dll_band) begin
                    state_next      = S_PRESET;
                    resume_next     = R_BAND;
                    dll_band_next   = ctrl_band;
                    dll_preset_next = 1'b1;
                    dll_arm_next    = 1'b0;
                    locked_next     = 1'b0;
                    done_next       = 1'b0;
                end else if (state == S_READY && !busy && ctrl_idle) begin
                    state_next      = S_SLEEP;
                    clk_en_next     = 1'b0;
                    dll_hold_next   = 1'b1;
                    dll_arm_next    = 1'b0;
                    idle_count_next = '0;
                end
            end

            // reset step: vctrl held at its preset until the late bit has held still
            S_PRESET: begin
                dll_preset_next = 1'b1;
                dll_arm_next    = 1'b0;
                dll_hold_next   = 1'b0;
                clk_en_next     = 1'b1;
                if (step_time >= PRESET_WORDS && steady >= 5'd16 || step_time == PRESET_TIMEOUT) begin
                    timeouts_next[0] = step_time == PRESET_TIMEOUT;
                    state_next       = S_LOCK;
                    dll_preset_next  = 1'b0;
                    dll_arm_next     = 1'b1;
                end
            end

            S_LOCK:
                if (lock_done) begin
                    locked_next = 1'b1;
                    if (resume == R_WAKE)
                        state_next = S_READY;
                    else if (resume == R_BAND || next_train && !next_zq)
                        state_next = S_PREPARE;
                    else if (next_zq) begin
                        state_next    = S_ZQ_PU;
                        zq_start_next = 1'b1;
                    end else begin
                        state_next = S_HALT;
                        done_next  = 1'b1;
                    end
                end else if (!lock_found && step_time == LOCK_TIMEOUT) begin
                    // without a clock there is nothing to train, but zq still runs
                    timeouts_next[1] = 1'b1;
                    next_train_next  = 1'b0;
                    if (bring_up && next_zq) begin
                        state_next    = S_ZQ_PU;
                        zq_start_next = 1'b1;
                    end else begin
                        state_next = S_HALT;
                        done_next  = 1'b1;
                    end
                end

            S_ZQ_PU:
                if (zq_done && !zq_search_fail) begin
                    zq_pu_search_next = {zq_second, zq_first};
                    zq_pu_next        = zq_code;
                    state_next        = S_ZQ_PD;
                    zq_start_next     = 1'b1;
                end else if (zq_done || step_time == ZQ_TIMEOUT) begin
                    zq_pu_search_next = {zq_second, zq_first};
                    timeouts_next[2]  = !zq_done;
                    zq_fail_next      = 1'b1;
                    zq_pu_next        = ZQ_RESET;
                    zq_pd_next        = ZQ_RESET;
                    if (next_train)
                        state_next = S_PREPARE;
                    else
                        state_next = S_HALT;
                    done_next = !next_train;
                end

            S_ZQ_PD:
                if (zq_done || step_time == ZQ_TIMEOUT) begin
                    zq_pd_search_next = {zq_second, zq_first};
                    timeouts_next[3]  = !zq_done;
                    if (zq_done && !zq_search_fail)
                        zq_pd_next = zq_code;
                    else begin
                        zq_fail_next = 1'b1;
                        zq_pu_next   = ZQ_RESET;
                        zq_pd_next   = ZQ_RESET;
                    end
                    if (next_train)
                        state_next = S_PREPARE;
                    else
                        state_next = S_HALT;
                    done_next = !next_train;
                end

            // the training burst from the generator's seed, then the delay sweep from code 0
            S_PREPARE: begin
                prepare_count_next = prepare_count + 3'd1;
                if (prepare_count != 3'd0)
                    expected_next = {generator_word, expected[63:16]};
                if (prepare_count == 3'd4) begin
                    prepare_count_next = '0;
                    state_next         = S_DQS;
                    train_next         = T_ISSUE;
                    dqs_code_next      = '0;
                    sweep_phase_next   = 1'b0;
                    rd_phase_next      = 1'b0;
                    tracker_clear_next = 1'b1;
                    if (bring_up)
                        vref_code_next = VREF_RESET;
                end
            end

            S_DQS, S_VREF, S_RECENTRE: begin
                case (train)
                    T_ISSUE:
                        train_next = T_WAIT;
                    T_WAIT:
                        if (captured)
                            train_next = T_EVALUATE;
                    T_EVALUATE:
                        if (check_finished) begin
                            // the tracker takes the last result on this edge, so the choice
                            // waits a word for it
                            if (sweep_last)
                                train_next = T_CHOOSE;
                            else
                                train_next = T_ISSUE;
                            if (!sweep_last) begin
                                if (state == S_VREF)
                                    vref_code_next = vref_code + 6'd1;
                                else if (state == S_RECENTRE || sweep_phase)
                                    dqs_code_next = dqs_code + 6'd1;
                                if (state == S_DQS) begin
                                    sweep_phase_next = !sweep_phase;
                                    rd_phase_next    = !sweep_phase;
                                end
                            end
                        end
                    default: begin
                        train_next         = T_ISSUE;
                        tracker_clear_next = 1'b1;
                        if (state == S_VREF) begin
                            vref_run_next = {best_length[6:0], best_start};
                            if (best_length != 7'd0) begin
                                vref_code_next = best_centre;
                                dqs_code_next  = '0;
                                state_next     = S_RECENTRE;
                            end
                        end else begin
                            // each sweep keeps its own run, so a run can be checked against
                            // its own sweep's errors
                            if (state == S_DQS)
                                dqs_run_next = {best_length[6:0], best_start};
                            else
                                recentre_run_next = {best_length[6:0], best_start};
                            if (best_length >= {1'b0, min_run}) begin
                                dqs_code_next = best_centre;
                                if (state == S_DQS) begin
                                    rd_phase_next   = best_lane[5];
                                    bit_offset_next = best_lane[4:0];
                                    vref_code_next  = bring_up ? '0 : vref_code;
                                    if (bring_up)
                                        state_next = S_VREF;
                                    else
                                        state_next = S_READY;
                                    done_next = !bring_up;
                                end else begin
                                    state_next = S_READY;
                                    done_next  = 1'b1;
                                end
                            end
                        end
                    end
                endcase

                // no run long enough, or a time-out: keep the reset codes
                if (train == T_CHOOSE && (state == S_VREF ? best_length == 7'd0 : best_length < {1'b0, min_run})
                    || state == S_DQS && step_time == DQS_TIMEOUT
                    || state == S_VREF && step_time == VREF_TIMEOUT
                    || state == S_RECENTRE && step_time == RECENTRE_TIMEOUT) begin
                    if (train != T_CHOOSE)
                        timeouts_next[state == S_DQS ? 4 : state == S_VREF ? 5 : 6] = 1'b1;
                    train_fail_next = 1'b1;
                    vref_code_next  = VREF_RESET;
                    dqs_code_next   = DQS_RESET;
                    rd_phase_next   = 1'b0;
                    bit_offset_next = '0;
                    state_next      = S_HALT;
                    done_next       = 1'b1;
                end
            end

            // idle counted in 2 ns units whatever the band
            S_SLEEP: begin
                if (idle_count < 16'hfffe)
                    idle_count_next = idle_count + (dll_band ? 16'd2 : 16'd1);
                if (!ctrl_idle) begin
                    idle_time_next = idle_count;
                    clk_en_next    = 1'b1;
                    dll_hold_next  = 1'b0;
                    long_wake_next = idle_count > idle_limit;
                    if (idle_count > idle_limit) begin
                        state_next      = S_PRESET;
                        resume_next     = R_WAKE;
                        locked_next     = 1'b0;
                        dll_preset_next = 1'b1;
                    end else begin
                        state_next   = S_WAKE;
                        dll_arm_next = 1'b1;
                    end
                end
            end

            S_WAKE:
                if (step_time + 14'd2 >= {8'd0, wake_count})
                    state_next = S_READY;

            default:
                state_next = S_HALT;
        endcase
    end

    // the slice's controls are defined from reset on, before the first clock edge
    always_ff @(posedge word_clk or negedge rst_n)
        if (!rst_n) begin
            zq_pu      <= ZQ_RESET;
            zq_pd      <= ZQ_RESET;
            vref_code  <= VREF_RESET;
            dqs_code   <= DQS_RESET;
            rd_phase   <= 1'b0;
            dll_preset <= 1'b1;
            dll_hold   <= 1'b0;
            dll_arm    <= 1'b0;
            dll_band   <= 1'b0;
            clk_en     <= 1'b1;
        end else begin
            zq_pu      <= zq_pu_next;
            zq_pd      <= zq_pd_next;
            vref_code  <= vref_code_next;
            dqs_code   <= dqs_code_next;
            rd_phase   <= rd_phase_next;
            dll_preset <= dll_preset_next;
            dll_hold   <= dll_hold_next;
            dll_arm    <= dll_arm_next;
            dll_band   <= dll_band_next;
            clk_en     <= clk_en_next;
        end

    always_ff @(posedge word_clk)
        if (!rst_n) begin
            state           <= S_HALT;
            resume          <= R_BRINGUP;
            train           <= T_ISSUE;
            ctrl_idle       <= 1'b0;
            ctrl_band       <= 1'b0;
            ctrl_prbs_write <= 1'b0;
            ctrl_prbs_check <= 1'b0;
            steps           <= 3'b111;
            next_zq         <= 1'b0;
            next_train      <= 1'b0;
            done            <= 1'b0;
            locked          <= 1'b0;
            zq_fail         <= 1'b0;
            train_fail      <= 1'b0;
            long_wake       <= 1'b0;
            timeouts        <= '0;
            zq_pu_search    <= '0;
            zq_pd_search    <= '0;
            bit_offset      <= '0;
            read_latency    <= READ_LATENCY_RESET;
            min_run         <= MIN_RUN_RESET;
            dqs_run         <= '0;
            vref_run        <= '0;
            recentre_run    <= '0;
            wake_count      <= WAKE_COUNT_RESET;
            idle_limit      <= IDLE_LIMIT_RESET;
            idle_time       <= '0;
            idle_count      <= '0;
            expected        <= '0;
            prepare_count   <= '0;
            sweep_phase     <= 1'b0;
            zq_start        <= 1'b0;
            tracker_clear   <= 1'b0;
        end else begin
            state           <= state_next;
            resume          <= resume_next;
            train           <= train_next;
            ctrl_idle       <= ctrl_idle_next;
            ctrl_band       <= ctrl_band_next;
            ctrl_prbs_write <= ctrl_prbs_write_next;
            ctrl_prbs_check <= ctrl_prbs_check_next;
            steps           <= steps_next;
            next_zq         <= next_zq_next;
            next_train      <= next_train_next;
            done            <= done_next;
            locked          <= locked_next;
            zq_fail         <= zq_fail_next;
            train_fail      <= train_fail_next;
            long_wake       <= long_wake_next;
            timeouts        <= timeouts_next;
            zq_pu_search    <= zq_pu_search_next;
            zq_pd_search    <= zq_pd_search_next;
            bit_offset      <= bit_offset_next;
            read_latency    <= read_latency_next;
            min_run         <= min_run_next;
            dqs_run         <= dqs_run_next;
            vref_run        <= vref_run_next;
            recentre_run    <= recentre_run_next;
            wake_count      <= wake_count_next;
            idle_limit      <= idle_limit_next;
            idle_time       <= idle_time_next;
            idle_count      <= idle_count_next;
            expected        <= expected_next;
            prepare_count   <= prepare_count_next;
            sweep_phase     <= sweep_phase_next;
            zq_start        <= zq_start_next;
            tracker_clear   <= tracker_clear_next;
        end

    // register read
    always_ff @(posedge word_clk or negedge rst_n)
        if (!rst_n)
            reg_rdata <= '0;
        else
            case (reg_addr)
                A_CTRL:         reg_rdata <= {11'd0, ctrl_prbs_check, ctrl_prbs_write, ctrl_band, ctrl_idle, 1'b0};
                A_STEPS:        reg_rdata <= {13'd0, steps};
                A_STATUS:       reg_rdata <= {7'd0, check_done, long_wake, cmd_dropped, state == S_SLEEP, train_fail,
                                              zq_fail, locked, state == S_READY, done};
                A_TIMEOUT:      reg_rdata <= {9'd0, timeouts};
                A_STATE:        reg_rdata <= {12'd0, state};
                A_ZQ_PU:        reg_rdata <= {9'd0, zq_pu};
                A_ZQ_PD:        reg_rdata <= {9'd0, zq_pd};
                A_ZQ_PU_SEARCH: reg_rdata <= {2'd0, zq_pu_search[11:6], 2'd0, zq_pu_search[5:0]};
                A_ZQ_PD_SEARCH: reg_rdata <= {2'd0, zq_pd_search[11:6], 2'd0, zq_pd_search[5:0]};
                A_VREF:         reg_rdata <= {10'd0, vref_code};
                A_DQS:          reg_rdata <= {10'd0, dqs_code};
                A_READ_ALIGN:   reg_rdata <= {7'd0, rd_phase, 3'd0, bit_offset};
                A_READ_LATENCY: reg_rdata <= {12'd0, read_latency};
                A_MIN_RUN:      reg_rdata <= {10'd0, min_run};
                A_DQS_RUN:      reg_rdata <= {1'b0, dqs_run[12:6], 2'd0, dqs_run[5:0]};
                A_VREF_RUN:     reg_rdata <= {1'b0, vref_run[12:6], 2'd0, vref_run[5:0]};
                A_WAKE_COUNT:   reg_rdata <= {10'd0, wake_count};
                A_IDLE_LIMIT:   reg_rdata <= idle_limit;
                A_IDLE_TIME:    reg_rdata <= idle_time;
                A_ERRORS:       reg_rdata <= mission_errors;
                A_CHECK:        reg_rdata <= {9'd0, check_errors};
                A_RECENTRE_RUN: reg_rdata <= {1'b0, recentre_run[12:6], 2'd0, recentre_run[5:0]};
                default:        reg_rdata <= '0;
            endcase

endmodule
