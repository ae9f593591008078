// ----------------------------------------------------------------------------
// logic_reset.sv   no unknown tb_ctrl output after reset
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module logic_reset;

    logic clk = 1'b0;

    always #50 clk = ~clk;

    // ========================================================================
    // Device
    // ========================================================================
    // The inputs start unknown and are driven 5 ns in, so that the reset
    // sees en fall as the part does at power-up.
    logic en;
    logic bias_ok;
    logic cmp;
    logic stim;
    logic test;
    wire  ckg;
    wire  ready;
    wire  sink_on;
    wire  sout;
    wire  pass;
    wire  done;

    tb_ctrl ctrl (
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

    // ========================================================================
    // Checks
    // ========================================================================
    // Outputs are sampled every 10 ns, 5 ns away from each clock edge. A
    // phase fails once, however many samples it spoils. The reduction XOR is
    // unknown for any x or z bit; Icarus gets $isunknown of a concatenation
    // of nets wrong.
    int checks   = 0;
    int failures = 0;

    task automatic watch(input string phase, input int clocks);
        int bad;
        bad = 0;
        for (int i = 0; i < 10 * clocks; i++) begin
            #10;
            if ((^{ckg, ready, sink_on, sout, pass, done}) === 1'bx) begin
                if (bad == 0)
                    $display("FAIL %s: ckg %b ready %b sink_on %b sout %b pass %b done %b at %0.0f ns",
                             phase, ckg, ready, sink_on, sout, pass, done, $realtime);
                bad = bad + 1;
            end
        end
        checks = checks + 1;
        if (bad == 0) $display("PASS %s", phase);
        else          failures = failures + 1;
    endtask

    // ========================================================================
    // Sequence
    // ========================================================================
    // Each of the 16 settings of bias_ok, cmp, stim and test is held through
    // 2 clocks of reset, 4 checked clocks of reset and 16 checked clocks
    // after en rises. The first clocks of reset are left out, because the
    // kit's latch gates have no reset and take their enable only while the
    // clock is low.
    initial begin
        #5;
        en = 1'b0;
        for (int levels = 0; levels < 16; levels++) begin
            {bias_ok, cmp, stim, test} = levels[3:0];
            #200;
            watch($sformatf("reset_%b", levels[3:0]), 4);
            en = 1'b1;
            watch($sformatf("enabled_%b", levels[3:0]), 16);
            en = 1'b0;
        end
        $display("logic_reset done: %0d checks, %0d failed", checks, failures);
        $finish;
    end

endmodule
