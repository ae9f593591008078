// ----------------------------------------------------------------------------
// tb_ctrl_cosim.sv   gate netlist of tb_ctrl for d_cosim
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// d_cosim binds its input vector, then its output vector, in this order.
module tb_ctrl_cosim (
    input  wire clk,
    input  wire en,
    input  wire bias_ok,
    input  wire cmp,
    input  wire stim,
    input  wire test,
    output wire ckg,
    output wire ready,
    output wire sink_on,
    output wire sout,
    output wire pass,
    output wire done
);

    tb_ctrl logic_core (
        .clk     (clk),
        .en      (en),
        .bias_ok (bias_ok),
        .cmp     (cmp),
        .stim    (stim),
        .test    (test),
        .ckg     (ckg),
        .ready   (ready),
        .sink_on (sink_on),
        .sout    (sout),
        .pass    (pass),
        .done    (done)
    );

endmodule
