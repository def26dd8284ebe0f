// Control logic of the areastrobe delay-locked loop, clocked by clk_div4.
module areastrobe_logic (
    input  logic        clk_div4,
    input  logic        rst_n,
    input  logic        q0,
    input  logic        q4,
    input  logic        q8,
    input  logic        q12,
    input  logic        early,
    input  logic        rail,
    input  logic        cmp_q,
    input  logic [2:0]  reg_addr,
    input  logic [4:0]  reg_wdata,
    input  logic        reg_we,
    output logic        pfd_en,
    output logic        cp_en,
    output logic [2:0]  ps,
    output logic [2:0]  b,             // band, active low
    output logic [3:0]  s,
    output logic        oe,
    output logic [4:0]  c,
    output logic        swap,
    output logic [15:0] reg_rdata
);

    logic       rst_n_sync;
    logic [3:0] taps;
    logic       early_sync, rail_sync, cmp_sync;

    logic [3:0] sel;
    logic       sel_write, en, auto_relock, dcc_en, band_force, dcc_force;
    logic [2:0] band_set, band;
    logic [4:0] dcc_set;
    logic       locked, harmonic, lost, cal_fail, dcc_fail;

    // RESET AND SYNCHRONISERS
    reset_sync reset (
        .clk       (clk_div4),
        .rst_n     (rst_n),
        .rst_n_sync(rst_n_sync)
    );

    sync2 #(.WIDTH(7)) inputs (
        .clk  (clk_div4),
        .rst_n(rst_n_sync),
        .d    ({q0, q4, q8, q12, early, rail, cmp_q}),
        .q    ({taps, early_sync, rail_sync, cmp_sync})
    );

    // REGISTERS
    registers registers (
        .clk        (clk_div4),
        .rst_n      (rst_n_sync),
        .addr       (reg_addr),
        .wdata      (reg_wdata),
        .we         (reg_we),
        .status     ({c, band, dcc_fail, cal_fail, lost, harmonic, locked}),
        .rdata      (reg_rdata),
        .sel        (sel),
        .sel_write  (sel_write),
        .en         (en),
        .auto_relock(auto_relock),
        .dcc_en     (dcc_en),
        .band_force (band_force),
        .dcc_force  (dcc_force),
        .band_set   (band_set),
        .dcc_set    (dcc_set)
    );

    // LOOP
    sequencer sequencer (
        .clk        (clk_div4),
        .rst_n      (rst_n_sync),
        .en         (en),
        .auto_relock(auto_relock),
        .band_force (band_force),
        .band_set   (band_set),
        .early      (early_sync),
        .rail       (rail_sync),
        .taps       (taps),
        .pfd_en     (pfd_en),
        .cp_en      (cp_en),
        .preset     (ps),
        .band       (band),
        .locked     (locked),
        .harmonic   (harmonic),
        .lost       (lost),
        .cal_fail   (cal_fail)
    );

    assign b = ~band;

    // STROBE
    strobe_select strobe_select (
        .clk      (clk_div4),
        .rst_n    (rst_n_sync),
        .sel      (sel),
        .sel_write(sel_write),
        .enable   (locked),
        .s        (s),
        .oe       (oe)
    );

    duty_trim duty_trim (
        .clk      (clk_div4),
        .rst_n    (rst_n_sync),
        .running  (oe),
        .dcc_en   (dcc_en),
        .dcc_force(dcc_force),
        .dcc_set  (dcc_set),
        .cmp      (cmp_sync),
        .code     (c),
        .swap     (swap),
        .dcc_fail (dcc_fail)
    );

endmodule
