// Duty trim: two binary searches on the comparator, swap low then high, and their rounded mean.
module duty_trim #(
    parameter int SETTLE_CYCLES  = 340, // averager settling after a code step, cycles at 500 MHz
    parameter int RESTART_CYCLES = 488, // the same after the strobe comes back from off
    parameter int VOTES          = 8    // comparator samples a decision
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       running,        // strobe enabled
    input  logic       dcc_en,
    input  logic       dcc_force,
    input  logic [4:0] dcc_set,
    input  logic       cmp,            // synchronised
    output logic [4:0] code,
    output logic       swap,
    output logic       dcc_fail
);

    localparam logic [4:0] CENTRE = 5'd16;
    localparam logic [3:0] HIGH_VOTES = 4'(VOTES / 2 + 1);
    localparam logic [3:0] LOW_VOTES  = 4'(VOTES - VOTES / 2);

    // Each wait runs from the code register, so two cycles cover that register and the
    // comparator's synchroniser. The first wait of a search is longer because the averager starts
    // from a stopped strobe, a full-swing step against the 16-code step of SETTLE_CYCLES.
    localparam logic [8:0] WAIT       = 9'(SETTLE_CYCLES + 2);
    localparam logic [8:0] FIRST_WAIT = 9'(RESTART_CYCLES + 2);

    typedef enum logic [1:0] {IDLE, SETTLE, VOTE} state_t;

    state_t     state;
    logic [8:0] timer;
    logic [4:0] trial, trial_bit, first_result, result;
    logic       valid;                 // result trimmed on the present strobe
    logic [3:0] high_votes, low_votes;

    // COMPARATOR VOTES
    // cmp is high when the duty is above 50 % with swap low, and below it with swap high.
    logic       too_high;
    logic [3:0] high_next, low_next;
    logic       decided, lower;
    logic [4:0] final_code, mean;

    assign too_high   = cmp ^ swap;
    assign high_next  = high_votes + {3'd0, too_high};
    assign low_next   = low_votes + {3'd0, !too_high};
    assign decided    = high_next == HIGH_VOTES || low_next == LOW_VOTES;
    assign lower      = high_next == HIGH_VOTES;
    assign final_code = lower ? trial & ~trial_bit : trial;
    assign mean       = 5'(({1'b0, first_result} + {1'b0, final_code} + 6'd1) >> 1);

    // SEARCH
    // Any stop of the strobe (a sel write or a loss of lock) drops the result, so no code
    // trimmed on another tap stays in use, and the search starts again once oe is back.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            timer        <= 9'd0;
            trial        <= CENTRE;
            trial_bit    <= 5'b10000;
            first_result <= CENTRE;
            result       <= CENTRE;
            valid        <= 1'b0;
            high_votes   <= 4'd0;
            low_votes    <= 4'd0;
            swap         <= 1'b0;
            dcc_fail     <= 1'b0;
        end else if (!running || !dcc_en || dcc_force) begin
            state <= IDLE;
            valid <= 1'b0;
            swap  <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (!valid) begin
                        state     <= SETTLE;
                        timer     <= FIRST_WAIT;
                        trial     <= CENTRE;
                        trial_bit <= 5'b10000;
                        swap      <= 1'b0;
                    end
                end

                SETTLE: begin
                    if (timer == 9'd0) begin
                        state      <= VOTE;
                        high_votes <= 4'd0;
                        low_votes  <= 4'd0;
                    end else begin
                        timer <= timer - 9'd1;
                    end
                end

                VOTE: begin
                    high_votes <= high_next;
                    low_votes  <= low_next;
                    if (decided) begin
                        state     <= SETTLE;
                        timer     <= WAIT;
                        trial_bit <= trial_bit >> 1;
                        trial     <= final_code | (trial_bit >> 1);
                        if (trial_bit == 5'b00001 && !swap) begin
                            first_result <= final_code;
                            trial_bit    <= 5'b10000;
                            trial        <= CENTRE;
                            swap         <= 1'b1;
                        end else if (trial_bit == 5'b00001) begin
                            state    <= IDLE;
                            swap     <= 1'b0;
                            result   <= mean;
                            valid    <= 1'b1;
                            dcc_fail <= first_result == 5'd0 || first_result == 5'd31
                                        || final_code == 5'd0 || final_code == 5'd31;
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // CODE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) code <= CENTRE;
        else if (dcc_force) code <= dcc_set;
        else if (state != IDLE) code <= trial;
        else if (valid) code <= result;
        else code <= CENTRE;
    end

endmodule
