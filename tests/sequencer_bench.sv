`timescale 1ns / 1ps

module sequencer_bench #(
    // waits of the timing table, in cycles; a second run overrides them
    parameter int BIAS_WAIT = 14,
    parameter int BUFFER_WAIT = 25,
    parameter int FAST_WAIT = 12,
    parameter int SETTLE_WAIT = 4
);

    localparam realtime HALF = 31.25;
    localparam realtime EARLY = 0.05;
    // stimulus never moves closer than this to a clock edge, so that no input
    // changes in the same time step as clk
    localparam realtime MARGIN = 0.1;

    localparam int WAKE_LIMIT = 3 + BIAS_WAIT + BUFFER_WAIT + 2 + SETTLE_WAIT + 8;
    localparam int CHANGE_LIMIT = 2 + SETTLE_WAIT + 4;
    localparam int RANDOM_SLOTS = 60000;
    localparam int MIN_CONNECTS = 500;
    localparam int MIN_SUPERSEDED = 20;
    localparam int MIN_SLEEPS = 40;
    localparam int MESSAGE_LIMIT = 30;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       pd = 1'b0;
    logic [2:0] sel = 3'd0;
    bit         running = 1'b1;

    logic [7:0] sw, model_sw;
    logic       pre, model_pre;
    logic       en_bias, model_en_bias;
    logic       en_buf, model_en_buf;
    logic       fast, model_fast;
    logic       ready, model_ready;

    sequencer #(
        .BIAS_WAIT  (BIAS_WAIT),
        .BUFFER_WAIT(BUFFER_WAIT),
        .FAST_WAIT  (FAST_WAIT),
        .SETTLE_WAIT(SETTLE_WAIT)
    ) dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .pd     (pd),
        .sel    (sel),
        .sw     (sw),
        .pre    (pre),
        .en_bias(en_bias),
        .en_buf (en_buf),
        .fast   (fast),
        .ready  (ready)
    );

    sequencer_model #(
        .BIAS_WAIT  (BIAS_WAIT),
        .BUFFER_WAIT(BUFFER_WAIT),
        .FAST_WAIT  (FAST_WAIT),
        .SETTLE_WAIT(SETTLE_WAIT)
    ) model (
        .clk    (clk),
        .rst_n  (rst_n),
        .pd     (pd),
        .sel    (sel),
        .sw     (model_sw),
        .pre    (model_pre),
        .en_bias(model_en_bias),
        .en_buf (model_en_buf),
        .fast   (model_fast),
        .ready  (model_ready)
    );

    // bookkeeping
    int      failures = 0;
    longint  comparisons = 0;
    int      cases = 0;
    int      sleeps = 0;
    int      pulses = 0;
    int      stops = 0;
    string   case_name = "start";
    bit      checking = 1'b0;
    integer  seed = 1;
    integer  first_seed;
    logic [7:0] seen_on = '0;

    task automatic failure(input string what);
        failures++;
        if (failures <= MESSAGE_LIMIT)
            $display("FAIL %0.3f ns [%s] %s", $realtime, case_name, what);
    endtask

    task automatic require(input bit condition, input string what);
        if (!condition) failure(what);
    endtask

    task automatic begin_case(input string name);
        next();
        case_name = name;
        cases++;
        seen_on = '0;
    endtask

    // half-cycle grid
    // The clock toggles on the grid only while running, and the grid goes on
    // with the clock stopped, so outputs are still compared in power-down.
    event    tick;
    realtime slot_start = 0;

    always begin
        #HALF;
        slot_start = $realtime;
        if (running) clk = ~clk;
        ->tick;
    end

    // comparison with the model
    task automatic compare(input string when);
        if (!checking) return;
        comparisons += 6;
        if (sw !== model_sw) failure($sformatf("%s: sw %b, model %b", when, sw, model_sw));
        if (pre !== model_pre) failure($sformatf("%s: pre %b, model %b", when, pre, model_pre));
        if (en_bias !== model_en_bias)
            failure($sformatf("%s: en_bias %b, model %b", when, en_bias, model_en_bias));
        if (en_buf !== model_en_buf) failure($sformatf("%s: en_buf %b, model %b", when, en_buf, model_en_buf));
        if (fast !== model_fast) failure($sformatf("%s: fast %b, model %b", when, fast, model_fast));
        if (ready !== model_ready) failure($sformatf("%s: ready %b, model %b", when, ready, model_ready));
    endtask

    always @(tick) begin
        #EARLY compare("after the edge");
        #(HALF - 2 * EARLY) compare("before the edge");
    end

    // invariants
    always @(sw or pre) begin
        #0.01;
        if (checking) begin
            seen_on |= sw;
            require($countones(sw) <= 1, $sformatf("two switches on together (sw %b)", sw));
            require(!(pre && sw != 0), $sformatf("pre on with a switch (sw %b)", sw));
        end
    end

    // the fast start only ever runs with the buffer enabled
    always @(fast or en_buf) begin
        #0.01;
        if (checking) require(!fast || en_buf, "fast high with en_buf low");
    end

    logic asleep;
    assign asleep = pd | ~rst_n;

    always @(posedge asleep) begin
        #0.02;
        if (checking)
            require(sw === '0 && pre === 1'b0 && en_bias === 1'b0 && en_buf === 1'b0 && fast === 1'b0
                    && ready === 1'b0, "power-down left an output on");
    end

    // stimulus timing
    task automatic next(input int count = 1);
        repeat (count) @(tick);
    endtask

    // wait to an offset from the start of the current half cycle
    task automatic at(input realtime offset);
        realtime target = slot_start + offset;
        if (offset < MARGIN - 1e-6 || offset > HALF - MARGIN + 1e-6 || target < $realtime)
            $fatal(1, "stimulus offset %0.3f ns out of the half cycle", offset);
        #(target - $realtime);
    endtask

    task automatic rise(input int count = 1);
        if (!running) $fatal(1, "rise() with the clock stopped");
        repeat (count) do @(tick); while (clk !== 1'b1);
    endtask

    task automatic fall(input int count = 1);
        if (!running) $fatal(1, "fall() with the clock stopped");
        repeat (count) do @(tick); while (clk !== 1'b0);
    endtask

    // bounded waits on the model, which the comparisons keep equal to the design
    task automatic wait_ready(input int limit_cycles);
        int slots = 0;
        while (model_ready !== 1'b1) begin
            if (slots++ >= 2 * limit_cycles) begin
                failure($sformatf("ready not reached within %0d cycles", limit_cycles));
                return;
            end
            next();
        end
    endtask

    // a change from a settled channel, started at the next rising edge
    task automatic request(input logic [2:0] channel);
        rise();
        at(10);
        sel = channel;
        #1 require(ready === 1'b0, "ready high with sel away from the connected channel");
    endtask

    task automatic settled_on(input logic [2:0] channel);
        wait_ready(CHANGE_LIMIT);
        require(sw === 8'b1 << channel, $sformatf("channel %0d not connected (sw %b)", channel, sw));
    endtask

    task automatic wake_on(input logic [2:0] channel);
        wait_ready(WAKE_LIMIT);
        require(sw === 8'b1 << channel, $sformatf("channel %0d not connected after wake-up (sw %b)", channel, sw));
    endtask

    // directed cases
    task automatic case_reset_wake();
        begin_case("reset_wake");
        at(10);
        rst_n = 1'b0;
        checking = 1'b1;
        rise(2);
        at(12);
        rst_n = 1'b1;
        wake_on(0);
        require(seen_on == 8'b0000_0001, "a switch other than channel 0 closed during wake-up");
    endtask

    task automatic case_change_table();
        begin_case("change_table");
        request(5);
        rise();
        #1 require(sw === '0, "old switch still closed at n");
        rise(2);
        #1 require(sw === 8'b0010_0000, "new switch open at n + 2");
        settled_on(5);
    endtask

    task automatic case_request_during_break();
        begin_case("request_during_break");
        request(2);
        rise();
        at(10);
        sel = 6;
        rise(2);
        #1 require(sw === 8'b0100_0000, "newest request not connected at n + 2");
        settled_on(6);
        require(!seen_on[2], "abandoned channel 2 connected");
    endtask

    task automatic case_request_during_precharge();
        begin_case("request_during_precharge");
        request(1);
        rise();
        rise();
        at(20);
        sel = 3;
        fall();
        at(20);
        sel = 4;
        rise();
        #1 require(sw === 8'b0001_0000, "newest request not connected at n + 2");
        settled_on(4);
        require(!seen_on[1] && !seen_on[3], "abandoned channel connected");
    endtask

    task automatic case_request_on_connect_edge();
        begin_case("request_on_connect_edge");
        request(7);
        rise(2);
        fall();
        at(HALF - MARGIN);
        sel = 0;
        rise();
        #1 require(sw === 8'b0000_0001, "request 0.1 ns before connect not connected");
        settled_on(0);
        require(!seen_on[7], "abandoned channel 7 connected");
    endtask

    task automatic case_request_after_connect_edge();
        begin_case("request_after_connect_edge");
        request(2);
        rise(3);
        at(MARGIN);
        sel = 5;
        #1 require(sw === 8'b0000_0100, "channel 2 not connected at n + 2");
        rise();
        #1 require(sw === '0, "request 0.1 ns after connect did not start a new change at n + 3");
        settled_on(5);
    endtask

    task automatic case_request_while_settling();
        begin_case("request_while_settling");
        request(3);
        rise(4);
        at(10);
        sel = 6;
        #1 require(ready === 1'b0, "ready high while settling");
        rise();
        #1 require(sw === '0, "request while settling did not break at the next edge");
        settled_on(6);
    endtask

    task automatic case_request_withdrawn();
        logic [2:0] connected;
        begin_case("request_withdrawn");
        connected = sel;
        request(connected + 3'd1);
        rise();
        at(10);
        sel = connected;
        rise();
        #1 require(sw === '0, "switch closed before n + 2");
        rise();
        #1 require(sw === 8'b1 << connected, "withdrawn change did not reconnect at n + 2");
        settled_on(connected);
    endtask

    task automatic case_request_during_wakeup();
        begin_case("request_during_wakeup");
        at(10);
        pd = 1'b1;
        rise(2);
        at(10);
        pd = 1'b0;
        rise(3 + BIAS_WAIT + 4);
        at(10);
        sel = 2;
        rise(BUFFER_WAIT - 4);
        at(10);
        sel = 4;
        rise();
        at(10);
        sel = 7;
        wake_on(7);
        require(!seen_on[2] && !seen_on[4], "abandoned channel connected after wake-up");
    endtask

    task automatic case_pd_mid_change();
        begin_case("pd_mid_change");
        for (int phase = 0; phase < 6; phase++) begin
            request(phase + 1);
            rise();
            next(phase);
            at(15);
            pd = 1'b1;
            rise(3);
            at(15);
            pd = 1'b0;
            wake_on(phase + 1);
        end
    endtask

    task automatic case_pd_short_pulse();
        begin_case("pd_short_pulse");

        // within the high phase
        rise();
        at(5);
        pd = 1'b1;
        at(15);
        pd = 1'b0;
        wake_on(sel);

        // within the low phase
        fall();
        at(10);
        pd = 1'b1;
        at(12);
        pd = 1'b0;
        wake_on(sel);

        // across a rising edge
        fall();
        at(25);
        pd = 1'b1;
        next();
        at(5);
        pd = 1'b0;
        wake_on(sel);

        // across the falling edge that would raise pre in a change
        request(3);
        rise();
        at(25);
        pd = 1'b1;
        next();
        at(4);
        pd = 1'b0;
        wake_on(3);
    endtask

    task automatic case_pd_clock_stopped(input bit stop_high);
        begin_case(stop_high ? "pd_clock_stopped_high" : "pd_clock_stopped");
        if (stop_high) rise(); else fall();
        at(10);
        running = 1'b0;
        next(3);
        at(10);
        pd = 1'b1;
        next();
        require(sw === '0 && !pre && !en_buf && !fast && !en_bias && !ready, "power-down with the clock stopped");
        next(4);
        at(20);
        pd = 1'b0;
        next(3);
        at(10);
        sel = sel + 3'd1;
        next(2);
        at(10);
        running = 1'b1;
        next();
        #1 require(sw === '0, "a switch reloaded at the first edge after wake-up");
        wake_on(sel);
    endtask

    task automatic case_pd_before_next_edge();
        begin_case("pd_before_next_edge");

        // pd released with the clock stopped before any edge saw it
        fall();
        at(20);
        running = 1'b0;
        at(25);
        pd = 1'b1;
        at(30);
        pd = 1'b0;
        next(2);
        at(10);
        running = 1'b1;
        next();
        #1 require(sw === '0 && !en_bias, "state survived a power-down with no clock edge");
        wake_on(sel);
    endtask

    task automatic case_wake_same_channel();
        begin_case("wake_same_channel");
        at(1);
        require(ready === 1'b1, "not settled before the case");
        rise();
        at(10);
        pd = 1'b1;
        rise(5);
        at(10);
        pd = 1'b0;
        wake_on(sel);
        require(seen_on == 8'b1 << sel, "another switch closed");
    endtask

    task automatic case_pd_next_to_edge();
        begin_case("pd_next_to_edge");
        for (int corner = 0; corner < 8; corner++) begin
            // assert next to a rising or falling edge
            if (corner[2]) fall(); else rise();
            if (corner[0]) at(MARGIN);
            else begin
                next();
                at(HALF - MARGIN);
            end
            pd = 1'b1;
            rise(2);

            // release next to a rising or falling edge
            if (corner[2]) rise(); else fall();
            if (corner[1]) at(MARGIN);
            else begin
                next();
                at(HALF - MARGIN);
            end
            pd = 1'b0;
            wake_on(sel);
        end
    endtask

    task automatic case_reset_mid_change();
        begin_case("reset_mid_change");
        request(6);
        rise();
        at(20);
        rst_n = 1'b0;
        rise(2);
        at(1);
        rst_n = 1'b1;
        wake_on(6);
    endtask

    // random sequences
    function automatic int below(input int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    function automatic realtime offset();
        case (below(8))
            0: return MARGIN;
            1: return HALF - MARGIN;
            default: return MARGIN + below(int'((HALF - 2 * MARGIN) * 1000) + 1) / 1000.0;
        endcase
    endfunction

    task automatic random_run(input int slots);
        int      sleep_left = 0;
        int      stop_left = 0;
        bit      by_reset = 1'b0;
        realtime first, second, swap;

        begin_case("random");
        for (int slot = 0; slot < slots; slot++) begin
            next();
            first  = offset();
            second = offset();
            if (first > second) begin
                swap   = first;
                first  = second;
                second = swap;
            end

            if (stop_left > 0 && --stop_left == 0) begin
                at(first);
                running = 1'b1;
            end

            if (sleep_left > 0) begin
                if (--sleep_left == 0) begin
                    at(second);
                    if (by_reset) rst_n = 1'b1;
                    else pd = 1'b0;
                end else if (below(10) == 0) begin
                    at(second);
                    sel = below(8);
                end
            end else if (running) begin
                case (below(1000))
                    0, 1: begin
                        // power-down pulse shorter than a half cycle
                        if (second > first) begin
                            pulses++;
                            at(first);
                            pd = 1'b1;
                            at(second);
                            pd = 1'b0;
                        end
                    end

                    2, 3, 4: begin
                        by_reset   = below(4) == 0;
                        sleep_left = 1 + below(200);
                        stop_left  = below(2) ? 1 + below(sleep_left + 8) : 0;
                        sleeps++;
                        if (stop_left > 0) stops++;
                        at(first);
                        if (by_reset) rst_n = 1'b0;
                        else pd = 1'b1;
                        if (stop_left > 0) begin
                            at(second);
                            running = 1'b0;
                        end
                    end

                    default: begin
                        if (below(30) == 0) begin
                            at(first);
                            sel = below(8);
                            if (below(4) == 0) begin
                                at(second);
                                sel = below(8);
                            end
                        end
                    end
                endcase
            end
        end

        // leave awake with the clock running
        next();
        at(10);
        running = 1'b1;
        pd      = 1'b0;
        rst_n   = 1'b1;
        wake_on(sel);
    endtask

    initial begin
        void'($value$plusargs("seed=%d", seed));
        first_seed = seed;

        next();
        case_reset_wake();
        case_change_table();
        case_request_during_break();
        case_request_during_precharge();
        case_request_on_connect_edge();
        case_request_after_connect_edge();
        case_request_while_settling();
        case_request_withdrawn();
        case_request_during_wakeup();
        case_pd_mid_change();
        case_pd_short_pulse();
        case_pd_clock_stopped(1'b0);
        case_pd_clock_stopped(1'b1);
        case_pd_before_next_edge();
        case_wake_same_channel();
        case_pd_next_to_edge();
        case_reset_mid_change();
        random_run(RANDOM_SLOTS);

        // the random run must have reached the cases it is meant to mix
        case_name = "coverage";
        require(model.connects >= MIN_CONNECTS, $sformatf("only %0d connects", model.connects));
        require(model.superseded >= MIN_SUPERSEDED, $sformatf("only %0d superseded requests", model.superseded));
        require(sleeps >= MIN_SLEEPS, $sformatf("only %0d random power-downs", sleeps));
        $display("sequencer bench: waits %0d, %0d (fast %0d) and %0d cycles, seed %0d, %0d cases, %0d connects (%0d superseded), %0d random power-downs (%0d with the clock stopped), %0d short pd pulses, %0d comparisons",
                 BIAS_WAIT, BUFFER_WAIT, FAST_WAIT, SETTLE_WAIT, first_seed, cases, model.connects, model.superseded, sleeps,
                 stops, pulses, comparisons);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
