`timescale 1ns / 1ps

// d_cosim wants one input and one output vector
module sequencer_cosim (
    input  logic [5:0]  controls,
    output logic [12:0] drives
);

    logic [7:0] sw;
    logic       pre, en_bias, en_buf, fast, ready;

    sequencer core (
        .clk    (controls[5]),
        .rst_n  (controls[4]),
        .pd     (controls[3]),
        .sel    (controls[2:0]),
        .sw     (sw),
        .pre    (pre),
        .en_bias(en_bias),
        .en_buf (en_buf),
        .fast   (fast),
        .ready  (ready)
    );

    assign drives = {sw, pre, en_bias, en_buf, fast, ready};

endmodule
