// Register block with a synchronous write and read port.
module registers (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [2:0]  addr,
    input  logic [4:0]  wdata,
    input  logic        we,
    input  logic [12:0] status,
    output logic [15:0] rdata,
    output logic [3:0]  sel,
    output logic        sel_write,
    output logic        en,
    output logic        auto_relock,
    output logic        dcc_en,
    output logic        band_force,
    output logic        dcc_force,
    output logic [2:0]  band_set,
    output logic [4:0]  dcc_set
);

    // ADDRESSES
    localparam logic [2:0] SEL      = 3'd0;
    localparam logic [2:0] CTRL     = 3'd1;
    localparam logic [2:0] BAND_SET = 3'd2;
    localparam logic [2:0] DCC_SET  = 3'd3;
    localparam logic [2:0] STATUS   = 3'd4;

    // WRITE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sel         <= 4'd0;
            sel_write   <= 1'b0;
            en          <= 1'b1;
            auto_relock <= 1'b1;
            dcc_en      <= 1'b1;
            band_force  <= 1'b0;
            dcc_force   <= 1'b0;
            band_set    <= 3'd0;
            dcc_set     <= 5'd16;
        end else begin
            sel_write <= we && addr == SEL;
            if (we) begin
                case (addr)
                    SEL:      sel <= wdata[3:0];
                    CTRL:     {dcc_force, band_force, dcc_en, auto_relock, en} <= wdata[4:0];
                    BAND_SET: band_set <= wdata[2:0];
                    DCC_SET:  dcc_set <= wdata[4:0];
                    default:  ;
                endcase
            end
        end
    end

    // READ
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rdata <= 16'd0;
        end else begin
            case (addr)
                SEL:      rdata <= {12'd0, sel};
                CTRL:     rdata <= {11'd0, dcc_force, band_force, dcc_en, auto_relock, en};
                BAND_SET: rdata <= {13'd0, band_set};
                DCC_SET:  rdata <= {11'd0, dcc_set};
                STATUS:   rdata <= {3'd0, status};
                default:  rdata <= 16'd0;
            endcase
        end
    end

endmodule
