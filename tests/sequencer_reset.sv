`timescale 1ns / 1ps

module sequencer_reset;

    localparam realtime HALF = 31.25;
    localparam realtime EARLY = 0.05;
    localparam int UNITS = 4;
    localparam int WAKE_LIMIT = 90;
    localparam int MESSAGE_LIMIT = 20;

    // one sequencer for each case, so that every case starts from unknown registers
    logic [UNITS-1:0] clk = 4'b1000;
    logic [UNITS-1:0] rst_n = '1;
    logic [UNITS-1:0] pd = '0;
    bit   [UNITS-1:0] running = 4'b0001;
    bit   [UNITS-1:0] armed = '0;
    bit   [UNITS-1:0] done = '0;
    logic [2:0]       sel[UNITS];
    logic [7:0]       sw[UNITS];
    logic [UNITS-1:0] pre, en_bias, en_buf, fast, ready;

    for (genvar unit = 0; unit < UNITS; unit++) begin : units
        sequencer dut (
            .clk    (clk[unit]),
            .rst_n  (rst_n[unit]),
            .pd     (pd[unit]),
            .sel    (sel[unit]),
            .sw     (sw[unit]),
            .pre    (pre[unit]),
            .en_bias(en_bias[unit]),
            .en_buf (en_buf[unit]),
            .fast   (fast[unit]),
            .ready  (ready[unit])
        );
    end

    int     unknown_outputs = 0;
    longint checks = 0;

    event    tick;
    realtime slot_start = 0;

    always begin
        #HALF;
        slot_start = $realtime;
        for (int unit = 0; unit < UNITS; unit++) if (running[unit]) clk[unit] = ~clk[unit];
        ->tick;
    end

    task automatic check(input int unit, input string when);
        int unknown;
        if (!armed[unit]) return;
        checks++;
        unknown = $isunknown(sw[unit]) + $isunknown(pre[unit]) + $isunknown(en_bias[unit])
            + $isunknown(en_buf[unit]) + $isunknown(fast[unit]) + $isunknown(ready[unit]);
        if (unknown > 0 && unknown_outputs < MESSAGE_LIMIT)
            $display("FAIL %0.3f ns unit %0d %s: sw %b pre %b en_bias %b en_buf %b fast %b ready %b", $realtime, unit,
                     when, sw[unit], pre[unit], en_bias[unit], en_buf[unit], fast[unit], ready[unit]);
        unknown_outputs += unknown;
    endtask

    always @(tick) begin
        #EARLY;
        for (int unit = 0; unit < UNITS; unit++) check(unit, "after the edge");
        #(HALF - 2 * EARLY);
        for (int unit = 0; unit < UNITS; unit++) check(unit, "before the edge");
    end

    // outputs are checked from the moment of assertion
    task automatic arm(input int unit);
        armed[unit] = 1'b1;
        #0.02 check(unit, "as reset or pd is asserted");
    endtask

    task automatic next(input int count = 1);
        repeat (count) @(tick);
    endtask

    task automatic at(input realtime offset);
        #(slot_start + offset - $realtime);
    endtask

    task automatic rise(input int unit, input int count = 1);
        repeat (count) do @(tick); while (clk[unit] !== 1'b1);
    endtask

    task automatic fall(input int unit, input int count = 1);
        repeat (count) do @(tick); while (clk[unit] !== 1'b0);
    endtask

    task automatic wait_ready(input int unit);
        int slots = 0;
        while (ready[unit] !== 1'b1) begin
            if (slots++ >= 2 * WAKE_LIMIT) $fatal(1, "unit %0d: ready not reached within %0d cycles", unit, WAKE_LIMIT);
            next();
        end
    endtask

    task automatic change(input int unit, input logic [2:0] channel);
        rise(unit);
        at(10);
        sel[unit] = channel;
        wait_ready(unit);
    endtask

    initial begin
        for (int unit = 0; unit < UNITS; unit++) sel[unit] = 3'(unit + 2);
    end

    initial begin : reset_clock_running
        next(3);
        at(10);
        rst_n[0] = 1'b0;
        arm(0);
        rise(0, 2);
        at(12);
        rst_n[0] = 1'b1;
        wait_ready(0);
        change(0, 5);

        // pd pulse shorter than a cycle
        rise(0);
        at(5);
        pd[0] = 1'b1;
        at(15);
        pd[0] = 1'b0;
        wait_ready(0);

        // pd with the clock stopped
        fall(0);
        at(10);
        running[0] = 1'b0;
        next(2);
        at(10);
        pd[0] = 1'b1;
        next(6);
        at(10);
        pd[0] = 1'b0;
        next(2);
        at(10);
        running[0] = 1'b1;
        wait_ready(0);
        done[0] = 1'b1;
    end

    initial begin : reset_clock_stopped_low
        next(2);
        at(10);
        rst_n[1] = 1'b0;
        arm(1);
        next(6);
        at(10);
        rst_n[1] = 1'b1;
        next(4);
        at(10);
        running[1] = 1'b1;
        wait_ready(1);
        change(1, 0);
        done[1] = 1'b1;
    end

    initial begin : pd_at_power_up
        next(2);
        at(20);
        pd[2] = 1'b1;
        arm(2);
        next(4);
        at(10);
        running[2] = 1'b1;
        next(8);
        at(10);
        pd[2] = 1'b0;
        wait_ready(2);
        change(2, 7);
        done[2] = 1'b1;
    end

    initial begin : reset_clock_stopped_high
        next(2);
        at(15);
        rst_n[3] = 1'b0;
        arm(3);
        next(4);
        at(10);
        rst_n[3] = 1'b1;
        next(4);
        at(10);
        running[3] = 1'b1;
        wait_ready(3);
        change(3, 1);
        done[3] = 1'b1;
    end

    initial begin
        wait (&done);
        next(4);
        $display("sequencer reset: %0d units, %0d checks", UNITS, checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
