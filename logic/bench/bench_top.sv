module bench_top (
    input  logic         ser_clk,
    input  logic         word_clk,
    input  logic         rst_n,

    input  logic [7:0]   reg_addr,
    input  logic [15:0]  reg_wdata,
    input  logic         reg_we,
    input  logic         wr_en,
    input  logic [15:0]  wr_word,
    input  logic         rd_req,

    input  logic         dll_late,
    input  logic         zq_cmp,
    input  logic [7:0]   rx_byte,

    output logic [148:0] probe
);

    logic [15:0] reg_rdata, rd_word, tx_word, rx_word;
    logic        cmd_ready, rd_valid, dqs_en;
    logic        dll_preset, dll_hold, dll_arm, dll_band, clk_en;
    logic        zq_step, zq_swap, zq_strobe;
    logic [6:0]  zq_rep_pu, zq_rep_pd, zq_pu, zq_pd;
    logic [5:0]  vref_code, dqs_code;
    logic        rd_phase, rd_en, drv_oe, drv_odt, dram_rd;
    logic [7:0]  tx_byte, dqst_byte, dqsc_byte;

    bagsel_ctrl ctrl (
        .word_clk   (word_clk),
        .rst_n      (rst_n),
        .reg_addr   (reg_addr),
        .reg_wdata  (reg_wdata),
        .reg_we     (reg_we),
        .reg_rdata  (reg_rdata),
        .cmd_ready  (cmd_ready),
        .wr_en      (wr_en),
        .wr_word    (wr_word),
        .rd_req     (rd_req),
        .rd_valid   (rd_valid),
        .rd_word    (rd_word),
        .tx_word    (tx_word),
        .dqs_en     (dqs_en),
        .rx_word    (rx_word),
        .dll_preset (dll_preset),
        .dll_hold   (dll_hold),
        .dll_arm    (dll_arm),
        .dll_band   (dll_band),
        .clk_en     (clk_en),
        .dll_late   (dll_late),
        .zq_step    (zq_step),
        .zq_rep_pu  (zq_rep_pu),
        .zq_rep_pd  (zq_rep_pd),
        .zq_swap    (zq_swap),
        .zq_strobe  (zq_strobe),
        .zq_pu      (zq_pu),
        .zq_pd      (zq_pd),
        .zq_cmp     (zq_cmp),
        .vref_code  (vref_code),
        .dqs_code   (dqs_code),
        .rd_phase   (rd_phase),
        .rd_en      (rd_en),
        .drv_oe     (drv_oe),
        .drv_odt    (drv_odt),
        .dram_rd    (dram_rd)
    );

    // the slice's clock gate ahead of the DLL and the gearbox, a latch open while ser_clk is low
    logic gate_open, ser_clk_gated;

    always @(ser_clk or clk_en)
        if (!ser_clk)
            gate_open <= clk_en;

    assign ser_clk_gated = ser_clk & gate_open;

    gearbox gearbox (
        .ser_clk   (ser_clk_gated),
        .word_clk  (word_clk),
        .rst_n     (rst_n),
        .dqs_en    (dqs_en),
        .tx_word   (tx_word),
        .rx_byte   (rx_byte),
        .tx_byte   (tx_byte),
        .dqst_byte (dqst_byte),
        .dqsc_byte (dqsc_byte),
        .rx_word   (rx_word)
    );

    // one vector for the bench to read each period, first field in the lowest bits; the field
    // list in harness.py follows this order
    assign probe = {
        ctrl.state, ctrl.result_errors, ctrl.result_base, ctrl.result_valid,
        reg_rdata, rd_word, rd_valid, cmd_ready,
        dqsc_byte, dqst_byte, tx_byte,
        dram_rd, drv_odt, drv_oe, rd_en, rd_phase, dqs_code, vref_code,
        zq_pd, zq_pu, zq_strobe, zq_swap, zq_rep_pd, zq_rep_pu, zq_step,
        clk_en, dll_band, dll_arm, dll_hold, dll_preset
    };

endmodule
