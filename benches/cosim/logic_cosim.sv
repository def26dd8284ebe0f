// The logic's top flattened to one input and one output vector for ngspice's d_cosim.
`timescale 1ps/1ps
module logic_cosim (
    input  logic [17:0] inputs,
    output logic [26:0] outputs
);

    logic       clk_div4, rst_n, q0, q4, q8, q12, early, rail, cmp_q;
    logic [2:0] reg_addr;
    logic [4:0] reg_wdata;
    logic       reg_we;
    logic       pfd_en, cp_en, oe, swap;
    logic [2:0] ps, b;
    logic [3:0] s;
    logic [4:0] c;
    logic [15:0] reg_rdata;

    // PORT MAP
    // The Icarus shim keeps each port in one 32-bit word and hangs on a wider one, so only the low
    // byte of the read port (the status bits) comes out.
    //
    // d_cosim holds every output low until the first time step, so the bits that are high in reset
    // leave here inverted and the deck inverts them back. The operating point then sees every pin at
    // its reset level.
    assign {clk_div4, rst_n, q0, q4, q8, q12, early, rail, cmp_q, reg_we, reg_addr[2:0], reg_wdata[4:0]} = inputs;
    assign outputs = {pfd_en, cp_en, ps[2], ps[1], ~ps[0], ~b[2], ~b[1], ~b[0], s[3:0], oe, ~c[4], c[3:0], swap,
                      reg_rdata[7:0]};

    areastrobe_logic logic_top (
        .clk_div4 (clk_div4),
        .rst_n    (rst_n),
        .q0       (q0),
        .q4       (q4),
        .q8       (q8),
        .q12      (q12),
        .early    (early),
        .rail     (rail),
        .cmp_q    (cmp_q),
        .reg_addr (reg_addr),
        .reg_wdata(reg_wdata),
        .reg_we   (reg_we),
        .pfd_en   (pfd_en),
        .cp_en    (cp_en),
        .ps       (ps),
        .b        (b),
        .s        (s),
        .oe       (oe),
        .c        (c),
        .swap     (swap),
        .reg_rdata(reg_rdata)
    );

endmodule
