// Start-up sequence, band search and lock detection of the delay line.
module sequencer #(
    parameter int PRESET_WAIT    = 2,   // preset settling, cycles
    parameter int PFD_WAIT       = 2,   // PFD start before a forced band
    parameter int DECISION_WAIT  = 4,   // preset settling and the early synchroniser
    parameter int VOTES          = 8,   // early samples a decision
    parameter int LOCK_COUNT     = 16,
    parameter int LOSS_COUNT     = 4,
    parameter int HARMONIC_LIMIT = 3,   // harmonic restarts without a lock before cal_fail
    parameter int ACQUIRE_LIMIT  = 64,  // cycles from the pump release for a lock count to end
    parameter int SAME_BAND_HOLD = 1024 // lock cycles with rail low that end a rail relock's band memory
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       auto_relock,
    input  logic       band_force,
    input  logic [2:0] band_set,
    input  logic       early,
    input  logic       rail,
    input  logic [3:0] taps,          // q0 q4 q8 q12, synchronised
    output logic       pfd_en,
    output logic       cp_en,
    output logic [2:0] preset,
    output logic [2:0] band,
    output logic       locked,
    output logic       harmonic,
    output logic       lost,
    output logic       cal_fail
);

    // PUMP PRESET CODES
    localparam logic [2:0] RELEASED     = 3'd0;
    localparam logic [2:0] FAST_END     = 3'd1;
    localparam logic [2:0] FAST_QUARTER = 3'd2;
    localparam logic [2:0] MIDDLE       = 3'd3;
    localparam logic [2:0] SLOW_QUARTER = 3'd4;
    localparam logic [2:0] SLOW_END     = 3'd5;

    localparam logic [3:0] LOCK_PATTERN     = 4'b1001;
    localparam logic [3:0] HARMONIC_PATTERN = 4'b1010;

    // A decision is the majority of VOTES samples, a tie reading as not early, and it is
    // taken as soon as the remaining samples can no longer change it.
    localparam logic [3:0] EARLY_VOTES = 4'(VOTES / 2 + 1);
    localparam logic [3:0] LATE_VOTES  = 4'(VOTES - VOTES / 2);

    localparam int ACQUIRE_BITS = $clog2(ACQUIRE_LIMIT);
    localparam int HOLD_BITS    = $clog2(SAME_BAND_HOLD);

    typedef enum logic [3:0] {IDLE, HOLD, START, DETOUR, SETTLE, VOTE, CLIMB, ACQUIRE, LOCK} state_t;
    typedef enum logic [2:0] {FAST_END_TEST, SAR, UPPER, LOWER, SLOW_END_TEST} step_t;

    state_t     state;
    step_t      step;
    logic [3:0] timer;
    logic [2:0] found;                 // highest band whose middle span lies below T
    logic [2:0] trial_bit;
    logic [3:0] early_votes, late_votes;
    logic       beyond_seen;           // tap 8 showed a span above T during this decision
    logic [2:0] trial_band, trial_preset;
    logic [4:0] good_count;
    logic [2:0] bad_count, harmonic_count, rail_count;
    logic [2:0] last_band;
    logic [1:0] harmonic_restarts;
    logic       rail_relock;           // the restart in progress follows a rail trip
    logic       same_band;             // and its search came back to the band that tripped
    logic [HOLD_BITS-1:0] hold_timer;  // lock cycles left with rail low before same_band clears
    logic [ACQUIRE_BITS-1:0] acquire_timer;  // cycles left for the lock count to end
    logic       timeout_armed;         // the acquisition in progress follows a pump release
    logic       timed_out;             // a time-out since the last lock

    // VOTE COUNT
    // A trial span within the PFD's reset pulse below 2T makes the PFD drop a tap 0 edge and pair tap 16
    // with the tap 0 edge two periods on, so early reads high. Tap 8 lags tap 0 by half the span and is
    // high at the sampling instant only for spans from above T to a little beyond 2T, so such a sample
    // votes late in every decision, the slow end test's included.
    logic [3:0] early_next, late_next;
    logic       beyond, early_vote, beyond_next, decided, is_early;

    assign beyond      = taps[1];
    assign early_vote  = early && !beyond;
    assign beyond_next = beyond_seen || beyond;
    assign early_next  = early_votes + {3'd0, early_vote};
    assign late_next   = late_votes + {3'd0, !early_vote};
    assign decided     = early_next == EARLY_VOTES || late_next == LATE_VOTES;
    assign is_early    = early_next == EARLY_VOTES;

    // SEARCH STEP
    // early means the span is below T at the band and preset under test.
    step_t      step_next;
    logic [2:0] found_next, band_next, preset_next, chosen;
    logic       search_done, search_fail;

    always_comb begin
        step_next   = step;
        found_next  = found;
        band_next   = band;
        preset_next = preset;
        chosen      = found;
        search_done = 1'b0;
        search_fail = 1'b0;
        case (step)
            // band 0 at the fast end, where the PFD was enabled
            FAST_END_TEST: begin
                step_next   = SAR;
                search_fail = !is_early;
                band_next   = 3'd4;
                preset_next = MIDDLE;
            end
            SAR: begin
                if (is_early) found_next = found | trial_bit;
                if (trial_bit != 3'b001) begin
                    band_next   = found_next | (trial_bit >> 1);
                    preset_next = MIDDLE;
                end else if (found_next == 3'd7) begin
                    step_next   = SLOW_END_TEST;
                    band_next   = 3'd7;
                    preset_next = SLOW_END;
                end else begin
                    step_next   = UPPER;
                    band_next   = found_next + 3'd1;
                    preset_next = FAST_QUARTER;
                end
            end
            // band found + 1 already spans more than T at its middle, so band 7 needs no slow end test here
            UPPER: begin
                if (is_early) begin
                    search_done = 1'b1;
                    chosen      = found + 3'd1;
                end else if (found == 3'd0) begin
                    search_done = 1'b1;
                end else begin
                    step_next   = LOWER;
                    band_next   = found;
                    preset_next = SLOW_QUARTER;
                end
            end
            // T beyond the slow quarter of band found and below the fast quarter of the next band:
            // neither holds it in the middle half, and the next band still starts below T
            LOWER: begin
                search_done = 1'b1;
                chosen      = is_early ? found + 3'd1 : found;
            end
            default: begin
                search_done = !is_early;
                search_fail = is_early;
                chosen      = 3'd7;
            end
        endcase
    end

    // LOCK PATTERNS
    logic lock_pattern, harmonic_hit, harmonic_end, bad_hit, rail_hit;

    assign lock_pattern = taps == LOCK_PATTERN;
    assign harmonic_hit = taps == HARMONIC_PATTERN && harmonic_count == 3'(LOSS_COUNT - 1);
    assign harmonic_end = harmonic_restarts == 2'(HARMONIC_LIMIT - 1);
    assign bad_hit      = !lock_pattern && bad_count == 3'(LOSS_COUNT - 1);
    assign rail_hit     = rail && rail_count == 3'(LOSS_COUNT - 1);

    // rail_count stops at LOSS_COUNT - 1, so rail_hit stays true while rail stays high
    logic [2:0] rail_next;

    assign rail_next = !rail ? 3'd0 : rail_hit ? rail_count : rail_count + 3'd1;

    // ACQUISITION TIME-OUT
    logic timeout;

    assign timeout = timeout_armed && acquire_timer == '0;

    // RESTART
    // A restart that follows a rail trip remembers the band, so that a relock into the same band
    // with rail high again ends in cal_fail instead of looping.
    task automatic restart(input logic rail_trip);
        state       <= HOLD;
        timer       <= 4'(PRESET_WAIT - 1);
        pfd_en      <= 1'b0;
        cp_en       <= 1'b0;
        preset      <= FAST_END;
        band        <= 3'd0;
        rail_relock <= rail_trip;
        last_band   <= band;
        same_band   <= 1'b0;
    endtask

    task automatic fail();
        state    <= IDLE;
        pfd_en   <= 1'b0;
        cp_en    <= 1'b0;
        preset   <= FAST_END;
        cal_fail <= 1'b1;
    endtask

    // Neither the PFD nor the samplers can tell T from 2T or 3T for an input far above the range, so the
    // search can lead to the same harmonic lock over and over. A bounded count ends that in cal_fail.
    task automatic harmonic_restart();
        if (harmonic_end) begin
            fail();
        end else begin
            restart(1'b0);
            harmonic_restarts <= harmonic_restarts + 2'd1;
        end
    endtask

    task automatic chosen_check(input logic [2:0] band_chosen);
        same_band <= rail_relock && band_chosen == last_band;
    endtask

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state             <= HOLD;
            step              <= SAR;
            timer             <= 4'(PRESET_WAIT - 1);
            pfd_en            <= 1'b0;
            cp_en             <= 1'b0;
            preset            <= FAST_END;
            band              <= 3'd0;
            found             <= 3'd0;
            trial_bit         <= 3'b100;
            early_votes       <= 4'd0;
            late_votes        <= 4'd0;
            beyond_seen       <= 1'b0;
            trial_band        <= 3'd0;
            trial_preset      <= MIDDLE;
            good_count        <= 5'd0;
            bad_count         <= 3'd0;
            harmonic_count    <= 3'd0;
            rail_count        <= 3'd0;
            last_band         <= 3'd0;
            harmonic_restarts <= 2'd0;
            rail_relock       <= 1'b0;
            same_band         <= 1'b0;
            hold_timer        <= '0;
            acquire_timer     <= '0;
            timeout_armed     <= 1'b0;
            timed_out         <= 1'b0;
            locked            <= 1'b0;
            harmonic          <= 1'b0;
            lost              <= 1'b0;
            cal_fail          <= 1'b0;
        end else if (!en) begin
            state             <= IDLE;
            pfd_en            <= 1'b0;
            cp_en             <= 1'b0;
            preset            <= FAST_END;
            band              <= 3'd0;
            rail_relock       <= 1'b0;
            same_band         <= 1'b0;
            harmonic_restarts <= 2'd0;
            timed_out         <= 1'b0;
            locked            <= 1'b0;
            harmonic          <= 1'b0;
            lost              <= 1'b0;
            cal_fail          <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (!cal_fail) begin
                        state <= HOLD;
                        timer <= 4'(PRESET_WAIT - 1);
                    end
                end

                // Pump off, PFD held, band 0 at the fast end. The PFD is then enabled there, and the
                // first decision checks that this span lies below T, which also keeps every later
                // trial span below about 2T for any T in reach.
                HOLD: begin
                    if (timer != 4'd0) begin
                        timer <= timer - 4'd1;
                    end else if (band_force) begin
                        state  <= START;
                        timer  <= 4'(PFD_WAIT - 1);
                        pfd_en <= 1'b1;
                    end else begin
                        state     <= SETTLE;
                        timer     <= 4'(DECISION_WAIT - 1);
                        pfd_en    <= 1'b1;
                        step      <= FAST_END_TEST;
                        found     <= 3'd0;
                        trial_bit <= 3'b100;
                    end
                end

                START: begin
                    if (timer != 4'd0) begin
                        timer <= timer - 4'd1;
                    end else begin
                        state <= CLIMB;
                        timer <= 4'(PRESET_WAIT - 1);
                        band  <= band_set;
                        chosen_check(band_set);
                    end
                end

                SETTLE: begin
                    if (timer == 4'd0) begin
                        state       <= VOTE;
                        early_votes <= 4'd0;
                        late_votes  <= 4'd0;
                        beyond_seen <= 1'b0;
                    end else begin
                        timer <= timer - 4'd1;
                    end
                end

                VOTE: begin
                    early_votes <= early_next;
                    late_votes  <= late_next;
                    beyond_seen <= beyond_next;
                    if (decided) begin
                        found     <= found_next;
                        trial_bit <= step == SAR ? trial_bit >> 1 : trial_bit;
                        step      <= step_next;
                        if (search_fail) begin
                            fail();
                        end else if (search_done) begin
                            state  <= CLIMB;
                            timer  <= 4'(PRESET_WAIT - 1);
                            band   <= chosen;
                            preset <= FAST_END;
                            chosen_check(chosen);
                        end else if (beyond_next) begin
                            state        <= DETOUR;
                            timer        <= 4'(DECISION_WAIT - 1);
                            band         <= 3'd0;
                            preset       <= FAST_END;
                            trial_band   <= band_next;
                            trial_preset <= preset_next;
                        end else begin
                            state  <= SETTLE;
                            timer  <= 4'(DECISION_WAIT - 1);
                            band   <= band_next;
                            preset <= preset_next;
                        end
                    end
                end

                // The PFD may still pair the wrong edges after a span near 2T. Band 0 at the fast end lies
                // below T, and a span that falls below T brings the pairing back.
                DETOUR: begin
                    if (timer == 4'd0) begin
                        state  <= SETTLE;
                        timer  <= 4'(DECISION_WAIT - 1);
                        band   <= trial_band;
                        preset <= trial_preset;
                    end else begin
                        timer <= timer - 4'd1;
                    end
                end

                // Cf at the fast end of the chosen band, so the span climbs to T from below
                CLIMB: begin
                    if (timer == 4'd0) begin
                        state          <= ACQUIRE;
                        cp_en          <= 1'b1;
                        preset         <= RELEASED;
                        good_count     <= 5'd0;
                        harmonic_count <= 3'd0;
                        rail_count     <= 3'd0;
                        acquire_timer  <= ACQUIRE_BITS'(ACQUIRE_LIMIT - 1);
                        timeout_armed  <= 1'b1;
                    end else begin
                        timer <= timer - 4'd1;
                    end
                end

                // rail counts from here on, but acts only at the end of the lock count and in lock,
                // because the fast preset and the climb sit beyond its trip. A lock count that has not
                // ended ACQUIRE_LIMIT cycles after the pump release times out, which catches an input whose
                // samplers never show the lock pattern (band 7's slow rail zone at a long input duty).
                ACQUIRE: begin
                    good_count     <= lock_pattern ? good_count + 5'd1 : 5'd0;
                    harmonic_count <= taps == HARMONIC_PATTERN ? harmonic_count + 3'd1 : 3'd0;
                    rail_count     <= rail_next;
                    if (acquire_timer != '0) acquire_timer <= acquire_timer - 1'b1;
                    if (harmonic_hit) begin
                        harmonic <= 1'b1;
                        harmonic_restart();
                    end else if (lock_pattern && good_count == 5'(LOCK_COUNT - 1)) begin
                        if (!rail_hit) begin
                            state             <= LOCK;
                            locked            <= 1'b1;
                            bad_count         <= 3'd0;
                            hold_timer        <= HOLD_BITS'(SAME_BAND_HOLD - 1);
                            harmonic_restarts <= 2'd0;
                            timeout_armed     <= 1'b0;
                            timed_out         <= 1'b0;
                        end else if (same_band) begin
                            fail();
                        end else if (auto_relock) begin
                            restart(1'b1);
                        end else begin
                            good_count <= 5'd0;
                        end
                    end else if (timeout && timed_out) begin
                        fail();
                    end else if (timeout) begin
                        restart(1'b0);
                        timed_out <= 1'b1;
                    end
                end

                // A lock that holds SAME_BAND_HOLD cycles in a row with rail low ends the memory of a
                // rail relock's band, so that a trip long after, from a temperature drift, relocks again.
                LOCK: begin
                    bad_count      <= lock_pattern ? 3'd0 : bad_count + 3'd1;
                    harmonic_count <= taps == HARMONIC_PATTERN ? harmonic_count + 3'd1 : 3'd0;
                    rail_count     <= rail_next;
                    if (rail) begin
                        hold_timer <= HOLD_BITS'(SAME_BAND_HOLD - 1);
                    end else if (hold_timer != '0) begin
                        hold_timer <= hold_timer - 1'b1;
                    end else begin
                        same_band <= 1'b0;
                    end
                    if (harmonic_hit || rail_hit || bad_hit) begin
                        locked <= 1'b0;
                        lost   <= 1'b1;
                    end
                    if (harmonic_hit) begin
                        harmonic <= 1'b1;
                        harmonic_restart();
                    end else if (rail_hit && same_band) begin
                        fail();
                    end else if ((rail_hit || bad_hit) && auto_relock) begin
                        restart(rail_hit);
                    end else if (rail_hit || bad_hit) begin
                        state          <= ACQUIRE;
                        good_count     <= 5'd0;
                        harmonic_count <= 3'd0;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
