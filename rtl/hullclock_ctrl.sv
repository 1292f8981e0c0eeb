// ----------------------------------------------------------------------------
// hullclock_ctrl.sv  start-up sequence, calibration and lock detect
// ----------------------------------------------------------------------------

module hullclock_ctrl #(
    parameter int unsigned CT_STEP_X16     = 61,  // band codes per bank_ct step, x16 (3.81)
    parameter int unsigned CODE_COUNTS_X16 = 60,  // counts of a 1024-cycle window per band code, x16 (3.75)
    parameter int unsigned CARRY_COUNTS_X16 = 98  // the same across bank_cd's carry from 31 to 32, x16 (6.1)
) (
    input  logic        clk,        // logic clock, reference / 2
    input  logic        rst_n,
    input  logic        count_clk,  // carrier / 64
    input  logic        lk,
    input  logic        lkfb,
    input  logic        cmp,
    input  logic        tune_high,  // vtune above the monitor's inner window
    input  logic        tune_low,   // vtune below the monitor's inner window

    input  logic [2:0]  reg_addr,
    input  logic        reg_write,
    input  logic [31:0] reg_wdata,
    output logic [31:0] reg_rdata,

    output logic        en,
    output logic        hold,
    output logic        cal_en,
    output logic [5:0]  bcd,
    output logic [3:0]  bcc,
    output logic [2:0]  bct,
    output logic [3:0]  icp,
    output logic [5:0]  code,
    output logic        sel,
    output logic        lock,
    output logic        track_en    // window monitor enable
);

    // ------------------------------------------------------------------------
    // sequence constants
    // ------------------------------------------------------------------------

    // The model reads these lines to time the cold start, so keep them one to a
    // line. BIAS_WAIT covers the vtune preset (4.3 us to 99 % at tt). Each
    // logic cycle samples lk and lkfb at two reference edges, so LOCK_CLEAN is
    // 256 reference cycles.
    localparam int unsigned BIAS_WAIT = 512;
    localparam int unsigned SEARCH_SETTLE = 32;
    localparam int unsigned SEARCH_COUNT = 512;
    localparam int unsigned WINDOW_COUNT = 1024;
    localparam int unsigned CAL_DWELL = 8;
    localparam int unsigned CMP_SYNC = 2;
    localparam int unsigned CAL_PAIRS = 8;
    localparam int unsigned CLOSE_WAIT = 160;
    localparam int unsigned LOCK_CLEAN = 128;
    localparam int unsigned LOCK_COUNT = 512;
    localparam int unsigned DAC_START = 48;
    // At 5.0 GHz the band found follows the process (low bands slow, high bands
    // fast) while Kvco hardly moves, so the pump code falls as the band rises.
    // Entry k serves band codes 8 + 7k to 14 + 7k.
    localparam logic [31:0] PUMP_TABLE_RESET = 32'h7789_9ABC;

    // band tracking
    localparam int unsigned TRACK_COUNT   = 4;    // samples in a row outside the inner window
    localparam int unsigned TRACK_HOLDOFF = 192;  // 2.46 us, loop settling after a step

    localparam logic [23:0] TRIM_TABLE_RESET = {8{3'd1}};
    localparam int unsigned BAND_LOW         = 8;
    localparam int unsigned BAND_HIGH        = 63;
    localparam int unsigned BAND_RESET       = 32;
    localparam int unsigned CARRY_LOW        = 31;

    // register addresses
    localparam logic [2:0] ADDR_CONTROL = 3'd0;
    localparam logic [2:0] ADDR_PUMP    = 3'd1;
    localparam logic [2:0] ADDR_TRIM    = 3'd2;
    localparam logic [2:0] ADDR_DAC     = 3'd3;
    localparam logic [2:0] ADDR_STATUS  = 3'd4;
    localparam logic [2:0] ADDR_COUNT   = 3'd5;

    typedef enum logic [3:0] {
        OFF         = 4'd0,
        BIAS        = 4'd1,
        SEARCH_WAIT = 4'd2,
        SEARCH      = 4'd3,
        PRESET      = 4'd4,
        WINDOW_WAIT = 4'd5,
        WINDOW      = 4'd6,
        CORRECT     = 4'd7,
        CAL_START   = 4'd8,
        CAL_STEP    = 4'd9,
        CLOSE       = 4'd10,
        ACQUIRE     = 4'd11,
        LOCKED      = 4'd12,
        CAL_CONFIRM = 4'd13
    } state_t;

    // ------------------------------------------------------------------------
    // reset synchronisers
    // ------------------------------------------------------------------------

    logic [1:0] reset_pipe;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_pipe <= '0;
        else        reset_pipe <= {reset_pipe[0], 1'b1};

    assign reset_n = reset_pipe[1];

    logic [1:0] count_reset_pipe;
    logic       count_reset_n;

    always_ff @(posedge count_clk or negedge rst_n)
        if (!rst_n) count_reset_pipe <= '0;
        else        count_reset_pipe <= {count_reset_pipe[0], 1'b1};

    assign count_reset_n = count_reset_pipe[1];

    // ------------------------------------------------------------------------
    // count-clock domain: Gray counter and watchdog
    // ------------------------------------------------------------------------

    logic [11:0] count_binary;
    logic [11:0] count_binary_next;
    logic [11:0] count_gray;

    assign count_binary_next = count_binary + 12'd1;

    always_ff @(posedge count_clk or negedge count_reset_n)
        if (!count_reset_n) begin
            count_binary <= '0;
            count_gray   <= '0;
        end else begin
            count_binary <= count_binary_next;
            count_gray   <= count_binary_next ^ (count_binary_next >> 1);
        end

    // The logic clock toggles beat on every edge it has. The watchdog counts
    // count-clock cycles in which the synchronised beat stood still, and its
    // stall bit clears lock without a logic-clock edge, because the logic
    // clock is the one that stopped.
    logic       beat;
    logic [2:0] beat_pipe;
    logic [3:0] idle;
    logic       stall;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) beat <= 1'b0;
        else          beat <= ~beat;

    always_ff @(posedge count_clk or negedge count_reset_n)
        if (!count_reset_n) begin
            beat_pipe <= '0;
            idle      <= '0;
        end else begin
            beat_pipe <= {beat_pipe[1:0], beat};
            if (beat_pipe[2] != beat_pipe[1]) idle <= '0;
            else if (!idle[3])                idle <= idle + 4'd1;
        end

    // idle saturates at 8, so its top bit is the stall flag and cannot glitch
    assign stall = idle[3];

    // ------------------------------------------------------------------------
    // logic-clock domain inputs
    // ------------------------------------------------------------------------

    // count
    logic [11:0] gray_meta;
    logic [11:0] gray_sync;
    logic [11:0] count_now;
    logic [11:0] count_mark;
    logic [11:0] window_count;

    logic [11:0] gray_binary;

    for (genvar i = 0; i < 12; i++) begin : gray_decode
        assign gray_binary[i] = ^gray_sync[11:i];
    end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
            count_now <= '0;
        end else begin
            gray_meta <= count_gray;
            gray_sync <= gray_meta;
            count_now <= gray_binary;
        end

    assign window_count = count_now - count_mark;

    // Late pulses: lk and lkfb are updated 1 ns after each reference edge, and
    // both edges of the logic clock follow a reference edge, so sampling on both
    // edges sees every reference cycle.
    logic       late_rise;
    logic       late_fall;
    logic [1:0] late_sync;
    logic       late;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) late_rise <= 1'b0;
        else          late_rise <= lk | lkfb;

    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) late_fall <= 1'b0;
        else          late_fall <= lk | lkfb;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) late_sync <= '0;
        else          late_sync <= {late_rise, late_fall};

    assign late = |late_sync;

    // comparator
    // The synchroniser stops with the sequence under the hold bit, so the
    // sample of a dwell's end stays in step with its decision.
    logic [CMP_SYNC-1:0] cmp_pipe;
    logic [CMP_SYNC-1:0] judge;
    logic                running;
    logic                flip;
    logic                decide;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)     cmp_pipe <= '0;
        else if (running) cmp_pipe <= {cmp_pipe[CMP_SYNC-2:0], cmp};

    assign flip   = cmp_pipe[CMP_SYNC-1];
    assign decide = judge[CMP_SYNC-1];

    // window monitor
    logic [1:0] high_pipe;
    logic [1:0] low_pipe;
    logic       above;
    logic       below;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            high_pipe <= '0;
            low_pipe  <= '0;
        end else begin
            high_pipe <= {high_pipe[0], tune_high};
            low_pipe  <= {low_pipe[0], tune_low};
        end

    assign above = high_pipe[1];
    assign below = low_pipe[1];

    // ------------------------------------------------------------------------
    // registers
    // ------------------------------------------------------------------------

    logic        hold_bit;
    logic [31:0] pump_table;
    logic [23:0] trim_table;
    logic [5:0]  dac_start;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            sel        <= 1'b0;
            hold_bit   <= 1'b0;
            pump_table <= PUMP_TABLE_RESET;
            trim_table <= TRIM_TABLE_RESET;
            dac_start  <= 6'(DAC_START);
        end else if (reg_write) begin
            case (reg_addr)
                ADDR_CONTROL: {hold_bit, sel} <= reg_wdata[1:0];
                ADDR_PUMP:    pump_table      <= reg_wdata;
                ADDR_TRIM:    trim_table      <= reg_wdata[23:0];
                ADDR_DAC:     dac_start       <= reg_wdata[5:0];
                default:      ;  // status flags are cleared in the sequencer
            endcase
        end

    // ------------------------------------------------------------------------
    // sequencer
    // ------------------------------------------------------------------------

    state_t      state;
    logic [10:0] timer;
    logic [2:0]  bit_index;
    logic [5:0]  band;
    logic        after_cal;
    logic [18:0] error;
    logic [5:0]  cal_base;
    logic [2:0]  pair;
    logic [3:0]  pairs;
    logic [7:0]  clean;
    logic        cal_fail;
    logic        lost;
    logic        range_flag;
    logic        range_end;
    logic        relock;
    logic        awaiting;
    logic [2:0]  judged_pair;
    logic [5:0]  judged_code;
    logic [2:0]  run_high;
    logic [2:0]  run_low;
    logic [7:0]  holdoff;
    logic        blank;
    logic [11:0] last_count;

    logic        timer_done;
    logic        clear_lost;
    logic        clear_range;
    logic        slip;

    // The hold bit stops the cold start up to loop closing. A relock runs
    // through it, because a loop held open would stay unlocked until software
    // clears the bit. Lock detect and tracking only keep the loop, so they go
    // on too.
    assign running    = !hold_bit || relock || state == ACQUIRE || state == LOCKED;
    assign timer_done = timer == '0;

    // Timing exception: lk and lkfb are ignored during the hold-off after a
    // tracking step. The step's own transient can pass the samplers' window
    // (the carry from 31 to 32 is up to 2.2 band steps) while the detector is
    // still linear, and the count window still catches a real loss.
    assign slip = late && !blank;

    // status flags are written one to clear
    assign clear_lost  = reg_write && reg_addr == ADDR_STATUS && reg_wdata[1];
    assign clear_range = reg_write && reg_addr == ADDR_STATUS && reg_wdata[30];

    // band search
    logic [5:0] search_kept;
    logic       search_done;
    logic [5:0] search_band;
    logic [5:0] search_trial;

    // The carrier falls as the band code rises, so a trial bit is kept while
    // the carrier still reaches 5.0 GHz. Trials below code 8 are never made.
    assign search_kept  = window_count >= 12'(SEARCH_COUNT) ? bcd : band;
    assign search_done  = bit_index == 3'd0 || (bit_index == 3'd3 && search_kept[5:3] == 3'd0);
    assign search_band  = search_kept[5:3] == 3'd0 ? 6'(BAND_LOW) : search_kept;
    assign search_trial = search_kept | (6'd1 << (bit_index - 3'd1));

    // bank_ct preset
    logic [2:0] trim_entry;
    logic [9:0] ct_offset;
    logic [5:0] preset_code;

    assign trim_entry  = trim_table[3 * band[5:3] +: 3];
    assign ct_offset   = 10'((trim_entry * CT_STEP_X16 + 8) >> 4);
    assign preset_code = 10'(band) < ct_offset + 10'(BAND_LOW) ? 6'(BAND_LOW) : 6'(10'(band) - ct_offset);

    // windows
    logic [14:0] window_offset;
    logic [18:0] window_error;
    logic [18:0] move_up;
    logic [18:0] move_down;
    logic        error_high;
    logic        error_low;

    // Errors are in sixteenths of a count, two's complement. A move across
    // the carry between codes 31 and 32 is about two band codes wide, so it
    // takes its own size, or a small error at code 32 would swing the carrier
    // past the carry.
    assign window_offset = {3'd0, window_count} - 15'(WINDOW_COUNT);
    assign window_error  = {window_offset, 4'd0};
    assign move_up       = bcd == 6'(CARRY_LOW)     ? 19'(CARRY_COUNTS_X16) : 19'(CODE_COUNTS_X16);
    assign move_down     = bcd == 6'(CARRY_LOW + 1) ? 19'(CARRY_COUNTS_X16) : 19'(CODE_COUNTS_X16);
    assign error_high = $signed(error) >  $signed(move_up >> 1)   && bcd != 6'(BAND_HIGH);
    assign error_low  = $signed(error) < -$signed(move_down >> 1) && bcd != 6'(BAND_LOW);

    // pump table entry of a band code
    logic [5:0] band_above_low;
    logic [2:0] pump_entry;
    logic [3:0] pump_code;

    assign band_above_low = bcd < 6'(BAND_LOW) ? 6'd0 : bcd - 6'(BAND_LOW);
    assign pump_entry     = 3'(band_above_low / 6'd7);
    assign pump_code      = pump_table[4 * pump_entry +: 4];

    // calibration
    logic [5:0] pairs_in_band;
    logic [3:0] pair_next;
    logic       more_pairs;
    logic       more_codes;

    assign pairs_in_band = bcd - 6'(BAND_LOW - 1);
    assign pair_next     = {1'b0, pair} + 4'd1;
    assign more_pairs    = pair_next < pairs;
    assign more_codes    = code != '0;

    // tracking
    logic step_down;
    logic step_up;

    assign step_down = run_high == 3'(TRACK_COUNT);
    assign step_up   = run_low  == 3'(TRACK_COUNT);

    // lock detect
    logic clean_done;
    logic count_within_1;
    logic count_within_2;

    assign clean_done     = clean == 8'(LOCK_CLEAN) && !late;
    assign count_within_1 = window_count >= 12'(LOCK_COUNT - 1) && window_count <= 12'(LOCK_COUNT + 1);
    assign count_within_2 = window_count >= 12'(LOCK_COUNT - 2) && window_count <= 12'(LOCK_COUNT + 2);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state       <= OFF;
            timer       <= '0;
            en          <= 1'b0;
            hold        <= 1'b1;
            cal_en      <= 1'b0;
            track_en    <= 1'b0;
            bcd         <= 6'(BAND_RESET);
            bcc         <= '0;
            bct         <= '0;
            icp         <= PUMP_TABLE_RESET[4 * ((BAND_RESET - BAND_LOW) / 7) +: 4];
            code        <= 6'(DAC_START);
            bit_index   <= '0;
            band        <= '0;
            after_cal   <= 1'b0;
            error       <= '0;
            cal_base    <= '0;
            pair        <= '0;
            pairs       <= '0;
            clean       <= '0;
            cal_fail    <= 1'b0;
            lost        <= 1'b0;
            range_flag  <= 1'b0;
            range_end   <= 1'b0;
            relock      <= 1'b0;
            awaiting    <= 1'b0;
            judge       <= '0;
            judged_pair <= '0;
            judged_code <= '0;
            run_high    <= '0;
            run_low     <= '0;
            holdoff     <= '0;
            blank       <= 1'b0;
            count_mark  <= '0;
            last_count  <= '0;
        end else begin
            // clean cycles since the last late pulse
            if ((state != ACQUIRE && state != LOCKED) || slip) clean <= '0;
            else if (clean != 8'(LOCK_CLEAN))                  clean <= clean + 8'd1;

            if (clear_lost)  lost       <= 1'b0;
            if (clear_range) range_flag <= 1'b0;

            if (!running) begin
                // A count window that is held is started again on release.
                if (state == SEARCH || state == WINDOW) begin
                    count_mark <= count_now;
                    timer      <= state == SEARCH ? 11'(SEARCH_COUNT - 1) : 11'(WINDOW_COUNT - 1);
                end
            end else begin
                if (!timer_done) timer <= timer - 11'd1;
                judge <= {judge[CMP_SYNC-2:0], 1'b0};

                case (state)

                    // bias, boost and vtune preset
                    OFF: begin
                        en    <= 1'b1;
                        hold  <= 1'b1;
                        timer <= 11'(BIAS_WAIT - 1);
                        state <= BIAS;
                    end

                    BIAS: if (timer_done) begin
                        bit_index <= 3'd5;
                        band      <= '0;
                        bcd       <= 6'(BAND_RESET);
                        timer     <= 11'(SEARCH_SETTLE - 1);
                        state     <= SEARCH_WAIT;
                    end

                    // binary band search
                    SEARCH_WAIT: if (timer_done) begin
                        count_mark <= count_now;
                        timer      <= 11'(SEARCH_COUNT - 1);
                        state      <= SEARCH;
                    end

                    // A relock keeps bCT, bCC and the pump code, so it goes
                    // straight to the window after calibration.
                    SEARCH: if (timer_done) begin
                        last_count <= window_count;
                        if (search_done) begin
                            band      <= search_band;
                            bcd       <= search_band;
                            range_end <= search_band == 6'(BAND_LOW) || search_band == 6'(BAND_HIGH);
                            if (relock) begin
                                after_cal <= 1'b1;
                                timer     <= 11'(SEARCH_SETTLE - 1);
                                state     <= WINDOW_WAIT;
                            end else begin
                                state     <= PRESET;
                            end
                        end else begin
                            band      <= search_kept;
                            bcd       <= search_trial;
                            bit_index <= bit_index - 3'd1;
                            timer     <= 11'(SEARCH_SETTLE - 1);
                            state     <= SEARCH_WAIT;
                        end
                    end

                    // bank_ct preset, then the window before calibration
                    PRESET: begin
                        bct       <= trim_entry;
                        bcd       <= preset_code;
                        cal_en    <= 1'b1;
                        after_cal <= 1'b0;
                        timer     <= 11'(SEARCH_SETTLE - 1);
                        state     <= WINDOW_WAIT;
                    end

                    WINDOW_WAIT: if (timer_done) begin
                        count_mark <= count_now;
                        timer      <= 11'(WINDOW_COUNT - 1);
                        state      <= WINDOW;
                    end

                    WINDOW: if (timer_done) begin
                        last_count <= window_count;
                        error      <= window_error;
                        state      <= CORRECT;
                    end

                    // one band code a cycle until the error is within half a code
                    CORRECT: begin
                        if (error_high) begin
                            bcd   <= bcd + 6'd1;
                            error <= error - move_up;
                        end else if (error_low) begin
                            bcd   <= bcd - 6'd1;
                            error <= error + move_down;
                        end else if (after_cal) begin
                            hold  <= 1'b0;
                            timer <= 11'(CLOSE_WAIT - 1);
                            state <= CLOSE;
                        end else begin
                            icp   <= pump_code;
                            state <= CAL_START;
                        end
                    end

                    // calibration sweep
                    CAL_START: begin
                        code     <= dac_start;
                        cal_base <= bcd;
                        pairs    <= pairs_in_band < 6'(CAL_PAIRS) ? pairs_in_band[3:0] : 4'(CAL_PAIRS);
                        pair     <= '0;
                        bcc      <= '0;
                        awaiting <= 1'b0;
                        judge    <= '0;
                        timer    <= 11'(CAL_DWELL - 1);
                        state    <= CAL_STEP;
                    end

                    // The comparator is sampled at the end of each dwell and its
                    // decision comes CMP_SYNC cycles later, so the codes move on
                    // to the next pair at once and go back if the decision is a
                    // flip. The comparator output rises when the amplifier
                    // output passes the DAC threshold, so high is a flip.
                    CAL_STEP: begin
                        if (timer_done && !awaiting) begin
                            judge[0]    <= 1'b1;
                            judged_pair <= pair;
                            judged_code <= code;
                            timer       <= 11'(CAL_DWELL - 1);
                            if (more_pairs) begin
                                pair <= pair_next[2:0];
                                bcd  <= cal_base - 6'(pair_next);
                                bcc  <= {pair_next[2:0], 1'b0};
                            end else if (more_codes) begin
                                code <= code - 6'd1;
                                pair <= '0;
                                bcd  <= cal_base;
                                bcc  <= '0;
                            end else begin
                                awaiting <= 1'b1;
                            end
                        end

                        if (decide && flip) begin
                            // back to the pair of the flip for a second decision
                            pair     <= judged_pair;
                            code     <= judged_code;
                            bcd      <= cal_base - 6'(judged_pair);
                            bcc      <= {judged_pair, 1'b0};
                            awaiting <= 1'b0;
                            timer    <= 11'(CAL_DWELL - 1);
                            state    <= CAL_CONFIRM;
                        end else if (decide && awaiting) begin
                            // DAC at its floor with no flip: keep the first pair
                            cal_fail  <= 1'b1;
                            cal_en    <= 1'b0;
                            pair      <= '0;
                            bcd       <= cal_base;
                            bcc       <= '0;
                            awaiting  <= 1'b0;
                            after_cal <= 1'b1;
                            timer     <= 11'(SEARCH_SETTLE - 1);
                            state     <= WINDOW_WAIT;
                        end
                    end

                    // A second high decision on the same pair freezes the codes.
                    // A low one was a glitch, and the sweep goes on from the
                    // next pair.
                    CAL_CONFIRM: begin
                        if (timer_done && !awaiting) begin
                            judge[0] <= 1'b1;
                            awaiting <= 1'b1;
                        end

                        if (decide) begin
                            awaiting <= 1'b0;
                            timer    <= 11'(CAL_DWELL - 1);
                            if (flip) begin
                                cal_en    <= 1'b0;
                                after_cal <= 1'b1;
                                timer     <= 11'(SEARCH_SETTLE - 1);
                                state     <= WINDOW_WAIT;
                            end else if (more_pairs) begin
                                pair  <= pair_next[2:0];
                                bcd   <= cal_base - 6'(pair_next);
                                bcc   <= {pair_next[2:0], 1'b0};
                                state <= CAL_STEP;
                            end else if (more_codes) begin
                                code  <= code - 6'd1;
                                pair  <= '0;
                                bcd   <= cal_base;
                                bcc   <= '0;
                                state <= CAL_STEP;
                            end else begin
                                cal_fail  <= 1'b1;
                                cal_en    <= 1'b0;
                                pair      <= '0;
                                bcd       <= cal_base;
                                bcc       <= '0;
                                after_cal <= 1'b1;
                                timer     <= 11'(SEARCH_SETTLE - 1);
                                state     <= WINDOW_WAIT;
                            end
                        end
                    end

                    // loop closing and lock detect
                    CLOSE: if (timer_done) begin
                        count_mark <= count_now;
                        timer      <= 11'(LOCK_COUNT - 1);
                        state      <= ACQUIRE;
                    end

                    // A window without lock after a search that ended at either
                    // end of the band codes means the carrier is out of range.
                    ACQUIRE: if (timer_done) begin
                        count_mark <= count_now;
                        last_count <= window_count;
                        timer      <= 11'(LOCK_COUNT - 1);
                        if (clean_done && count_within_1) begin
                            relock   <= 1'b0;
                            track_en <= 1'b1;
                            holdoff  <= 8'(TRACK_HOLDOFF - 1);
                            run_high <= '0;
                            run_low  <= '0;
                            state    <= LOCKED;
                        end else if (range_end) begin
                            range_flag <= 1'b1;
                        end
                    end

                    // Any loss of lock starts a new band search with the
                    // calibration codes and the pump code kept. A lock cleared
                    // by the watchdog is seen here once the logic clock runs
                    // again.
                    LOCKED: begin
                        if (slip || !lock || (timer_done && !count_within_2)) begin
                            lost     <= 1'b1;
                            relock   <= 1'b1;
                            track_en <= 1'b0;
                            blank    <= 1'b0;
                            hold     <= 1'b1;
                            timer    <= 11'(BIAS_WAIT - 1);
                            state    <= BIAS;
                        end else begin
                            if (timer_done) begin
                                count_mark <= count_now;
                                last_count <= window_count;
                                timer      <= 11'(LOCK_COUNT - 1);
                            end

                            // band tracking, one bank_cd code a step
                            run_high <= above && !below ? (step_down ? run_high : run_high + 3'd1) : '0;
                            run_low  <= below && !above ? (step_up   ? run_low  : run_low  + 3'd1) : '0;
                            // Steps go on under the hold bit. Without them the
                            // drift ends in a loss of lock and a relock, which
                            // moves bCD just the same with the loop open.
                            if (holdoff != '0) begin
                                holdoff  <= holdoff - 8'd1;
                                run_high <= '0;
                                run_low  <= '0;
                                if (holdoff == 8'd1) blank <= 1'b0;
                            end else if (step_down || step_up) begin
                                holdoff  <= 8'(TRACK_HOLDOFF - 1);
                                run_high <= '0;
                                run_low  <= '0;
                                if (step_down && bcd != 6'(BAND_LOW)) begin
                                    bcd   <= bcd - 6'd1;
                                    blank <= 1'b1;
                                end else if (step_up && bcd != 6'(BAND_HIGH)) begin
                                    bcd   <= bcd + 6'd1;
                                    blank <= 1'b1;
                                end else begin
                                    range_flag <= 1'b1;
                                end
                            end
                        end
                    end

                    default: state <= OFF;
                endcase
            end
        end
    end

    // ------------------------------------------------------------------------
    // lock flag
    // ------------------------------------------------------------------------

    // The lock flag follows the sequencer's decisions in the same cycle.
    logic lock_next;

    assign lock_next = state == ACQUIRE && timer_done && clean_done && count_within_1
                    || state == LOCKED && lock && !slip && !(timer_done && !count_within_2);

    // The watchdog clears lock asynchronously. Its clear is released a few
    // cycles after the logic clock runs again, when the sequencer has already
    // left LOCKED, so lock_next is low at the release.
    logic lock_clear;

    assign lock_clear = !reset_n || stall;

    always_ff @(posedge clk or posedge lock_clear)
        if (lock_clear) lock <= 1'b0;
        else            lock <= lock_next;

    // ------------------------------------------------------------------------
    // register read
    // ------------------------------------------------------------------------

    logic [31:0] status;

    assign status = {1'b0, range_flag, code, icp, bct, bcc, bcd, state, cal_fail, lost, lock};

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) reg_rdata <= '0;
        else begin
            case (reg_addr)
                ADDR_CONTROL: reg_rdata <= {30'd0, hold_bit, sel};
                ADDR_PUMP:    reg_rdata <= pump_table;
                ADDR_TRIM:    reg_rdata <= {8'd0, trim_table};
                ADDR_DAC:     reg_rdata <= {26'd0, dac_start};
                ADDR_STATUS:  reg_rdata <= status;
                ADDR_COUNT:   reg_rdata <= {20'd0, last_count};
                default:      reg_rdata <= '0;
            endcase
        end

endmodule
