`timescale 1ns / 1ps

module sequencer #(
    parameter int BIAS_WAIT = 14,
    parameter int BUFFER_WAIT = 25,
    parameter int FAST_WAIT = 12,
    parameter int SETTLE_WAIT = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic [2:0] sel,
    output logic [7:0] sw,
    output logic       pre,
    output logic       en_bias,
    output logic       en_buf,
    output logic       fast,
    output logic       ready
);

    typedef enum logic [2:0] {
        WAKE_SYNC,
        WAKE_BIAS,
        WAKE_BUFFER,
        BREAK,
        PRECHARGE,
        SETTLE,
        CONNECTED
    } state_t;

    // one counter serves every wait, so it is sized from the longest
    localparam int LONGEST_WAIT = BIAS_WAIT > BUFFER_WAIT
        ? (BIAS_WAIT > SETTLE_WAIT ? BIAS_WAIT : SETTLE_WAIT)
        : (BUFFER_WAIT > SETTLE_WAIT ? BUFFER_WAIT : SETTLE_WAIT);
    localparam int COUNT_BITS = $clog2(LONGEST_WAIT + 1);
    localparam int COUNT_LIMIT = 1 << COUNT_BITS;

    // waits that the counter cannot hold, or a fast start longer than its wait
    if (BIAS_WAIT < 1 || BIAS_WAIT > COUNT_LIMIT) $error("BIAS_WAIT does not fit the wait counter");
    if (BUFFER_WAIT < 1 || BUFFER_WAIT > COUNT_LIMIT) $error("BUFFER_WAIT does not fit the wait counter");
    if (SETTLE_WAIT < 1 || SETTLE_WAIT > COUNT_LIMIT) $error("SETTLE_WAIT does not fit the wait counter");
    if (FAST_WAIT < 1 || FAST_WAIT > BUFFER_WAIT) $error("FAST_WAIT must lie within the buffer wait");

    // pd and reset act asynchronously and only ever open switches
    logic sleep;
    assign sleep = pd | ~rst_n;

    logic gated_clk;

    clock_gate icg (
        .clk      (clk),
        .enable   (~sleep),
        .gated_clk(gated_clk)
    );

    // wake-up synchroniser
    // The clears are released at any time relative to clk, and a runt pulse
    // from the gate can reach the flops, so the state machine is held in its
    // reset state until the release has passed through two flops.
    logic [1:0] awake_sync;

    always_ff @(posedge gated_clk or posedge sleep) begin
        if (sleep) awake_sync <= 2'b00;
        else awake_sync <= {awake_sync[0], 1'b1};
    end

    logic awake;
    assign awake = awake_sync[1];

    // channel control
    // sw is the only record of the connected channel, and all zero means none.
    state_t                state;
    logic [COUNT_BITS-1:0] count;
    logic                  requested;

    assign requested = sw[sel];

    always_ff @(posedge gated_clk or posedge sleep) begin
        if (sleep) begin
            state   <= WAKE_SYNC;
            count   <= '0;
            sw      <= '0;
            en_bias <= 1'b0;
            en_buf  <= 1'b0;
            fast    <= 1'b0;
        end else if (!awake) begin
            state   <= WAKE_SYNC;
            count   <= '0;
            sw      <= '0;
            en_bias <= 1'b0;
            en_buf  <= 1'b0;
            fast    <= 1'b0;
        end else begin
            case (state)
                WAKE_SYNC: begin
                    en_bias <= 1'b1;
                    count   <= '0;
                    state   <= WAKE_BIAS;
                end

                WAKE_BIAS: begin
                    count <= count + 1'b1;
                    if (count == COUNT_BITS'(BIAS_WAIT - 1)) begin
                        en_buf <= 1'b1;
                        fast   <= 1'b1;
                        count  <= '0;
                        state  <= WAKE_BUFFER;
                    end
                end

                // the buffer's bias lines start fast for the first FAST_WAIT cycles
                WAKE_BUFFER: begin
                    count <= count + 1'b1;
                    if (count == COUNT_BITS'(FAST_WAIT - 1)) fast <= 1'b0;
                    if (count == COUNT_BITS'(BUFFER_WAIT - 1)) state <= BREAK;
                end

                BREAK: state <= PRECHARGE;

                // the request standing at this edge is connected, even one that
                // replaced the request which started the change
                PRECHARGE: begin
                    sw    <= 8'b1 << sel;
                    count <= '0;
                    state <= SETTLE;
                end

                SETTLE: begin
                    count <= count + 1'b1;
                    if (!requested) begin
                        sw    <= '0;
                        state <= BREAK;
                    end else if (count == COUNT_BITS'(SETTLE_WAIT - 1)) begin
                        state <= CONNECTED;
                    end
                end

                CONNECTED: begin
                    if (!requested) begin
                        sw    <= '0;
                        state <= BREAK;
                    end
                end

                default: state <= WAKE_SYNC;
            endcase
        end
    end

    // precharge runs on the falling edge, half a cycle clear of each switch edge
    // It is also held from the first falling edge with the buffer on until the
    // first connect, because a floating muxo is bootstrapped by the input pair
    // and drags the buffer into saturation.
    always_ff @(negedge gated_clk or posedge sleep) begin
        if (sleep) pre <= 1'b0;
        else pre <= awake && (state == BREAK || state == WAKE_BUFFER);
    end

    // ready drops as soon as sel moves away from the connected channel
    assign ready = (state == CONNECTED) & requested & awake & ~sleep;

endmodule
