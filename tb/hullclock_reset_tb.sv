// ----------------------------------------------------------------------------
// hullclock_reset_tb.sv  unknown outputs after reset
// ----------------------------------------------------------------------------
`timescale 1ps / 1fs

module hullclock_reset_tb;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        count_clk = 1'b0;
    logic        lk, lkfb, cmp, tune_high, tune_low;
    logic [2:0]  reg_addr;
    logic        reg_write;
    logic [31:0] reg_wdata;
    logic [31:0] reg_rdata;
    logic        en, hold, cal_en, sel, lock, track_en;
    logic [5:0]  bcd, code;
    logic [3:0]  bcc, icp;
    logic [2:0]  bct;

    bit clock_on = 0;
    bit count_on = 0;

    always #6400 if (clock_on) clk = ~clk;
    always #6410 if (count_on) count_clk = ~count_clk;

    hullclock_ctrl dut (
        .clk, .rst_n, .count_clk, .lk, .lkfb, .cmp, .tune_high, .tune_low,
        .reg_addr, .reg_write, .reg_wdata, .reg_rdata,
        .en, .hold, .cal_en, .bcd, .bcc, .bct, .icp, .code, .sel, .lock, .track_en
    );

    logic [60:0] outputs;
    logic [60:0] unknown = '0;
    int          checks = 0;

    assign outputs = {reg_rdata, en, hold, cal_en, sel, lock, track_en, bcd, code, bcc, icp, bct};

    task automatic check_outputs();
        checks++;
        for (int i = 0; i < 61; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
    endtask

    initial begin
        // power-up: reset asserted before any clock edge, every other input unknown
        {lk, lkfb, cmp, tune_high, tune_low, reg_addr, reg_write, reg_wdata} = 'x;
        #1000;
        rst_n = 1'b0;
        #20000;
        check_outputs();

        // clocks in reset
        clock_on = 1;
        repeat (4) begin
            @(negedge clk);
            check_outputs();
        end

        // release with the count clock still stopped, then start it
        {lk, lkfb, cmp, tune_high, tune_low, reg_write} = '0;
        reg_addr  = '0;
        reg_wdata = '0;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (100) begin
            @(negedge clk);
            check_outputs();
        end
        count_on = 1;
        for (int cycle = 0; cycle < 3000; cycle++) begin
            @(negedge clk);
            reg_addr = 3'(cycle % 8);
            check_outputs();
        end

        $display("checks = %0d", checks);
        for (int i = 0; i < 61; i++)
            if (unknown[i]) $display("unknown output bit %0d", i);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
