// Tap select of the strobe multiplexer, switched while oe holds the strobe low.
module strobe_select #(
    parameter int HOLD_CYCLES = 2      // oe low before and after the switch
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] sel,
    input  logic       sel_write,
    input  logic       enable,
    output logic [3:0] s,
    output logic       oe
);

    typedef enum logic [1:0] {READY, DROP, SWITCHED} state_t;

    state_t     state;
    logic [1:0] timer;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= READY;
            timer <= 2'd0;
            s     <= 4'd0;
            oe    <= 1'b0;
        end else begin
            oe <= enable && state == READY && !sel_write;
            if (sel_write) begin
                state <= DROP;
                timer <= 2'(HOLD_CYCLES - 1);
            end else begin
                case (state)
                    DROP: begin
                        if (timer == 2'd0) begin
                            state <= SWITCHED;
                            timer <= 2'(HOLD_CYCLES - 1);
                            s     <= sel;
                        end else begin
                            timer <= timer - 2'd1;
                        end
                    end
                    SWITCHED: begin
                        if (timer == 2'd0) state <= READY;
                        else timer <= timer - 2'd1;
                    end
                    default: ;
                endcase
            end
        end
    end

endmodule
