module bagsel_logic (
    input  logic        word_clk,
    input  logic        ser_clk,
    // the gearbox takes rst_n as data on purpose, while the controller's flops reset on it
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

    // serializers and deserializer
    output logic [7:0]  tx_byte,
    output logic [7:0]  dqst_byte,
    output logic [7:0]  dqsc_byte,
    input  logic [7:0]  rx_byte,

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

    logic [15:0] tx_word;
    logic [15:0] rx_word;
    logic        dqs_en;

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

    gearbox gearbox (
        .ser_clk   (ser_clk),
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

endmodule
