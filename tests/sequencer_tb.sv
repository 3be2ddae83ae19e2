`timescale 1ns / 1ps

module sequencer_tb;

    localparam real PERIOD = 62.5;

    // waits of the timing table, in cycles
    localparam int BIAS_WAIT = 14;
    localparam int BUFFER_WAIT = 25;
    localparam int FAST_WAIT = 12;

    logic       clk = 0;
    logic       rst_n = 1;
    logic       pd = 0;
    logic [2:0] sel = 0;
    logic [7:0] sw;
    logic       pre, en_bias, en_buf, fast, ready;
    int         errors = 0;

    sequencer dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            errors++;
            $display("FAIL at %0t: %s", $time, what);
        end
    endtask

    // break before make, every half cycle
    always @(sw or pre) begin
        #1;
        check((sw & (sw - 8'd1)) == 0 && !(pre && sw != 0), "two switches on together");
    end

    realtime edge_n;
    realtime buffer_on;
    realtime fast_on;
    realtime fast_off;

    always @(posedge en_buf) buffer_on = $realtime;
    always @(posedge fast) fast_on = $realtime;
    always @(negedge fast) fast_off = $realtime;

    // the fast start only runs within the buffer's wait
    always @(fast or en_buf) begin
        #1;
        check(!fast || en_buf, "fast high with the buffer disabled");
    end

    function automatic bit near(input realtime when, input realtime expected);
        return when > expected - 1.0 && when < expected + 1.0;
    endfunction

    // muxo is precharged from the first falling edge with the buffer on
    // until n + 1.5 of the first change, so it never floats with the buffer on
    task automatic check_wake_precharge();
        realtime pre_on, pre_off, connect;
        wait (pre);
        pre_on = $realtime;
        check(en_buf && near(pre_on, buffer_on + PERIOD / 2), "precharge half a cycle after the buffer enable");
        check(near(fast_on, buffer_on), "fast start with the buffer enable");
        wait (!pre);
        pre_off = $realtime;
        check(near(fast_off, buffer_on + FAST_WAIT * PERIOD), "fast start ends FAST_WAIT cycles after the buffer enable");
        check(sw == 0, "a switch closed during the wake-up precharge");
        check(near(pre_off, buffer_on + (BUFFER_WAIT + 1.5) * PERIOD), "wake-up precharge until n + 1.5 of the first change");
        wait (sw != 0);
        connect = $realtime;
        check(near(connect, pre_off + PERIOD / 2), "first connect half a cycle after the precharge");
    endtask

    initial begin
        check(dut.BIAS_WAIT == BIAS_WAIT && dut.BUFFER_WAIT == BUFFER_WAIT && dut.FAST_WAIT == FAST_WAIT,
              "the sequencer's waits differ from the timing table");
        #5 rst_n = 0;
        repeat (2) @(posedge clk);
        #10 rst_n = 1;

        wait (en_bias);
        check(!en_buf && !fast && sw == 0, "buffer or switch on with the bias");
        repeat (BIAS_WAIT - 1) @(posedge clk);
        #1 check(!en_buf, "buffer enabled before BIAS_WAIT cycles");
        @(posedge clk);
        #1 check(en_buf && fast, "buffer and its fast start enabled BIAS_WAIT cycles after the bias");
        check(!pre, "precharge on before the buffer");
        check_wake_precharge();
        wait (ready);
        check(sw == 8'b0000_0001, "channel 0 connected after wake-up");

        // a change from channel 0 to channel 5
        @(posedge clk);
        #20 sel = 5;
        #1 check(!ready, "ready still high after sel moved");
        @(posedge clk);
        edge_n = $realtime;
        #1 check(sw == 0, "old switch open at edge n");
        @(negedge clk);
        #1 check(pre, "precharge at n + 0.5");
        @(posedge clk);
        #1 check(pre && sw == 0, "precharge held through n + 1");
        @(negedge clk);
        #1 check(!pre, "precharge off at n + 1.5");
        @(posedge clk);
        #1 check(sw == 8'b0010_0000, "channel 5 connected at n + 2");
        check(!ready, "ready before settling");
        repeat (3) @(posedge clk);
        #1 check(!ready, "ready before n + 6");
        @(posedge clk);
        #1 check(ready, "ready at n + 6");

        // power-down with the clock stopped clears everything at once
        #5 pd = 1;
        #1 check(sw == 0 && !pre && !en_buf && !fast && !en_bias && !ready, "power-down without a clock edge");

        // pd released close to a rising edge wakes up all the same
        repeat (3) @(posedge clk);
        #(PERIOD - 0.1) pd = 0;
        check_wake_precharge();
        wait (ready);
        check(sw == 8'b0010_0000, "channel 5 connected after the second wake-up");

        if (errors == 0) $display("sequencer timing: PASS");
        else $display("sequencer timing: %0d FAILED", errors);
        $display("timing_failures = %0d", errors);
        $finish;
    end

    initial begin
        #20us;
        $display("sequencer timing: FAILED, time-out");
        $finish;
    end

endmodule
