// ----------------------------------------------------------------------------
// logic_bench.sv   self-checking bench of tb_ctrl and the model
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// ============================================================================
// Observer of one tb_ctrl
// ============================================================================
// Rising clock edges are numbered from en, the first edge after en being 1.
// The tester reads sout on falling edges: it sees done on one falling edge
// and takes the word from the eight falling edges after it, MSB first.
module logic_observer (
    input logic clk,
    input logic en,
    input logic bias_ok,
    input logic ready,
    input logic sout,
    input logic pass,
    input logic done
);

    int         edges;
    int         bias_edge;
    int         ready_edge;
    int         done_edge;
    int         early_pass;
    int         early_sout;
    int         lost_lsb;
    int         bits;
    logic       started;
    logic [7:0] word;
    logic       sout_at [0:511];

    always @(posedge en) begin
        edges      = 0;
        bias_edge  = -1;
        ready_edge = -1;
        done_edge  = -1;
        early_pass = 0;
        early_sout = 0;
        lost_lsb   = 0;
        bits       = 0;
        started    = 1'b0;
        word       = 8'h00;
        for (int i = 0; i < 512; i++) sout_at[i] = 1'bx;
    end

    // Rising edges
    // bias_ok is taken as the edge samples it, the outputs 10 ns later.
    always @(posedge clk)
        if (en) begin
            edges = edges + 1;
            if (bias_ok === 1'b1 && bias_edge < 0) bias_edge = edges;
            #10;
            if (en) begin
                if (edges < 512) sout_at[edges] = sout;
                if (ready === 1'b1 && ready_edge < 0) ready_edge = edges;
                if (done === 1'b1 && done_edge < 0)   done_edge  = edges;
                if (done !== 1'b1 && pass !== 1'b0)   early_pass = early_pass + 1;
            end
        end

    // Tester on falling edges
    always @(negedge clk)
        if (en) begin
            if (done !== 1'b1) begin
                if (sout !== 1'b0) early_sout = early_sout + 1;
            end else if (!started) begin
                started = 1'b1;
            end else if (bits < 8) begin
                word = {word[6:0], sout};
                bits = bits + 1;
            end else if (sout !== word[0]) begin
                lost_lsb = lost_lsb + 1;
            end
        end

    // ========================================================================
    // Judging a test
    // ========================================================================
    // Waits for the word and four edges more, or for edge 300 where done
    // never rises. low and high bound the count, and want_done of -1 takes
    // the done edge from the count (done_edge = count + 4).
    task automatic judge(input int low, input int high, input bit want_pass,
                         input int want_done, output bit ok, output string why);
        int limit;

        // one step for the clear at en
        #1;
        limit = 0;
        while (!(bits == 8 && edges >= done_edge + 12) && edges < 300 && limit < 400) begin
            @(posedge clk);
            limit = limit + 1;
        end
        #20;

        ok  = 1'b1;
        why = "";
        if (want_done < 0) want_done = word + 4;
        if (done_edge != want_done) begin
            ok  = 1'b0;
            why = $sformatf("%s done at edge %0d (want %0d)", why, done_edge, want_done);
        end
        if (bits != 8 || word < low || word > high) begin
            ok  = 1'b0;
            why = $sformatf("%s count %0d from %0d bits (want %0d to %0d)", why, word, bits,
                            low, high);
        end
        if (pass !== want_pass) begin
            ok  = 1'b0;
            why = $sformatf("%s pass %b (want %b)", why, pass, want_pass);
        end
        if (early_pass != 0 || early_sout != 0 || lost_lsb != 0) begin
            ok  = 1'b0;
            why = $sformatf("%s pass before done %0d, sout before done %0d, LSB lost %0d",
                            why, early_pass, early_sout, lost_lsb);
        end
    endtask

    // No test may run: done, pass and sout stay low up to edge limit.
    task automatic judge_idle(input int limit, output bit ok, output string why);
        #1;
        while (edges < limit) @(posedge clk);
        #20;
        ok  = (done_edge < 0 && early_pass == 0 && early_sout == 0 &&
               done === 1'b0 && pass === 1'b0 && sout === 1'b0);
        why = $sformatf(" no test expected, done at edge %0d, pass high %0d, sout high %0d",
                        done_edge, early_pass, early_sout);
    endtask

endmodule

// ============================================================================
// Bench
// ============================================================================
module logic_bench;

    logic clk = 1'b0;

    always #50 clk = ~clk;

    int cases    = 0;
    int failures = 0;

    task automatic report(input string name, input bit ok, input string why);
        cases = cases + 1;
        if (ok) begin
            $display("PASS %s", name);
        end else begin
            failures = failures + 1;
            $display("FAIL %s:%s", name, why);
        end
    endtask

    // ========================================================================
    // Direct harness
    // ========================================================================
    logic en      = 1'b0;
    logic bias_ok = 1'b0;
    logic cmp     = 1'b1;
    logic stim    = 1'b0;
    logic test    = 1'b0;
    logic ckg;
    logic ready;
    logic sink_on;
    logic sout;
    logic pass;
    logic done;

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

    logic_observer direct (
        .clk     (clk),
        .en      (en),
        .bias_ok (bias_ok),
        .ready   (ready),
        .sout    (sout),
        .pass    (pass),
        .done    (done)
    );

    // Bias and comparator
    // The comparator reads "stop" (cmp high) while unbiased and leaves it
    // stop_ns after bias_ok. A negative bias_ns is a dead bias, a negative
    // stop_ns a rail already above the trip.
    int bias_ns    = 1500;
    int stop_ns    = 50;
    int trip_pumps = 80;

    always begin : bias_source
        @(posedge en);
        if (bias_ns >= 0) begin
            #(bias_ns) bias_ok = en;
            if (stop_ns >= 0) #(stop_ns) cmp = !en;
        end
        wait (!en);
    end

    // Rail
    // It crosses the trip trip_pumps cycles of ckg after release, and cmp
    // rises at the falling clock edge after that cycle.
    always begin : rail
        @(posedge en);
        if (trip_pumps >= 0) begin
            repeat (trip_pumps) @(posedge ckg);
            @(negedge clk) cmp = 1'b1;
        end
        wait (!en);
    end

    always @(negedge en) begin
        disable bias_source;
        disable rail;
        bias_ok = 1'b0;
        cmp     = 1'b1;
    end

    int ckg_pulses = 0;

    always @(posedge ckg) ckg_pulses = ckg_pulses + 1;

    // Enable and disable
    // en rises at a falling clock edge, so edge k after en is at
    // enabled_at + 100 k - 50 ns.
    realtime enabled_at;

    task automatic start_part(input int bias, input int stop, input int trip,
                              input logic test_level);
        bias_ns    = bias;
        stop_ns    = stop;
        trip_pumps = trip;
        test       = test_level;
        @(negedge clk) en = 1'b1;
        enabled_at = $realtime;
    endtask

    task automatic stop_part(input int low_ns);
        @(negedge clk);
        en   = 1'b0;
        test = 1'b0;
        stim = 1'b0;
        #(low_ns);
    endtask

    task automatic after_edge(input int k, input realtime offset);
        #(enabled_at + 100.0 * k - 50.0 + offset - $realtime);
    endtask

    // Expected values
    // With bias_ok first sampled at edge B and the rail tripping N pump
    // cycles after release, ckg runs from edge B + 2, cmp is first sampled
    // at B + N + 2 and the trip is accepted two edges later, so done rises
    // at edge B + N + 4 with a count of B + N. The sequencer counts from edge
    // 4, so a trip that is not accepted by edge 258 gives done at edge 259
    // with 255. A rail above the trip trips at the first settled sample, edge
    // B + 4, with a count of B and pass low. en and bias_ok rise at falling
    // edges, so a bias started 1.5 us after en is first sampled at edge 16,
    // and one of 18 us at 181.
    localparam int HEALTHY_EDGE = 16;
    localparam int LATE_EDGE    = 181;

    task automatic run_direct(input string name, input int bias, input int stop,
                              input int trip, input int low, input int high,
                              input bit want_pass, input int want_done);
        bit    ok;
        string why;

        start_part(bias, stop, trip, 1'b1);
        direct.judge(low, high, want_pass, want_done, ok, why);
        report(name, ok, why);
        stop_part(2000);
    endtask

    // R7 arming run in normal operation: stim rises at on1 and on2 and falls
    // at off1 and off2, en falls at en_off and rises at en_on (ns from en,
    // -1 for none; on1 = -1 with off1 set means stim high from en). sink_on
    // is due high from low to high; bad counts the nanoseconds it is not.
    task automatic stim_run(input int length, input int on1, input int off1,
                            input int on2, input int off2, input int en_off,
                            input int en_on, input int low, input int high,
                            output int bad);
        start_part(1500, 50, 80, 1'b0);
        stim = (on1 < 0 && off1 >= 0);
        bad  = 0;
        for (int t = 0; t < length; t++) begin
            if (t == on1 || t == on2)   stim = 1'b1;
            if (t == off1 || t == off2) stim = 1'b0;
            if (t == en_off)            en   = 1'b0;
            if (t == en_on)             en   = 1'b1;
            #0.5;
            if (sink_on !== (t >= low && t < high)) bad = bad + 1;
            #0.5;
        end
    endtask

    // ========================================================================
    // Models
    // ========================================================================
    logic typical_en   = 1'b0;
    logic typical_test = 1'b0;
    logic heavy_en     = 1'b0;
    logic heavy_test   = 1'b0;
    logic dead_en      = 1'b0;
    logic dead_test    = 1'b0;
    logic idle_en      = 1'b0;
    logic idle_test    = 1'b0;
    logic typical_ready, typical_sout, typical_pass, typical_done;
    logic heavy_ready,   heavy_sout,   heavy_pass,   heavy_done;
    logic dead_ready,    dead_sout,    dead_pass,    dead_done;
    logic idle_ready,    idle_sout,    idle_pass,    idle_done;
    logic open_en      = 1'b0;
    logic open_test    = 1'b0;
    logic open_ready,    open_sout,    open_pass,    open_done;

    therapyboost_model #(.ILOAD(100e-6)) typical (
        .clk   (clk),
        .en    (typical_en),
        .stim  (1'b0),
        .test  (typical_test),
        .ready (typical_ready),
        .sout  (typical_sout),
        .pass  (typical_pass),
        .done  (typical_done)
    );

    therapyboost_model #(.ILOAD(1e-3)) heavy (
        .clk   (clk),
        .en    (heavy_en),
        .stim  (1'b0),
        .test  (heavy_test),
        .ready (heavy_ready),
        .sout  (heavy_sout),
        .pass  (heavy_pass),
        .done  (heavy_done)
    );

    therapyboost_model #(.ILOAD(100e-6), .BIAS_DELAY(-1.0)) dead (
        .clk   (clk),
        .en    (dead_en),
        .stim  (1'b0),
        .test  (dead_test),
        .ready (dead_ready),
        .sout  (dead_sout),
        .pass  (dead_pass),
        .done  (dead_done)
    );

    // The bench load stays on while en is low and empties the rail in about
    // 30 us, so the retest runs on a part with no load, whose rail decays
    // through the divider alone.
    therapyboost_model #(.ILOAD(0.0)) idle (
        .clk   (clk),
        .en    (idle_en),
        .stim  (1'b0),
        .test  (idle_test),
        .ready (idle_ready),
        .sout  (idle_sout),
        .pass  (idle_pass),
        .done  (idle_done)
    );

    // A part whose discharge leg is open keeps its rail charged while en is
    // low, as every part did before the discharge legs.
    therapyboost_model #(.ILOAD(0.0), .R_DISCHARGE(1e15)) open_leg (
        .clk   (clk),
        .en    (open_en),
        .stim  (1'b0),
        .test  (open_test),
        .ready (open_ready),
        .sout  (open_sout),
        .pass  (open_pass),
        .done  (open_done)
    );

    logic_observer open_observer (
        .clk     (clk),
        .en      (open_en),
        .bias_ok (open_leg.ctrl.bias_ok),
        .ready   (open_ready),
        .sout    (open_sout),
        .pass    (open_pass),
        .done    (open_done)
    );

    logic_observer typical_observer (
        .clk     (clk),
        .en      (typical_en),
        .bias_ok (typical.ctrl.bias_ok),
        .ready   (typical_ready),
        .sout    (typical_sout),
        .pass    (typical_pass),
        .done    (typical_done)
    );

    logic_observer heavy_observer (
        .clk     (clk),
        .en      (heavy_en),
        .bias_ok (heavy.ctrl.bias_ok),
        .ready   (heavy_ready),
        .sout    (heavy_sout),
        .pass    (heavy_pass),
        .done    (heavy_done)
    );

    logic_observer idle_observer (
        .clk     (clk),
        .en      (idle_en),
        .bias_ok (idle.ctrl.bias_ok),
        .ready   (idle_ready),
        .sout    (idle_sout),
        .pass    (idle_pass),
        .done    (idle_done)
    );

    logic_observer dead_observer (
        .clk     (clk),
        .en      (dead_en),
        .bias_ok (dead.ctrl.bias_ok),
        .ready   (dead_ready),
        .sout    (dead_sout),
        .pass    (dead_pass),
        .done    (dead_done)
    );

    // ========================================================================
    // Cases
    // ========================================================================
    bit         ok;
    bit         first_ok;
    string      why;
    string      first_why;
    real        retest_rail;
    int         bad;
    int         pulses;
    int         stale_stops [3] = '{0, 50, 150};
    int         late_tests  [2] = '{100, 5000};
    string      late_names  [2] = '{"c4_test_raised_after_capture", "c4_test_raised_mid_count"};
    logic [7:0] framed          = 8'd165;

    initial begin
        #1000;

        // --------------------------------------------------------------------
        // Expected counts, direct harness
        // --------------------------------------------------------------------
        // Healthy part: bias at edge 16, trip 80 pump cycles after release.
        run_direct("table_healthy_direct", 1500, 50, 80,
                   HEALTHY_EDGE + 80, HEALTHY_EDGE + 80, 1'b1, HEALTHY_EDGE + 84);

        // Bias after 18 us, trip after 80 pump cycles: it would be accepted at
        // edge 265, past the saturation at 259.
        run_direct("table_late_bias_trip80", 18000, 50, 80, 255, 255, 1'b0, 259);

        // Bias after 18 us, trip after 30 pump cycles: accepted at edge 215.
        run_direct("table_late_bias_trip30", 18000, 50, 30,
                   LATE_EDGE + 30, LATE_EDGE + 30, 1'b1, LATE_EDGE + 34);

        // Dead bias: no release and cmp held at its unbiased stop.
        run_direct("table_dead_bias_direct", -1, 50, 80, 255, 255, 1'b0, 259);

        // Rail above the trip: the first settled sample (edge B + 4) trips.
        run_direct("table_rail_charged", 1500, -1, -1,
                   HEALTHY_EDGE, HEALTHY_EDGE, 1'b0, HEALTHY_EDGE + 4);

        // --------------------------------------------------------------------
        // Expected counts, model
        // --------------------------------------------------------------------
        typical_test = 1'b1;
        @(negedge clk) typical_en = 1'b1;
        typical_observer.judge(30, 130, 1'b1, -1, ok, why);
        if (typical_observer.ready_edge != typical_observer.done_edge) begin
            ok  = 1'b0;
            why = $sformatf("%s ready at edge %0d", why, typical_observer.ready_edge);
        end
        report("table_healthy_model", ok, why);
        $display("  table_healthy_model read %0d, done at edge %0d", typical_observer.word,
                 typical_observer.done_edge);

        @(negedge clk) typical_en = 1'b0;

        // Retest 50 us after a first test: the first settled sample finds
        // the rail still charged, so the test ends there with pass low and
        // the count is the edge that first saw bias_ok.
        idle_test = 1'b1;
        @(negedge clk) idle_en = 1'b1;
        idle_observer.judge(1, 254, 1'b1, -1, first_ok, first_why);
        @(negedge clk) idle_en = 1'b0;
        #50000;
        @(negedge clk) idle_en = 1'b1;
        retest_rail = idle.vhv;
        for (int k = 0; k < 300 && idle_observer.bias_edge < 0; k++) @(posedge clk);
        if (idle_observer.bias_edge < 0) begin
            ok  = 1'b0;
            why = " bias_ok never rose";
        end else begin
            idle_observer.judge(idle_observer.bias_edge, idle_observer.bias_edge,
                                1'b0, idle_observer.bias_edge + 4, ok, why);
        end
        if (!first_ok) why = {" first test:", first_why, ", retest:", why};
        report("r5_retest_model", ok && first_ok, why);
        $display("  r5_retest_model rail %.3f V at the second enable, read %0d, done at edge %0d, bias_ok at edge %0d",
                 retest_rail, idle_observer.word, idle_observer.done_edge,
                 idle_observer.bias_edge);
        @(negedge clk) idle_en = 1'b0;

        // Retest on a rail still above the rising trip: the part runs until
        // its rail is 20 mV past the trip, en drops for 200 ns, and the
        // first settled sample of the new test must read "stop".
        @(negedge clk) idle_en = 1'b1;
        for (int k = 0; k < 300 && !(idle_observer.done_edge >= 0 && idle.vhv > idle.TRIP_RISE + 0.02); k++)
            @(posedge clk);
        retest_rail = idle.vhv;
        @(negedge clk) idle_en = 1'b0;
        #200;
        @(negedge clk) idle_en = 1'b1;
        for (int k = 0; k < 300 && idle_observer.bias_edge < 0; k++) @(posedge clk);
        if (retest_rail <= idle.TRIP_RISE + 0.02) begin
            ok  = 1'b0;
            why = $sformatf(" rail %.3f V never passed the trip by 20 mV", retest_rail);
        end else if (idle_observer.bias_edge < 0) begin
            ok  = 1'b0;
            why = " bias_ok never rose";
        end else begin
            idle_observer.judge(idle_observer.bias_edge, idle_observer.bias_edge,
                                1'b0, idle_observer.bias_edge + 4, ok, why);
        end
        report("r5_retest_charged_model", ok, why);
        $display("  r5_retest_charged_model rail %.3f V when en fell, read %0d, done at edge %0d",
                 retest_rail, idle_observer.word, idle_observer.done_edge);
        @(negedge clk) idle_en = 1'b0;

        // Retest of a part with an open discharge leg: its rail is still
        // past the trip after 200 ns of en low, so the first settled sample
        // reads "stop" and the test ends there with pass low.
        open_test = 1'b1;
        @(negedge clk) open_en = 1'b1;
        for (int k = 0; k < 300 && !(open_observer.done_edge >= 0 && open_leg.vhv > open_leg.TRIP_RISE + 0.02); k++)
            @(posedge clk);
        retest_rail = open_leg.vhv;
        @(negedge clk) open_en = 1'b0;
        #200;
        @(negedge clk) open_en = 1'b1;
        for (int k = 0; k < 300 && open_observer.bias_edge < 0; k++) @(posedge clk);
        if (retest_rail <= open_leg.TRIP_RISE + 0.02) begin
            ok  = 1'b0;
            why = $sformatf(" rail %.3f V never passed the trip by 20 mV", retest_rail);
        end else if (open_observer.bias_edge < 0) begin
            ok  = 1'b0;
            why = " bias_ok never rose";
        end else begin
            open_observer.judge(open_observer.bias_edge, open_observer.bias_edge,
                                1'b0, open_observer.bias_edge + 4, ok, why);
        end
        report("r18_open_leg_retest_model", ok, why);
        $display("  r18_open_leg_retest_model rail %.3f V when en fell, read %0d, done at edge %0d",
                 retest_rail, open_observer.word, open_observer.done_edge);
        @(negedge clk) open_en = 1'b0;

        // 1 mA: the rail settles below the trip, so the count saturates.
        heavy_test = 1'b1;
        @(negedge clk) heavy_en = 1'b1;
        heavy_observer.judge(255, 255, 1'b0, 259, ok, why);
        report("table_load_1ma_model", ok, why);
        @(negedge clk) heavy_en = 1'b0;

        // Dead bias (R10)
        dead_test = 1'b1;
        @(negedge clk) dead_en = 1'b1;
        dead_observer.judge(255, 255, 1'b0, 259, ok, why);
        if (dead_observer.ready_edge >= 0 || dead_observer.bias_edge >= 0) begin
            ok  = 1'b0;
            why = $sformatf("%s bias_ok at edge %0d, ready at edge %0d", why,
                            dead_observer.bias_edge, dead_observer.ready_edge);
        end
        report("table_dead_bias_model", ok, why);
        @(negedge clk) dead_en = 1'b0;

        // --------------------------------------------------------------------
        // C1: stale stop after bias_ok
        // --------------------------------------------------------------------
        // bias_ok rises 20 ns before edge 16. A stop that lasts up to 150 ns
        // has ended by edge 18, whose sample of cmp is the first that a trip
        // at edge 20 can use, so ready and done wait for the real trip at
        // edge 100.
        for (int i = 0; i < 3; i++) begin : stale_stop
            int stop;
            stop = stale_stops[i];
            start_part(1530, stop, 80, 1'b1);
            direct.judge(96, 96, 1'b1, 100, ok, why);
            if (direct.ready_edge != 100) begin
                ok  = 1'b0;
                why = $sformatf("%s ready at edge %0d (want 100)", why, direct.ready_edge);
            end
            report($sformatf("c1_stop_leaves_%0dns", stop), ok, why);
            stop_part(2000);
        end

        // --------------------------------------------------------------------
        // C4: test changed while en is high
        // --------------------------------------------------------------------
        // test is taken at edge 1, so one raised at the next falling edge or
        // later waits for the next enable, which then counts 96.
        for (int i = 0; i < 2; i++) begin : late_test
            int    raised;
            bit    idle_ok;
            string idle_why;
            raised = late_tests[i];
            start_part(1500, 50, 80, 1'b0);
            #(raised) test = 1'b1;
            direct.judge_idle(300, idle_ok, idle_why);
            @(negedge clk) en = 1'b0;
            #2000;
            @(negedge clk) en = 1'b1;
            enabled_at = $realtime;
            direct.judge(96, 96, 1'b1, 100, ok, why);
            if (idle_ok) idle_why = "";
            report(late_names[i], ok && idle_ok, {idle_why, why});
            stop_part(2000);
        end

        // Lowered during the count (edge 50) and during the shift-out (after
        // edge 102): the captured test runs to its end.
        start_part(1500, 50, 80, 1'b1);
        after_edge(50, 50.0);
        test = 1'b0;
        direct.judge(96, 96, 1'b1, 100, ok, why);
        report("c4_test_lowered_mid_count", ok, why);
        stop_part(2000);

        start_part(1500, 50, 80, 1'b1);
        after_edge(102, 50.0);
        test = 1'b0;
        direct.judge(96, 96, 1'b1, 100, ok, why);
        report("c4_test_lowered_mid_shift", ok, why);
        stop_part(2000);

        // --------------------------------------------------------------------
        // C7 and R5: shift-out framing
        // --------------------------------------------------------------------
        // 149 pump cycles give 165 (10100101) with done at edge 169. sout is
        // low to edge 169, bit 8 - k at edge 169 + k, and the LSB after.
        start_part(1500, 50, 149, 1'b1);
        direct.judge(165, 165, 1'b1, 169, ok, why);
        bad = 0;
        for (int k = 1; k <= 169; k++)
            if (direct.sout_at[k] !== 1'b0) bad = bad + 1;
        for (int k = 1; k <= 8; k++)
            if (direct.sout_at[169 + k] !== framed[8 - k]) bad = bad + 1;
        for (int k = 178; k <= 181; k++)
            if (direct.sout_at[k] !== 1'b1) bad = bad + 1;
        if (bad != 0) begin
            ok  = 1'b0;
            why = $sformatf("%s %0d edges with sout out of frame", why, bad);
        end
        report("c7_shift_framing", ok, why);
        stop_part(2000);

        // No trip: done at edge 259 and the word 11111111.
        run_direct("r5_no_trip", 1500, 50, -1, 255, 255, 1'b0, 259);

        // A trip after 100 counted cycles (84 pump cycles) reads 100.
        run_direct("r5_trip_at_cycle_100", 1500, 50, 84, 100, 100, 1'b1, 104);

        // --------------------------------------------------------------------
        // en falling
        // --------------------------------------------------------------------
        // en falls 25 ns after edge 60, while ckg is high. The latch gate
        // lets that pulse end with the clock, so ckg is checked from the
        // falling edge on, every other output at once.
        start_part(1500, 50, 80, 1'b1);
        after_edge(60, 25.0);
        bad = ckg !== 1'b1;
        en  = 1'b0;
        #1;
        bad = bad + ({ready, sink_on, sout, pass, done} !== 5'b00000);
        @(negedge clk);
        #1;
        pulses = ckg_pulses;
        bad = bad + (ckg !== 1'b0);
        #2000;
        bad = bad + (ckg_pulses != pulses);
        start_part(1500, 50, 80, 1'b1);
        direct.judge(96, 96, 1'b1, 100, ok, why);
        if (bad != 0) why = {why, " ckg not high before en fell, or outputs not low after"};
        report("en_fall_mid_count", ok && bad == 0, why);
        stop_part(2000);

        // During the shift-out of 165, with sout high at edge 170 and a pulse
        // armed after ready: everything falls with en.
        start_part(1500, 50, 149, 1'b1);
        after_edge(169, 50.0);
        stim = 1'b1;
        after_edge(170, 25.0);
        bad = {ready, sink_on, sout, pass, done} !== 5'b11111;
        en  = 1'b0;
        #1;
        bad = bad + ({ready, sink_on, sout, pass, done} !== 5'b00000);
        stim = 1'b0;
        #2000;
        start_part(1500, 50, 80, 1'b1);
        direct.judge(96, 96, 1'b1, 100, ok, why);
        if (bad != 0) why = {why, " outputs not all high before en fell or not low after"};
        report("en_fall_mid_shift", ok && bad == 0, why);
        stop_part(2000);

        // --------------------------------------------------------------------
        // R7: stimulus arming
        // --------------------------------------------------------------------
        // Normal operation (test low), ready at edge 100. stim_run changes
        // stim and en on its schedule each nanosecond from en, and compares
        // sink_on with its expected window half a nanosecond later.
        stim_run(30000, -1, 20000, -1, -1, -1, -1, 0, 0, bad);
        report("r7_stim_with_en", bad == 0 && direct.ready_edge == 100,
               $sformatf(" %0d ns of sink_on, ready at edge %0d", bad, direct.ready_edge));
        stop_part(2000);

        stim_run(55000, 5000, 25000, 30000, 50000, -1, -1, 30000, 50000, bad);
        report("r7_stim_high_at_ready", bad == 0 && direct.ready_edge == 100,
               $sformatf(" %0d ns of sink_on wrong, ready at edge %0d", bad, direct.ready_edge));
        stop_part(2000);

        stim_run(40000, 15000, 35000, -1, -1, -1, -1, 15000, 35000, bad);
        report("r7_stim_after_ready", bad == 0 && direct.ready_edge == 100,
               $sformatf(" %0d ns of sink_on wrong, ready at edge %0d", bad, direct.ready_edge));
        stop_part(2000);

        // en falls 10 us into a pulse and rises again 5 us later while stim
        // is still high: sink_on ends with en and stays off.
        stim_run(40000, 15000, 35000, -1, -1, 25000, 30000, 15000, 25000, bad);
        report("r7_en_falls_in_pulse", bad == 0,
               $sformatf(" %0d ns of sink_on wrong", bad));
        stop_part(2000);

        $display("logic_bench done: %0d cases, %0d failed", cases, failures);
        $finish;
    end

    // A hung case ends the run without the final line.
    initial begin
        #20_000_000;
        $display("logic_bench stopped at %0.1f us: a case did not end", $realtime / 1000.0);
        $fatal(1);
    end

endmodule
