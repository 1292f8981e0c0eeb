// ----------------------------------------------------------------------------
// hullclock_tb.sv  self-checking bench of the logic around the plant
// ----------------------------------------------------------------------------
`timescale 1ps / 1fs

module hullclock_tb;

    localparam real HALF_PERIOD_PS = 6400.0;       // logic clock 78.125 MHz
    localparam real CYCLE_US       = 0.0128;
    localparam real COUNT_HZ       = 5.0e9 / 1024; // one count of a 1024-cycle window
    localparam real LOCK_LIMIT_US  = 150.0;        // the specification's cold start
    localparam real RAMP_K_PER_US  = 1.0;          // temperature ramp of the tracking cases
    localparam real SAMPLER_PS     = 489.0;        // phase error that the plant's samplers flag

    // register addresses and status fields
    localparam logic [2:0] ADDR_CONTROL = 3'd0;
    localparam logic [2:0] ADDR_DAC     = 3'd3;
    localparam logic [2:0] ADDR_STATUS  = 3'd4;
    localparam int         LOST_BIT     = 1;
    localparam int         FAIL_BIT     = 2;
    localparam int         RANGE_BIT    = 30;

    // sequencer states seen through the hierarchy
    localparam int SEARCH      = 3;
    localparam int CAL_STEP    = 9;
    localparam int LOCKED      = 12;
    localparam int CAL_CONFIRM = 13;

    // ------------------------------------------------------------------------
    // clock, logic and plant
    // ------------------------------------------------------------------------

    logic clk = 1'b0;
    logic rst_n;
    bit   clock_on = 1;

    always #(HALF_PERIOD_PS) if (clock_on) clk = ~clk;

    logic        count_clk, lk, lkfb, cmp, plant_cmp, tune_high, tune_low, track_en;
    bit          glitch = 0;
    bit          late_force = 0;
    logic [2:0]  reg_addr = '0;
    logic        reg_write = 1'b0;
    logic [31:0] reg_wdata = '0;
    logic [31:0] reg_rdata;
    logic        en, hold, cal_en, sel, lock;
    logic [5:0]  bcd, code;
    logic [3:0]  bcc, icp;
    logic [2:0]  bct;

    hullclock_ctrl dut (
        .clk, .rst_n, .count_clk, .lk(lk | late_force), .lkfb, .cmp, .tune_high, .tune_low,
        .reg_addr, .reg_write, .reg_wdata, .reg_rdata,
        .en, .hold, .cal_en, .bcd, .bcc, .bct, .icp, .code, .sel, .lock, .track_en
    );

    hullclock_plant plant (
        .clk, .en, .hold, .cal_en, .bcd, .bcc, .bct, .icp, .code, .track_en,
        .count_clk, .lk, .lkfb, .cmp(plant_cmp), .tune_high, .tune_low
    );

    // A glitch case forces the comparator's output high for one cycle, and the
    // step_jump case forces lk high inside a hold-off.
    assign cmp = plant_cmp | glitch;

    // ------------------------------------------------------------------------
    // checks
    // ------------------------------------------------------------------------

    int    failures = 0;
    int    cases = 0;
    int    calfail_flagged = 0;
    string case_name = "none";
    int    case_start_failures;

    function automatic void check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL %s: %s", case_name, what);
        end
    endfunction

    task automatic register_write(input logic [2:0] addr, input logic [31:0] data);
        @(negedge clk);
        reg_addr  = addr;
        reg_wdata = data;
        reg_write = 1'b1;
        @(negedge clk);
        reg_write = 1'b0;
    endtask

    task automatic register_read(input logic [2:0] addr, output logic [31:0] data);
        @(negedge clk);
        reg_addr = addr;
        @(negedge clk);
        data = reg_rdata;
    endtask

    // pump table entry k serves band codes 8 + 7k to 14 + 7k
    function automatic logic [3:0] table_code(input int band);
        return dut.PUMP_TABLE_RESET[4 * ((band - 8) / 7) +: 4];
    endfunction

    // ------------------------------------------------------------------------
    // records of each case
    // ------------------------------------------------------------------------

    real release_time;
    real vtune_at_search;
    bit  search_seen;
    int  cal_base;
    int  cal_first_code;
    int  cal_lowest;
    bit  cal_seen;
    int  freeze_bcd, freeze_bcc, freeze_code;
    bit  freeze_seen;
    bit  floor_reported, pair_reported, lock_reported, track_reported;
    int  confirm_rejects;

    task automatic clear_records();
        search_seen    = 0;
        cal_seen       = 0;
        freeze_seen    = 0;
        cal_lowest     = 63;
        floor_reported = 0;
        pair_reported  = 0;
        lock_reported  = 0;
        track_reported = 0;
        confirm_rejects = 0;
    endtask

    always @(posedge clk) if (rst_n) begin
        if (dut.state == SEARCH && !search_seen) begin
            search_seen     = 1;
            vtune_at_search = plant.vtune;
        end
        if (dut.state == CAL_STEP) begin
            if (!cal_seen) begin
                cal_base       = dut.cal_base;
                cal_first_code = code;
            end
            cal_seen = 1;
            if (bcd < cal_lowest) cal_lowest = bcd;
        end

        // rules that hold in every case, each reported once a case
        if (bcd < 8 && !floor_reported) begin
            floor_reported = 1;
            check(0, $sformatf("band code %0d below 8", bcd));
        end
        if ((bcc > 14 || bcc[0]) && !pair_reported) begin
            pair_reported = 1;
            check(0, $sformatf("bCC %0d is no calibration pair", bcc));
        end
        if (lock && (hold || cal_en) && !lock_reported) begin
            lock_reported = 1;
            check(0, "lock with hold or the calibration path on");
        end
        if (track_en != (dut.state == LOCKED) && !track_reported) begin
            track_reported = 1;
            check(0, $sformatf("track_en %0d in state %0d", track_en, dut.state));
        end
    end

    // a flip that the second decision did not confirm
    always @(posedge clk) if (rst_n && dut.state == CAL_CONFIRM && dut.decide && !dut.flip) confirm_rejects++;

    always @(negedge cal_en) if (rst_n && en) begin
        freeze_seen = 1;
        freeze_bcd  = bcd;
        freeze_bcc  = bcc;
        freeze_code = code;
    end

    // ------------------------------------------------------------------------
    // phase error in lock around tracking steps
    // ------------------------------------------------------------------------

    // Samples are split into the hold-off after a step across bank_cd's carry
    // and the rest. At the end of every hold-off the phase error must be back
    // inside the samplers' window, because lk and lkfb count again from there.
    bit         phase_watch = 0;
    bit         carry_window;
    real        carry_peak, other_peak;
    int         carry_steps, carry_late, settle_misses;
    logic [5:0] watched_bcd;

    task automatic clear_phase();
        carry_window  = 0;
        carry_peak    = 0.0;
        other_peak    = 0.0;
        carry_steps   = 0;
        carry_late    = 0;
        settle_misses = 0;
        watched_bcd   = bcd;
    endtask

    always @(clk) if (phase_watch) begin
        real error;
        #1;
        error = $abs(plant.phase_error);
        if (dut.state == LOCKED && bcd != watched_bcd && (bcd == 6'(plant.CARRY_LOW) || watched_bcd == 6'(plant.CARRY_LOW))
            && (bcd == 6'(plant.CARRY_LOW + 1) || watched_bcd == 6'(plant.CARRY_LOW + 1))) begin
            carry_window = 1;
            carry_steps++;
        end
        watched_bcd = bcd;
        if (lock && carry_window) begin
            if (error > carry_peak) carry_peak = error;
            if (error * 1e12 > SAMPLER_PS) carry_late++;
        end else if (lock && error > other_peak) begin
            other_peak = error;
        end
    end

    always @(negedge dut.blank) if (phase_watch && dut.state == LOCKED) begin
        carry_window = 0;
        if ($abs(plant.phase_error) * 1e12 > SAMPLER_PS) settle_misses++;
    end

    // ------------------------------------------------------------------------
    // case helpers
    // ------------------------------------------------------------------------

    task automatic start_case(input string name, input string corner);
        case_name = name;
        case_start_failures = failures;
        cases++;
        clock_on = 1;
        rst_n = 1'b0;
        plant.load(corner);
        plant.restart();
        clear_records();
        repeat (4) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        release_time = $realtime;
    endtask

    function automatic real since_release_us();
        return ($realtime - release_time) * 1e-6;
    endfunction

    task automatic wait_lock(input real limit_us, output real lock_us);
        while (!lock && since_release_us() < limit_us) @(posedge clk);
        lock_us = since_release_us();
    endtask

    task automatic wait_cycles(input int cycles);
        repeat (cycles) @(posedge clk);
    endtask

    // The calibration sweep as the plan gives it, on the plant's profile.
    task automatic expected_sweep(input int base, input int start, output int pair, output int dac, output bit failed);
        int pairs;
        pairs  = base - 7 < 8 ? base - 7 : 8;
        failed = 1;
        pair   = 0;
        dac    = 0;
        for (int d = start; d >= 0 && failed; d--)
            for (int p = 0; p < pairs && failed; p++)
                if (plant.h2_mv(p) > d * plant.dac_step_mv + plant.comparator_offset_mv) begin
                    pair   = p;
                    dac    = d;
                    failed = 0;
                end
    endtask

    function automatic real carrier_held();
        return plant.carrier_at(plant.vdd / 2.0);
    endfunction

    task automatic end_case(input real lock_us);
        $display("case %-16s corner %s  lock %7.2f us  bcd %2d bcc %2d bct %0d icp %2d code %2d  failures %0d",
                 case_name, plant.corner_name, lock_us, bcd, bcc, bct, icp, code, failures - case_start_failures);
    endtask

    // lock holds with no loss flagged
    task automatic check_stays_locked(input int windows, input string what);
        logic [31:0] status;
        bit dropped = 0;
        repeat (windows * 512) begin
            @(posedge clk);
            if (!lock) dropped = 1;
        end
        register_read(ADDR_STATUS, status);
        check(!dropped && status[0] && !status[LOST_BIT], {"lock holds ", what});
    endtask

    // ------------------------------------------------------------------------
    // cases
    // ------------------------------------------------------------------------

    int  cold_bcd, cold_bcc, cold_bct, cold_code;

    task automatic case_cold(input string corner);
        real         lock_us;
        int          pair, dac;
        bit          failed;
        logic [31:0] status;

        start_case({"cold_", corner}, corner);
        wait_lock(200.0, lock_us);
        check(lock, "locks");
        check(lock_us <= LOCK_LIMIT_US, $sformatf("lock at %.1f us", lock_us));
        check(search_seen && plant.vtune >= 0 && $abs(vtune_at_search - plant.vdd / 2.0) <= 0.01 * plant.vdd / 2.0,
              $sformatf("vtune preset settled at band search (%.4f V)", vtune_at_search));

        expected_sweep(cal_base, 48, pair, dac, failed);
        check(bct == 3'd1, "bank_ct from the trim table");
        check(freeze_seen && freeze_bcc == 2 * pair && freeze_bcd == cal_base - pair,
              $sformatf("calibration pair %0d at bCD %0d expected, bCD %0d bCC %0d found", pair, cal_base - pair, freeze_bcd, freeze_bcc));
        check(freeze_code == dac, $sformatf("DAC code %0d at the flip expected, %0d found", dac, freeze_code));
        check(cal_lowest == (cal_base - 7 > 8 ? cal_base - 7 : 8), $sformatf("sweep from bCD %0d reaches bCD %0d", cal_base, cal_lowest));
        check($abs(carrier_held() - 5.0e9) <= 0.5 * plant.band_step + COUNT_HZ,
              $sformatf("carrier %.1f MHz off at vdd/2 after the window", (carrier_held() - 5.0e9) * 1e-6));
        check(plant.vtune >= plant.window_low && plant.vtune <= plant.window_high, $sformatf("vtune %.3f V in the window", plant.vtune));
        check($abs(plant.carrier() - 5.0e9) < 1.0e6, "carrier at 5.0 GHz in lock");
        check(icp == table_code(cal_base) && en && !hold && !cal_en,
              $sformatf("pump code %0d of the reset table at the calibration's base bCD %0d, enables and hold in lock", icp, cal_base));
        check_stays_locked(3, "for three windows");
        register_read(ADDR_STATUS, status);
        check(!status[FAIL_BIT], "no calibration failure");

        if (corner == "tt") begin
            cold_bcd  = bcd;
            cold_bcc  = bcc;
            cold_bct  = bct;
            cold_code = code;
        end
        end_case(lock_us);
    endtask

    // The amplifier output never reaches the DAC's lowest threshold.
    task automatic case_calibration_fails();
        real         lock_us;
        logic [31:0] status;

        start_case("calibration_fail", "tt");
        plant.flat_h2 = 1;
        wait_cycles(4);
        register_write(ADDR_DAC, 32'd63);
        wait_lock(200.0, lock_us);
        check(cal_first_code == 63, $sformatf("sweep starts from DAC code 63 (%0d)", cal_first_code));
        register_read(ADDR_STATUS, status);
        calfail_flagged = status[FAIL_BIT];
        check(status[FAIL_BIT], "failure flag raised");
        check(freeze_seen && freeze_bcc == 0 && freeze_bcd == cal_base, "first pair kept");
        check(freeze_code == 0, "DAC at its floor");
        check(lock, "locks on the first pair");
        check(lock_us <= LOCK_LIMIT_US, $sformatf("lock at %.1f us from DAC code 63", lock_us));
        end_case(lock_us);
    endtask

    // The logic clock stops after lock.
    task automatic case_watchdog();
        real         lock_us, relock_us;
        logic [31:0] status;

        start_case("watchdog", "tt");
        wait_lock(200.0, lock_us);
        wait_cycles(100);
        check(lock, "locked before the stop");
        @(posedge clk);
        clock_on = 0;
        #95000;
        check(lock, "lock kept 95 ns (7.4 count-clock cycles) into the stop");
        #65000;
        check(!lock, "lock cleared 160 ns (12.5 count-clock cycles) into the stop");
        #140000;
        clock_on = 1;
        wait_cycles(20);
        register_read(ADDR_STATUS, status);
        check(status[LOST_BIT] && !status[0], "loss of lock flagged once the clock runs");
        release_time = $realtime;
        wait_lock(LOCK_LIMIT_US, relock_us);
        check(lock, $sformatf("locks again after a new band search (%.1f us)", relock_us));
        check(bcc == cold_bcc && bct == cold_bct && code == cold_code, "calibration codes kept");
        end_case(lock_us);
    endtask

    // The carrier is put 3 MHz beyond what the varactor reaches. Tracking
    // would step the band before the loop slips, so the window monitor's
    // outputs are held low.
    task automatic case_slip(input bit lead);
        real         lock_us, limit;
        logic [31:0] status;
        int          last;

        start_case(lead ? "slip_lead" : "slip_lag", "tt");
        wait_lock(200.0, lock_us);
        check_stays_locked(1, "before the slip");
        plant.monitor_off = 1;
        last = plant.curve_points - 1;
        if (lead) plant.offset_hz = 5.0e9 + 3.0e6 - (plant.curve_f[0]    - plant.band_step * plant.codes_off());
        else      plant.offset_hz = 5.0e9 - 3.0e6 - (plant.curve_f[last] - plant.band_step * plant.codes_off());
        plant.lk_samples   = 0;
        plant.lkfb_samples = 0;
        release_time = $realtime;
        while (lock && since_release_us() < 20.0) @(posedge clk);
        register_read(ADDR_STATUS, status);
        check(!lock && status[LOST_BIT], "loss of lock flagged");
        check(since_release_us() < 20.0, $sformatf("loss within 20 us (%.2f us)", since_release_us()));
        if (lead) check(plant.lkfb_samples > 0 && plant.lk_samples == 0, "feedback leads: lkfb pulses");
        else      check(plant.lk_samples > 0 && plant.lkfb_samples == 0, "feedback lags: lk pulses");
        end_case(lock_us);
    endtask

    // After the flip the carrier is set off by a number of counts of the
    // 1024-cycle window; the sweep itself is made frequency-neutral. A count
    // reads the true error rounded either way, so between one and two counts
    // the window may or may not move bCD, and both are accepted there. The
    // carrier starts three band steps low, which puts the flip clear of the
    // carry, where a move takes its own size.
    task automatic case_window(input string name, input real counts, input int move, input bit either);
        real lock_us;

        start_case(name, "tt");
        plant.cc_pair_override = 1.0;
        plant.offset_hz        = -3.0 * plant.band_step;
        while (!freeze_seen && since_release_us() < 200.0) @(posedge clk);
        plant.offset_hz = 0.0;
        plant.offset_hz = 5.0e9 + counts * COUNT_HZ - carrier_held();
        wait_lock(200.0, lock_us);
        check(lock, "locks");
        if (either)
            check(bcd == freeze_bcd || bcd == freeze_bcd + move,
                  $sformatf("bCD %0d after the window, %0d at the flip, move 0 or %0d expected", bcd, freeze_bcd, move));
        else
            check(bcd == freeze_bcd + move,
                  $sformatf("bCD %0d after the window, %0d at the flip, move %0d expected", bcd, freeze_bcd, move));
        check($abs(carrier_held() - 5.0e9) <= 0.5 * plant.band_step + COUNT_HZ,
              $sformatf("carrier %.1f MHz off at vdd/2 after the window", (carrier_held() - 5.0e9) * 1e-6));
        end_case(lock_us);
    endtask

    task automatic case_divider();
        real lock_us;

        start_case("output_divider", "tt");
        wait_lock(200.0, lock_us);
        check(!sel, "sel low after reset (2.5 GHz)");
        register_write(ADDR_CONTROL, 32'd1);
        wait_cycles(2);
        check(sel, "sel follows the register to 1.25 GHz");
        check_stays_locked(3, "after the change to 1.25 GHz");
        register_write(ADDR_CONTROL, 32'd0);
        wait_cycles(2);
        check(!sel, "sel follows the register back to 2.5 GHz");
        check_stays_locked(2, "after the change back");
        end_case(lock_us);
    endtask

    task automatic case_reset_midway();
        real lock_us;

        start_case("reset_midway", "tt");
        while (!(dut.state == CAL_STEP && code == 6'd46) && since_release_us() < 200.0) @(posedge clk);
        check(dut.state == CAL_STEP, "calibration reached");
        #3000;
        rst_n = 1'b0;
        #1000;
        check(!en && hold && !cal_en && !lock && !track_en && bcd == 6'd32 && bcc == 0 && bct == 0 && code == 6'd48 && icp == table_code(32) && !sel,
              "outputs at their reset values during reset");
        wait_cycles(8);
        @(negedge clk);
        rst_n = 1'b1;
        release_time = $realtime;
        clear_records();
        wait_lock(200.0, lock_us);
        check(lock && lock_us <= LOCK_LIMIT_US, $sformatf("locks after reset (%.1f us)", lock_us));
        check(bcc == cold_bcc && bct == cold_bct && code == cold_code, "calibration codes as in the cold start");
        // The plant runs on through the reset, so the window after calibration
        // counts from another phase and its one-count grain may tip a carrier
        // that sits near half a band code to the neighbouring band, as in
        // window_edge. Either band must then hold the window's limit.
        check(int'(bcd) == cold_bcd || ((int'(bcd) == cold_bcd - 1 || int'(bcd) == cold_bcd + 1) &&
               $abs(carrier_held() - 5.0e9) <= 0.5 * plant.band_step + COUNT_HZ),
              $sformatf("bCD %0d against %0d in the cold start, carrier %.1f MHz off at vdd/2", bcd, cold_bcd,
                        (carrier_held() - 5.0e9) * 1e-6));
        end_case(lock_us);
    endtask

    // hold once in a band-search window and once in the calibration sweep
    task automatic hold_for(input int cycles);
        logic [5:0] held_bcd, held_code;
        logic [3:0] held_bcc, held_icp;
        logic [2:0] held_bct;
        logic [3:0] held_state;
        logic       held_hold, held_cal_en, held_en;
        bit         moved = 0;

        register_write(ADDR_CONTROL, 32'd2);
        {held_bcd, held_code, held_bcc, held_icp, held_bct, held_state} = {bcd, code, bcc, icp, bct, dut.state};
        {held_hold, held_cal_en, held_en} = {hold, cal_en, en};
        repeat (cycles) begin
            @(posedge clk);
            #1;
            if ({held_bcd, held_code, held_bcc, held_icp, held_bct, held_state} != {bcd, code, bcc, icp, bct, dut.state}
                || {held_hold, held_cal_en, held_en} != {hold, cal_en, en})
                moved = 1;
        end
        check(!moved, $sformatf("codes and state frozen by hold in state %0d", held_state));
        register_write(ADDR_CONTROL, 32'd0);
    endtask

    task automatic case_hold();
        real lock_us;

        start_case("hold", "tt");
        while (!(dut.state == SEARCH && dut.bit_index == 3'd3 && dut.timer < 300) && since_release_us() < 200.0) @(posedge clk);
        hold_for(1000);
        while (!(dut.state == CAL_STEP && code == 6'd46 && dut.pair == 3'd3) && since_release_us() < 200.0) @(posedge clk);
        hold_for(1000);
        wait_lock(230.0, lock_us);
        check(lock && lock_us <= LOCK_LIMIT_US + 2000 * CYCLE_US, $sformatf("locks after the holds (%.1f us)", lock_us));
        check(bcd == cold_bcd && bcc == cold_bcc && bct == cold_bct && code == cold_code, "codes as in the cold start");
        end_case(lock_us);
    endtask

    // The count clock leaves carrier / 64 while the loop stays in lock, so
    // only the count rule can see it.
    task automatic case_count_off();
        real         lock_us;
        logic [31:0] status;

        start_case("count_off", "tt");
        wait_lock(200.0, lock_us);
        plant.count_scale = 1.0 + 1.5 / 512;
        plant.lk_samples   = 0;
        plant.lkfb_samples = 0;
        check_stays_locked(3, "with the count 1.5 high");
        plant.count_scale = 1.0 + 3.5 / 512;
        release_time = $realtime;
        while (lock && since_release_us() < 15.0) @(posedge clk);
        register_read(ADDR_STATUS, status);
        check(!lock && status[LOST_BIT], "loss of lock with the count 3.5 high");
        check(plant.lk_samples == 0 && plant.lkfb_samples == 0, "no late pulse while the count is off");
        end_case(lock_us);
    endtask

    // The oscillator stops after lock, so the count clock does too.
    task automatic case_zero_count();
        real         lock_us;
        logic [31:0] status;

        start_case("zero_count", "tt");
        wait_lock(200.0, lock_us);
        wait_cycles(100);
        plant.stopped = 1;
        release_time = $realtime;
        while (lock && since_release_us() < 15.0) @(posedge clk);
        register_read(ADDR_STATUS, status);
        check(!lock && status[LOST_BIT], "loss of lock on a zero count");
        end_case(lock_us);
    endtask

    // A one-cycle glitch on the comparator at the end of pair 1's dwell in the
    // first sweep, where no pair reaches the threshold.
    task automatic case_glitch();
        real lock_us;
        int  pair, dac;
        bit  failed;

        start_case("glitch", "tt");
        while (!(dut.state == CAL_STEP && code == 6'd48 && dut.pair == 3'd1 && dut.timer == 0) && since_release_us() < 200.0)
            @(negedge clk);
        glitch = 1;
        @(negedge clk);
        glitch = 0;
        wait_lock(200.0, lock_us);
        expected_sweep(cal_base, 48, pair, dac, failed);
        check(confirm_rejects == 1, $sformatf("one flip rejected by the second decision (%0d)", confirm_rejects));
        check(freeze_seen && freeze_bcc == 2 * pair && freeze_bcd == cal_base - pair && freeze_code == dac,
              $sformatf("pair %0d at DAC code %0d expected, bCC %0d at DAC code %0d found", pair, dac, freeze_bcc, freeze_code));
        check(lock && lock_us <= LOCK_LIMIT_US, $sformatf("lock at %.1f us", lock_us));
        end_case(lock_us);
    endtask

    // The carrier is put beyond the reach of code 63 (offset up) or code 8
    // (offset down), so the search ends there and the loop cannot lock.
    task automatic case_range(input string name, input real offset_hz, input int end_code);
        real         lock_us;
        logic [31:0] status;

        start_case(name, "tt");
        plant.offset_hz = offset_hz;
        while (!dut.range_flag && since_release_us() < LOCK_LIMIT_US) @(posedge clk);
        lock_us = since_release_us();
        register_read(ADDR_STATUS, status);
        check(status[RANGE_BIT] && !lock, $sformatf("out-of-range flag without lock (%.1f us)", lock_us));
        check(dut.range_end && bcd == end_code, $sformatf("search and window end at bCD %0d (%0d)", end_code, bcd));
        register_write(ADDR_STATUS, 32'h4000_0000);
        register_read(ADDR_STATUS, status);
        check(!status[RANGE_BIT], "out-of-range flag cleared by a write");
        end_case(lock_us);
    endtask

    // per-set figures of the tracking and relock cases, -1 until run
    int  ramp_losses [3]   = '{-1, -1, -1};
    int  track_steps [3]   = '{0, 0, 0};
    int  track_peak_ps [3] = '{0, 0, 0};
    int  carry_peak_ps [3] = '{0, 0, 0};
    int  carry_crossed [3] = '{0, 0, 0};
    int  relocked [3]      = '{-1, -1, -1};
    real relock_us [3]     = '{0.0, 0.0, 0.0};

    // figures of the hold and jump cases, -1 until run
    int  hold_ramp_locked = -1;
    int  hold_ramp_steps  = 0;
    int  hold_relocked    = -1;
    real hold_relock_us   = 0.0;
    int  jump_caught      = -1;
    real jump_loss_us     = 0.0;

    function automatic int set_index(input string corner);
        return corner == "tt" ? 0 : corner == "ss" ? 1 : 2;
    endfunction

    // temperature ramp at RAMP_K_PER_US, lock losses and band steps counted
    task automatic ramp_to(input real target, inout int losses, inout int steps, inout real vtune_low, inout real vtune_high);
        real        delta;
        bit         was_locked;
        logic [5:0] last_bcd;

        delta      = (target > plant.temperature ? 1.0 : -1.0) * RAMP_K_PER_US * CYCLE_US;
        was_locked = lock;
        last_bcd   = bcd;
        while (plant.temperature != target) begin
            @(posedge clk);
            plant.temperature = plant.temperature + delta;
            if ((delta > 0) == (plant.temperature > target)) plant.temperature = target;
            if (was_locked && !lock) losses++;
            if (bcd != last_bcd) steps++;
            if (lock && plant.vtune < vtune_low)  vtune_low  = plant.vtune;
            if (lock && plant.vtune > vtune_high) vtune_high = plant.vtune;
            was_locked = lock;
            last_bcd   = bcd;
        end
    endtask

    // Lock at one end of the temperature range, ramp to the other and back.
    task automatic case_ramp(input string corner, input real start_c, input real turn_c);
        real         lock_us, vtune_low, vtune_high;
        int          losses, steps, index;
        logic [31:0] status;
        logic [3:0]  held_bcc, held_icp;
        logic [2:0]  held_bct;
        logic [5:0]  held_code;

        string direction;

        direction = start_c < turn_c ? "up" : "down";
        start_case({"ramp_", direction, "_", corner}, corner);
        plant.temperature = start_c;
        wait_lock(200.0, lock_us);
        check(lock && lock_us <= LOCK_LIMIT_US, $sformatf("locks at %.0f C (%.1f us)", start_c, lock_us));
        {held_bcc, held_icp, held_bct, held_code} = {bcc, icp, bct, code};
        losses     = 0;
        steps      = 0;
        vtune_low  = plant.vdd;
        vtune_high = 0.0;
        clear_phase();
        phase_watch = 1;
        ramp_to(turn_c, losses, steps, vtune_low, vtune_high);
        ramp_to(start_c, losses, steps, vtune_low, vtune_high);
        phase_watch = 0;
        check_stays_locked(1, "at the end of the ramp");
        register_read(ADDR_STATUS, status);
        check(losses == 0 && !status[LOST_BIT], $sformatf("no loss of lock through the ramp (%0d)", losses));
        check(!status[RANGE_BIT], "no out-of-range flag");
        check({bcc, icp, bct, code} == {held_bcc, held_icp, held_bct, held_code}, "bCC, pump code, bCT and DAC code kept");
        check(steps > 0, "bank_cd steps taken");
        check(other_peak * 1e12 < SAMPLER_PS, $sformatf("phase error peak %.0f ps outside the carry's hold-off", other_peak * 1e12));
        check(settle_misses == 0, $sformatf("phase error inside the samplers' window at the end of every hold-off (%0d misses)", settle_misses));
        check(vtune_low >= plant.window_low && vtune_high <= plant.window_high,
              $sformatf("vtune %.3f to %.3f V inside the pump's window in lock", vtune_low, vtune_high));
        $display("ramp %s from %.0f C to %.0f C and back at %.1f K/us: %0d steps, vtune %.3f to %.3f V, phase peak %.0f ps, carry %0d steps peak %.0f ps with %0d late samples",
                 corner, start_c, turn_c, RAMP_K_PER_US, steps, vtune_low, vtune_high, other_peak * 1e12,
                 carry_steps, carry_peak * 1e12, carry_late);
        index = set_index(corner);
        if (ramp_losses[index] < 0) ramp_losses[index] = 0;
        ramp_losses[index] += losses + (status[LOST_BIT] && losses == 0);
        track_steps[index] += steps;
        carry_crossed[index] += carry_steps;
        if ($rtoi($ceil(other_peak * 1e12)) > track_peak_ps[index])
            track_peak_ps[index] = $rtoi($ceil(other_peak * 1e12));
        if ($rtoi($ceil(carry_peak * 1e12)) > carry_peak_ps[index])
            carry_peak_ps[index] = $rtoi($ceil(carry_peak * 1e12));
        end_case(lock_us);
    endtask

    // carrier 4.5 band codes up in lock, the loss seen, then the relock
    task automatic jump_and_relock(input string what, output real again_us);
        plant.offset_hz = 4.5 * plant.band_step;
        release_time = $realtime;
        while (lock && since_release_us() < 20.0) @(posedge clk);
        check(!lock, $sformatf("loss of lock after %s (%.2f us)", what, since_release_us()));
        release_time = $realtime;
        wait_lock(LOCK_LIMIT_US, again_us);
    endtask

    // The carrier jumps 4.5 band codes up in lock: the loss is flagged, the
    // band is searched again and the loop relocks with the calibration codes.
    task automatic case_relock(input string corner);
        real         lock_us, again_us;
        logic [31:0] status;
        logic [3:0]  held_bcc, held_icp;
        logic [2:0]  held_bct;
        logic [5:0]  held_code, held_bcd;

        start_case({"relock_", corner}, corner);
        wait_lock(200.0, lock_us);
        check_stays_locked(1, "before the jump");
        {held_bcc, held_icp, held_bct, held_code, held_bcd} = {bcc, icp, bct, code, bcd};
        jump_and_relock("the jump", again_us);
        register_read(ADDR_STATUS, status);
        check(lock && again_us <= LOCK_LIMIT_US, $sformatf("relock at %.1f us", again_us));
        check(status[LOST_BIT], "loss of lock still flagged after the relock");
        check({bcc, icp, bct, code} == {held_bcc, held_icp, held_bct, held_code}, "bCC, pump code, bCT and DAC code kept");
        check(bcd == held_bcd + 4 || bcd == held_bcd + 5, $sformatf("bCD %0d after the relock, %0d before", bcd, held_bcd));
        register_write(ADDR_STATUS, 32'd2);
        check_stays_locked(1, "after the flag is cleared");
        relocked[set_index(corner)]  = failures == case_start_failures;
        relock_us[set_index(corner)] = again_us;
        end_case(lock_us);
    endtask

    // At ss the ramps' bands (22 to 30 with pair 2) stay below the carry, so
    // the carrier is put three band steps high, which moves them across it.
    task automatic case_carry(input string corner, input real offset_steps, input real turn_c);
        real         lock_us, vtune_low, vtune_high;
        int          losses, steps, index;
        logic [31:0] status;

        start_case({"carry_", corner}, corner);
        plant.offset_hz   = offset_steps * plant.band_step;
        plant.temperature = -40.0;
        wait_lock(200.0, lock_us);
        check(lock && lock_us <= LOCK_LIMIT_US, $sformatf("locks at -40 C (%.1f us)", lock_us));
        losses     = 0;
        steps      = 0;
        vtune_low  = plant.vdd;
        vtune_high = 0.0;
        clear_phase();
        phase_watch = 1;
        ramp_to(turn_c, losses, steps, vtune_low, vtune_high);
        ramp_to(-40.0, losses, steps, vtune_low, vtune_high);
        phase_watch = 0;
        register_read(ADDR_STATUS, status);
        check(lock && losses == 0 && !status[LOST_BIT], $sformatf("no loss of lock through the ramp (%0d)", losses));
        check(carry_steps > 0, "the ramp crosses the carry between bCD 31 and 32");
        check(settle_misses == 0, $sformatf("phase error inside the samplers' window at the end of every hold-off (%0d misses)", settle_misses));
        $display("carry %s from -40 C to %.0f C and back, carrier %.1f band steps high: %0d steps, carry %0d steps peak %.0f ps with %0d late samples",
                 corner, turn_c, offset_steps, steps, carry_steps, carry_peak * 1e12, carry_late);
        index = set_index(corner);
        carry_crossed[index] += carry_steps;
        if ($rtoi($ceil(carry_peak * 1e12)) > carry_peak_ps[index])
            carry_peak_ps[index] = $rtoi($ceil(carry_peak * 1e12));
        end_case(lock_us);
    endtask

    // The hold bit is set in lock at ss, where vtune's trip point lies closest
    // to the pump window's end, and the die warms by 40 K to the set's own
    // temperature. Then, with the bit still set, the carrier jumps 4.5 band
    // codes and the loop must relock.
    task automatic case_hold_lock();
        real         lock_us, again_us, vtune_low, vtune_high;
        int          losses, steps;
        logic [31:0] status, control;
        logic [3:0]  held_bcc, held_icp;
        logic [2:0]  held_bct;
        logic [5:0]  held_code;

        start_case("hold_lock", "ss");
        plant.temperature = plant.temp_ref - 40.0;
        wait_lock(200.0, lock_us);
        check(lock && lock_us <= LOCK_LIMIT_US, $sformatf("locks at %.0f C (%.1f us)", plant.temperature, lock_us));
        {held_bcc, held_icp, held_bct, held_code} = {bcc, icp, bct, code};
        register_write(ADDR_CONTROL, 32'd2);

        // ramp under hold
        losses     = 0;
        steps      = 0;
        vtune_low  = plant.vdd;
        vtune_high = 0.0;
        ramp_to(plant.temp_ref, losses, steps, vtune_low, vtune_high);
        check_stays_locked(1, "at the end of the ramp under hold");
        register_read(ADDR_STATUS, status);
        check(lock && losses == 0 && !status[LOST_BIT], $sformatf("no loss of lock through the ramp under hold (%0d)", losses));
        check(steps > 0, "bank_cd steps taken under hold");
        hold_ramp_locked = lock;
        hold_ramp_steps  = steps;
        $display("hold ramp ss from %.0f C to %.0f C at %.1f K/us: %0d steps, %0d losses, vtune %.3f to %.3f V",
                 plant.temp_ref - 40.0, plant.temp_ref, RAMP_K_PER_US, steps, losses, vtune_low, vtune_high);

        // relock under hold
        jump_and_relock("the jump under hold", again_us);
        register_read(ADDR_CONTROL, control);
        check(lock && again_us <= LOCK_LIMIT_US, $sformatf("relock under hold at %.1f us", again_us));
        check(control[1], "hold bit still set after the relock");
        check({bcc, icp, bct, code} == {held_bcc, held_icp, held_bct, held_code}, "bCC, pump code, bCT and DAC code kept");
        hold_relocked  = lock && again_us <= LOCK_LIMIT_US && control[1];
        hold_relock_us = again_us;
        register_write(ADDR_CONTROL, 32'd0);
        register_write(ADDR_STATUS, 32'd2);
        check_stays_locked(1, "after the hold bit is cleared");
        end_case(lock_us);
    endtask

    // lk is forced high for two cycles inside the hold-off after a tracking
    // step and must be ignored. The carrier then jumps 4.5 band codes inside
    // the same hold-off, and the loss must still be flagged and a band search
    // started.
    task automatic case_step_jump();
        real         lock_us, vtune_low, vtune_high;
        int          losses, steps;
        bit          blanked;
        logic [31:0] status;

        start_case("step_jump", "tt");
        wait_lock(200.0, lock_us);
        check_stays_locked(1, "before the ramp");
        losses     = 0;
        steps      = 0;
        vtune_low  = plant.vdd;
        vtune_high = 0.0;
        fork
            ramp_to(plant.temp_ref + 40.0, losses, steps, vtune_low, vtune_high);
            @(posedge dut.blank);
        join_any
        disable fork;
        check(dut.blank && dut.state == LOCKED, "a tracking step taken in lock");
        wait_cycles(40);
        @(negedge clk);
        late_force = 1;
        wait_cycles(2);
        @(negedge clk);
        late_force = 0;
        wait_cycles(4);
        register_read(ADDR_STATUS, status);
        check(lock && !status[LOST_BIT], "a late pulse of two cycles inside the hold-off is ignored");
        plant.offset_hz = 4.5 * plant.band_step;
        release_time = $realtime;
        while (lock && since_release_us() < 20.0) @(posedge clk);
        jump_loss_us = since_release_us();
        blanked = jump_loss_us < (dut.TRACK_HOLDOFF - 1) * CYCLE_US;
        register_read(ADDR_STATUS, status);
        check(!lock && status[LOST_BIT] && dut.relock, $sformatf("loss of lock flagged and a band search started (%.2f us)", jump_loss_us));
        check(jump_loss_us < 20.0, "loss within 20 us of the jump");
        jump_caught = failures == case_start_failures;
        if (blanked) $display("step_jump: loss %.2f us after the jump, inside the hold-off (count rule)", jump_loss_us);
        else         $display("step_jump: loss %.2f us after the jump, after the hold-off (samplers)", jump_loss_us);
        end_case(lock_us);
    endtask

    // ------------------------------------------------------------------------
    // run
    // ------------------------------------------------------------------------

    // The whole run takes about 5 ms of simulated time.
    initial begin
        #(8.0e9);
        $fatal(1, "run bound of 8 ms reached in case %s", case_name);
    end

    // +only=NAME runs one case while debugging
    string only = "";
    string sets [3] = '{"tt", "ss", "ff"};

    function automatic bit wanted(input string name);
        return only == "" || only == name;
    endfunction

    initial begin
        void'($value$plusargs("only=%s", only));
        if (wanted("cold_tt"))          case_cold("tt");
        if (wanted("cold_ss"))          case_cold("ss");
        if (wanted("cold_ff"))          case_cold("ff");
        if (wanted("calibration_fail")) case_calibration_fails();
        if (wanted("watchdog"))         case_watchdog();
        if (wanted("slip_lag"))         case_slip(0);
        if (wanted("slip_lead"))        case_slip(1);
        if (wanted("window_move"))      case_window("window_move", 2.9, 1, 0);
        if (wanted("window_keep"))      case_window("window_keep", -1.0, 0, 0);
        if (wanted("window_edge"))      case_window("window_edge", -1.5, -1, 1);
        if (wanted("output_divider"))   case_divider();
        if (wanted("reset_midway"))     case_reset_midway();
        if (wanted("hold"))             case_hold();
        if (wanted("count_off"))        case_count_off();
        if (wanted("zero_count"))       case_zero_count();
        if (wanted("glitch"))           case_glitch();
        if (wanted("range_high"))       case_range("range_high", 0.5e9, 63);
        if (wanted("range_low"))        case_range("range_low", -0.5e9, 8);
        foreach (sets[i]) begin
            if (wanted({"ramp_up_", sets[i]}))   case_ramp(sets[i], -40.0, 125.0);
            if (wanted({"ramp_down_", sets[i]})) case_ramp(sets[i], 125.0, -40.0);
            if (wanted({"relock_", sets[i]}))    case_relock(sets[i]);
        end
        if (wanted("carry_ss"))         case_carry("ss", 3.0, 60.0);
        if (wanted("hold_lock"))        case_hold_lock();
        if (wanted("step_jump"))        case_step_jump();

        // every set's cases cross the carry at least once
        case_name = "carry_crossings";
        foreach (sets[i])
            if (ramp_losses[i] >= 0)
                check(carry_crossed[i] > 0, $sformatf("a step across the carry in lock at the %s set", sets[i]));

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $display("calfail_flagged = %0d", calfail_flagged);
        foreach (sets[i]) begin
            if (ramp_losses[i] >= 0) begin
                $display("ramp_losses_%s = %0d", sets[i], ramp_losses[i]);
                $display("track_steps_%s = %0d", sets[i], track_steps[i]);
                $display("track_peak_ps_%s = %0d", sets[i], track_peak_ps[i]);
                $display("track_carry_peak_ps_%s = %0d", sets[i], carry_peak_ps[i]);
                $display("track_carry_steps_%s = %0d", sets[i], carry_crossed[i]);
            end
            if (relocked[i] >= 0) begin
                $display("relock_%s = %0d", sets[i], relocked[i]);
                $display("relock_time_%s_us = %.2f", sets[i], relock_us[i]);
            end
        end
        if (hold_ramp_locked >= 0) begin
            $display("hold_ramp_locked = %0d", hold_ramp_locked);
            $display("hold_ramp_steps = %0d", hold_ramp_steps);
        end
        if (hold_relocked >= 0) begin
            $display("hold_relock = %0d", hold_relocked);
            $display("hold_relock_time_us = %.2f", hold_relock_us);
        end
        if (jump_caught >= 0) begin
            $display("step_jump_caught = %0d", jump_caught);
            $display("step_jump_loss_us = %.2f", jump_loss_us);
        end
        $finish;
    end

endmodule
