// ----------------------------------------------------------------------------
// hullclock_tb.sv  self-checking bench of the logic around the plant
// ----------------------------------------------------------------------------
`timescale 1ps / 1fs

module hullclock_tb;

    localparam real HALF_PERIOD_PS = 6400.0;       // logic clock 78.125 MHz
    localparam real CYCLE_US       = 0.0128;
    localparam real COUNT_HZ       = 5.0e9 / 1024; // one count of a 1024-cycle window
    localparam real LOCK_LIMIT_US  = 150.0;        // the specification's cold start

    // register addresses and status fields
    localparam logic [2:0] ADDR_CONTROL = 3'd0;
    localparam logic [2:0] ADDR_DAC     = 3'd3;
    localparam logic [2:0] ADDR_STATUS  = 3'd4;
    localparam int         LOST_BIT     = 1;
    localparam int         FAIL_BIT     = 2;

    // sequencer states seen through the hierarchy
    localparam int SEARCH   = 3;
    localparam int CAL_STEP = 9;

    // ------------------------------------------------------------------------
    // clock, logic and plant
    // ------------------------------------------------------------------------

    logic clk = 1'b0;
    logic rst_n;
    bit   clock_on = 1;

    always #(HALF_PERIOD_PS) if (clock_on) clk = ~clk;

    logic        count_clk, lk, lkfb, cmp;
    logic [2:0]  reg_addr = '0;
    logic        reg_write = 1'b0;
    logic [31:0] reg_wdata = '0;
    logic [31:0] reg_rdata;
    logic        en, hold, cal_en, sel, lock;
    logic [5:0]  bcd, code;
    logic [3:0]  bcc, icp;
    logic [2:0]  bct;

    hullclock_ctrl dut (
        .clk, .rst_n, .count_clk, .lk, .lkfb, .cmp,
        .reg_addr, .reg_write, .reg_wdata, .reg_rdata,
        .en, .hold, .cal_en, .bcd, .bcc, .bct, .icp, .code, .sel, .lock
    );

    hullclock_plant plant (
        .clk, .en, .hold, .cal_en, .bcd, .bcc, .bct, .icp, .code,
        .count_clk, .lk, .lkfb, .cmp
    );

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
    bit  floor_reported, pair_reported, lock_reported;

    task automatic clear_records();
        search_seen    = 0;
        cal_seen       = 0;
        freeze_seen    = 0;
        cal_lowest     = 63;
        floor_reported = 0;
        pair_reported  = 0;
        lock_reported  = 0;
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
    end

    always @(negedge cal_en) if (rst_n && en) begin
        freeze_seen = 1;
        freeze_bcd  = bcd;
        freeze_bcc  = bcc;
        freeze_code = code;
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
        check(icp == dut.PUMP_TABLE_RESET[4 * cal_base[5:3] +: 4] && en && !hold && !cal_en,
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
        wait_lock(20.0, relock_us);
        check(lock, "locks again");
        end_case(lock_us);
    endtask

    // The carrier is put 3 MHz beyond what the varactor reaches.
    task automatic case_slip(input bit lead);
        real         lock_us, limit;
        logic [31:0] status;
        int          last;

        start_case(lead ? "slip_lead" : "slip_lag", "tt");
        wait_lock(200.0, lock_us);
        check_stays_locked(1, "before the slip");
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
    // the window may or may not move bCD, and both are accepted there.
    task automatic case_window(input string name, input real counts, input int move, input bit either);
        real lock_us;

        start_case(name, "tt");
        plant.cc_pair_override = 1.0;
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
        check(!en && hold && !cal_en && !lock && bcd == 6'd32 && bcc == 0 && bct == 0 && code == 6'd48 && icp == dut.PUMP_TABLE_RESET[4 * (32 / 8) +: 4] && !sel,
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

    // ------------------------------------------------------------------------
    // run
    // ------------------------------------------------------------------------

    // The whole run takes about 1.5 ms of simulated time.
    initial begin
        #(3.0e9);
        $fatal(1, "run bound of 3 ms reached in case %s", case_name);
    end

    // +only=NAME runs one case while debugging
    string only = "";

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

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $display("calfail_flagged = %0d", calfail_flagged);
        $finish;
    end

endmodule
