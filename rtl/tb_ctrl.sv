// ----------------------------------------------------------------------------
// tb_ctrl.sv   release, clock gate, arming and production test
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
    // Production test capture
    // ========================================================================
    // The count is released by the synchronised en alone, so a late or dead
    // bias still ends in a count of 255. test is captured once, a clock after
    // that release, and is ignored until the next enable.
    logic [2:0] en_sync;
    logic [1:0] test_sync;
    logic       test_mode;

    always_ff @(posedge clk or negedge en)
        if (!en) begin
            en_sync   <= 3'b000;
            test_sync <= 2'b00;
        end else begin
            en_sync   <= {en_sync[1:0], 1'b1};
            test_sync <= {test_sync[0], test};
        end

    always_ff @(posedge clk or negedge en)
        if (!en)              test_mode <= 1'b0;
        else if (!en_sync[2]) test_mode <= test_sync[1] & en_sync[1];

    // ========================================================================
    // Sequencer clock gate
    // ========================================================================
    logic test_clk;

    sky130_fd_sc_hd__dlclkp_1 test_gate (
        .CLK  (clk),
        .GATE (test_mode),
        .GCLK (test_clk)
    );

    // ========================================================================
    // Sequencer
    // ========================================================================
    // A trip is accepted on the same settled sample as ready. One that is
    // already there at the first settled sample means the rail was charged
    // before the test, so the test ends with pass low.
    logic [7:0] count;
    logic       sampled;
    logic       shifting;
    logic       trip;

    assign trip = settled & trip_sync[1];

    always_ff @(posedge test_clk or negedge en)
        if (!en) begin
            count    <= 8'd0;
            sampled  <= 1'b0;
            shifting <= 1'b0;
            done     <= 1'b0;
            pass     <= 1'b0;
        end else if (!done) begin
            sampled <= sampled | settled;
            if (trip) begin
                done <= 1'b1;
                pass <= sampled & (count != 8'd255);
            end else if (count == 8'd255) begin
                done <= 1'b1;
            end else begin
                count <= count + 8'd1;
            end
        end else if (!shifting) begin
            shifting <= 1'b1;
        end else begin
            count <= {count[6:0], count[0]};
        end

    // ========================================================================
    // Serial count
    // ========================================================================
    // The MSB appears on the first rising edge after done. The shift copies
    // the LSB into the vacated bit, so after seven shifts the register holds
    // the LSB alone and sout keeps it without a bit counter.
    assign sout = shifting & count[7];

endmodule
