// Reset test: every input driven, every output bit checked for X and Z.
`timescale 1ns / 1ps
module reset_tb;

    logic        clk_div4 = 1'b0;
    logic        rst_n = 1'b1;
    logic        q0 = 1'b1, q4 = 1'b0, q8 = 1'b0, q12 = 1'b1;
    logic        early = 1'b1, rail = 1'b0, cmp_q = 1'b0;
    logic [2:0]  reg_addr = 3'd4;
    logic [4:0]  reg_wdata = 5'd0;
    logic        reg_we = 1'b0;

    logic        pfd_en, cp_en, oe, swap;
    logic [2:0]  ps, b;
    logic [3:0]  s;
    logic [4:0]  c;
    logic [15:0] reg_rdata;

    areastrobe_logic dut (.*);

    // OUTPUT BITS
    localparam int BITS = 35;
    logic [BITS-1:0] outputs, seen;
    assign outputs = {pfd_en, cp_en, ps, b, s, oe, c, swap, reg_rdata};

    string names [BITS];
    initial begin
        int index;
        index = BITS - 1;
        names[index--] = "pfd_en";
        names[index--] = "cp_en";
        for (int bit_index = 2; bit_index >= 0; bit_index--) names[index--] = $sformatf("ps[%0d]", bit_index);
        for (int bit_index = 2; bit_index >= 0; bit_index--) names[index--] = $sformatf("b[%0d]", bit_index);
        for (int bit_index = 3; bit_index >= 0; bit_index--) names[index--] = $sformatf("s[%0d]", bit_index);
        names[index--] = "oe";
        for (int bit_index = 4; bit_index >= 0; bit_index--) names[index--] = $sformatf("c[%0d]", bit_index);
        names[index--] = "swap";
        for (int bit_index = 15; bit_index >= 0; bit_index--) names[index--] = $sformatf("reg_rdata[%0d]", bit_index);
    end

    task automatic check(input string when);
        for (int bit_index = 0; bit_index < BITS; bit_index++) begin
            if ($isunknown(outputs[bit_index])) begin
                if (!seen[bit_index]) $display("unknown %s %s", names[bit_index], when);
                seen[bit_index] = 1'b1;
            end
        end
    endtask

    always #1.25 clk_div4 = !clk_div4;

    // SEQUENCE
    // Reset is asserted before the first clock edge, so the outputs must be known from the
    // asynchronous reset alone.
    initial begin
        int count;
        seen = '0;
        #0.3 rst_n = 1'b0;
        #0.1 check("at reset, before any clock edge");
        repeat (4) @(posedge clk_div4);
        #0.1 check("in reset, clock running");
        @(negedge clk_div4) rst_n = 1'b1;
        repeat (12) begin
            @(posedge clk_div4);
            #0.1 check("after reset release");
        end
        count = 0;
        for (int bit_index = 0; bit_index < BITS; bit_index++) count += seen[bit_index];
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
