// ----------------------------------------------------------------------------
// tb_ctrl.sv   release, clock gate, ready and stimulus arming
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_ctrl (
    input  logic clk,
    input  logic en,
    input  logic bias_ok,
    input  logic cmp,
    input  logic stim,
    input  logic test,
    output logic ckg,
    output logic ready,
    output logic sink_on,
    output logic sout,
    output logic pass,
    output logic done
);

    // ========================================================================
    // Release synchroniser
    // ========================================================================
    // bias_ok is asynchronous to clk. en low clears the chain at once, so the
    // pump is never released before the bias has been seen on two edges.
    // cmp is trusted two clocks later still, because a comparator that has
    // only just been biased can still show its unbiased "stop".
    logic [3:0] release_sync;
    logic       run;
    logic       settled;

    always_ff @(posedge clk or negedge en)
        if (!en) release_sync <= 4'b0000;
        else     release_sync <= {release_sync[2:0], bias_ok};

    assign run     = release_sync[1];
    assign settled = release_sync[3];

    // ========================================================================
    // Pump clock gate
    // ========================================================================
    // cmp goes straight into the kit's latch gate, which is transparent while
    // clk is low, so the pump stops at the next low phase and no clock pulse
    // is ever cut short.
    logic pump_enable;

    assign pump_enable = run & ~cmp;

    sky130_fd_sc_hd__dlclkp_1 pump_gate (
        .CLK  (clk),
        .GATE (pump_enable),
        .GCLK (ckg)
    );

    // ========================================================================
    // Ready
    // ========================================================================
    logic [1:0] trip_sync;

    always_ff @(posedge clk or negedge en)
        if (!en) trip_sync <= 2'b00;
        else     trip_sync <= {trip_sync[0], cmp};

    always_ff @(posedge clk or negedge en)
        if (!en)                    ready <= 1'b0;
        else if (settled & trip_sync[1]) ready <= 1'b1;

    // ========================================================================
    // Stimulus arming
    // ========================================================================
    // Only a stim edge seen while ready arms the sink, so a stim that is
    // already high when ready rises waits for its next rising edge.
    logic armed;

    always_ff @(posedge stim or negedge en)
        if (!en) armed <= 1'b0;
        else     armed <= ready;

    assign sink_on = stim & armed & en;

    // ========================================================================
    // Production test outputs
    // ========================================================================
    // Held low until the sequencer is added.
    assign sout = 1'b0;
    assign pass = 1'b0;
    assign done = 1'b0;

    logic unused_test;
    assign unused_test = test;

endmodule
