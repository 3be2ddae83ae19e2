`timescale 1ns / 1ps

module sequencer_model #(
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

    // rising edges counted from the release of pd and rst_n
    // The release passes two synchroniser flops and en_bias is registered
    // behind them, so en_bias rises on the third edge.
    localparam int BIAS_EDGE = 3;
    localparam int BUFFER_EDGE = BIAS_EDGE + BIAS_WAIT;
    localparam int FAST_END_EDGE = BUFFER_EDGE + FAST_WAIT;
    localparam int FIRST_BREAK = BUFFER_EDGE + BUFFER_WAIT;
    localparam int NONE = -1;

    logic asleep;
    assign asleep = pd | ~rst_n;

    int edges;
    int break_edge;
    int connect_edge;
    int channel;
    int request;
    int connects;
    int superseded;

    task automatic clear();
        edges        = 0;
        break_edge   = NONE;
        connect_edge = NONE;
        channel      = NONE;
        sw           = '0;
        pre          = 1'b0;
        en_bias      = 1'b0;
        en_buf       = 1'b0;
        fast         = 1'b0;
    endtask

    initial begin
        connects   = 0;
        superseded = 0;
        clear();
    end

    always @(posedge asleep) clear();

    // wake-up, break and connect
    always @(posedge clk) begin
        if (!asleep) begin
            edges++;
            if (edges == BIAS_EDGE) en_bias = 1'b1;
            if (edges == BUFFER_EDGE) begin
                en_buf = 1'b1;
                fast   = 1'b1;
            end
            if (edges == FAST_END_EDGE) fast = 1'b0;

            if (edges == FIRST_BREAK) begin
                break_edge = edges;
                request    = sel;
            end else if (break_edge != NONE && edges == break_edge + 2) begin
                if (sel != request) superseded++;
                channel      = sel;
                sw           = 8'b1 << sel;
                connect_edge = edges;
                break_edge   = NONE;
                connects++;
            end else if (channel != NONE && sel != channel) begin
                channel    = NONE;
                sw         = '0;
                break_edge = edges;
                request    = sel;
            end
        end
    end

    // precharge windows, from falling edge to falling edge
    always @(negedge clk) begin
        if (!asleep) begin
            pre = (edges >= BUFFER_EDGE && edges <= FIRST_BREAK)
                || (break_edge != NONE && edges == break_edge);
        end
    end

    assign ready = !asleep && channel != NONE && edges >= connect_edge + SETTLE_WAIT
        && sel == channel;

endmodule
