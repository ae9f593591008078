// ----------------------------------------------------------------------------
// model_cases.sv   start-up, production test and pulse train of the model
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module model_cases #(
    parameter real VOC           = 8.73,
    parameter real ROUT          = 4.64e3,
    parameter real I_LIMIT       = 0.697e-3,
    parameter real C_PUMP        = 127e-12,
    parameter real V_REST        = 1.36,
    parameter real TRIP_RISE     = 6.006,
    parameter real TRIP_FALL     = 5.943,
    parameter real CMP_DELAY     = 44.5e-9,
    parameter real BIAS_DELAY    = 82e-9,
    parameter real C_RAIL        = 504e-12,
    parameter real R_DIVIDER     = 3.07e6,
    parameter real DIVIDER_RATIO = 0.1998,
    parameter real R_LEAK        = 20e6,
    parameter real R_DISCHARGE   = 22.9e3,
    parameter real ILOAD         = 100e-6
);

    localparam real EN_AT        = 300.5;     // ns, as the transistor start-up
    localparam real TRAIN_START  = 50e3;      // ns, first pulse
    localparam real TRAIN_PERIOD = 1e9 / 300.0;
    localparam real PULSE        = 20e3;
    localparam int  PULSES       = 5;

    logic clk;
    logic en;
    logic stim;
    logic test;
    logic ready;
    logic sout;
    logic pass;
    logic done;

    string case_name;
    string data_dir;

    therapyboost_model #(
        .VOC           (VOC),
        .ROUT          (ROUT),
        .I_LIMIT       (I_LIMIT),
        .C_PUMP        (C_PUMP),
        .V_REST        (V_REST),
        .TRIP_RISE     (TRIP_RISE),
        .TRIP_FALL     (TRIP_FALL),
        .CMP_DELAY     (CMP_DELAY),
        .BIAS_DELAY    (BIAS_DELAY),
        .ILOAD         (ILOAD),
        .C_RAIL        (C_RAIL),
        .R_DIVIDER     (R_DIVIDER),
        .DIVIDER_RATIO (DIVIDER_RATIO),
        .R_LEAK        (R_LEAK),
        .R_DISCHARGE   (R_DISCHARGE)
    ) dut (
        .clk   (clk),
        .en    (en),
        .stim  (stim),
        .test  (test),
        .ready (ready),
        .sout  (sout),
        .pass  (pass),
        .done  (done)
    );

    // ========================================================================
    // Clock
    // ========================================================================
    // Rising edges at 0.5 ns past each 100 ns, where the transistor bench's
    // clock crosses mid-supply.
    initial begin
        clk = 1'b0;
        #0.5;
        forever begin
            clk = 1'b1;
            #50;
            clk = 1'b0;
            #50;
        end
    end

    // ========================================================================
    // Helpers
    // ========================================================================
    function automatic real now_us();
        return $realtime * 1e-3;
    endfunction

    // Reads the count as a tester does, on the falling edges after done.
    task automatic read_count(output int count);
        count = 0;
        repeat (8) begin
            @(posedge clk);
            @(negedge clk);
            count = 2 * count + (sout === 1'b1);
        end
    endtask

    // Waits for done until a time limit in ns; found is 0 at the limit. The
    // outer fork keeps disable fork off the time limit of the case.
    task automatic wait_done(input real limit, output bit found);
        found = 1'b0;
        fork
            begin
                fork
                    begin
                        wait (done === 1'b1);
                        found = 1'b1;
                    end
                    #(limit - $realtime);
                join_any
                disable fork;
            end
        join
    endtask

    // The rail's first trip after en: cmp falls once the comparator is
    // biased, and the trip is its next rise.
    task automatic wait_trip(output real t_trip, output real rail);
        wait (dut.cmp === 1'b0);
        @(posedge dut.cmp);
        t_trip = $realtime;
        rail   = dut.vhv;
    endtask

    // ========================================================================
    // Cases
    // ========================================================================
    initial begin
        real  t_trip;
        real  t_ready;
        real  rail;
        real  sum;
        int   count;
        int   samples;
        bit   found;

        en   = 1'b0;
        stim = 1'b0;
        test = 1'b0;
        if (!$value$plusargs("case=%s", case_name)) case_name = "startup";
        if (!$value$plusargs("data=%s", data_dir)) data_dir = ".";

        // The rail's loop never ends by itself, so a case that waits for an
        // event which never comes is stopped here.
        fork
            begin
                #(case_name == "train" ? 15e6 : 200e3);
                $fatal(1, "case %s passed its time limit", case_name);
            end
        join_none

        // start-up and production test at ILOAD
        if (case_name == "startup") begin
            test = 1'b1;
            #(EN_AT);
            en = 1'b1;
            fork
                record_startup();
            join_none
            fork
                wait_trip(t_trip, rail);
                begin
                    @(posedge ready);
                    t_ready = $realtime;
                end
            join
            $display("t_trip_us = %.6f", (t_trip - EN_AT) * 1e-3);
            $display("t_ready_us = %.6f", (t_ready - EN_AT) * 1e-3);
            $display("trip_rail_v = %.6f", rail);
            wait_done(40e3, found);
            $display("done = %0d", found);
            if (found) begin
                $display("pass = %0d", pass);
                read_count(count);
                $display("count = %0d", count);
            end
        end

        // production test where the rail cannot reach its trip
        else if (case_name == "load") begin
            test = 1'b1;
            #(EN_AT);
            en = 1'b1;
            wait_done(40e3, found);
            $display("done = %0d", found);
            if (found) begin
                $display("pass = %0d", pass);
                read_count(count);
                $display("count = %0d", count);
            end
            #(50e3 - $realtime);
            sum = 0.0;
            samples = 0;
            repeat (10000) begin
                #1;
                sum += dut.vhv;
                samples++;
            end
            $display("rail_v = %.6f", sum / samples);
        end

        // a second test 50 us after the first, run with no bench load so that
        // the rail decays through the divider alone while en is low
        else if (case_name == "retest") begin
            test = 1'b1;
            #(EN_AT);
            en = 1'b1;
            wait_done(40e3, found);
            $display("first_done = %0d", found);
            if (found) $display("first_pass = %0d", pass);
            #1000;
            en = 1'b0;
            #50e3;
            $display("retest_rail_v = %.6f", dut.vhv);
            en = 1'b1;
            wait_done($realtime + 40e3, found);
            $display("retest_done = %0d", found);
            if (found) begin
                $display("retest_pass = %0d", pass);
                read_count(count);
                $display("retest_count = %0d", count);
            end
        end

        else if (case_name == "train")
            run_train();

        else
            $fatal(1, "unknown case %s", case_name);
        $finish;
    end

    // ========================================================================
    // Start-up rail
    // ========================================================================
    // The rail every 10 ns from enable to 15 us, for the datasheet's curve
    // of model against transistors.
    task automatic record_startup();
        integer wave;

        wave = $fopen({data_dir, "/startup_model.dat"}, "w");
        if (wave == 0) $fatal(1, "cannot write %s/startup_model.dat", data_dir);
        repeat (1500) begin
            $fdisplay(wave, "%.4f %.6f", $realtime * 1e-3, dut.vhv);
            #10;
        end
        $fclose(wave);
    endtask

    // ========================================================================
    // 300 Hz train
    // ========================================================================
    // Each pulse is watched in 1 ns steps from 5 us before it to 20 us after
    // it. Recovery is the time from the end of a pulse until the rail is back
    // at or above the falling trip, zero where it is already there.
    task automatic run_train();
        integer wave;
        integer zoom;
        real    lowest;
        real    charge;
        real    elec_low;
        real    t_end;
        real    recovery;
        int     pulse;
        int     step;

        wave = $fopen({data_dir, "/train.dat"}, "w");
        zoom = $fopen({data_dir, "/train_zoom.dat"}, "w");
        if (wave == 0 || zoom == 0) $fatal(1, "cannot write the train's samples in %s", data_dir);
        $fdisplay(wave, "# time_us vhv_low_v vhv_high_v");
        $fdisplay(zoom, "# time_us vhv_v elec_v");
        #(EN_AT);
        en = 1'b1;

        // lowest and highest rail in each 50 us, from samples every 20 ns
        fork
            forever begin
                real low;
                real high;
                low  = dut.vhv;
                high = dut.vhv;
                repeat (2500) begin
                    #20;
                    if (dut.vhv < low)  low  = dut.vhv;
                    if (dut.vhv > high) high = dut.vhv;
                end
                $fdisplay(wave, "%.3f %.5f %.5f", now_us(), low, high);
            end
        join_none

        for (pulse = 1; pulse <= PULSES; pulse++) begin
            #(TRAIN_START + (pulse - 1) * TRAIN_PERIOD - 5e3 - $realtime);
            if (ready !== 1'b1) $display("train: ready low before pulse %0d", pulse);
            lowest   = dut.vhv;
            elec_low = dut.vhv;
            charge   = 0.0;
            recovery = -1.0;
            for (step = 0; step < 45000; step++) begin
                if (step == 5000)  stim = 1'b1;
                if (step == 25000) begin
                    stim  = 1'b0;
                    t_end = $realtime;
                    if (dut.vhv >= TRIP_FALL) recovery = 0.0;
                end
                #1;
                if (step >= 5000 && dut.vhv < lowest) lowest = dut.vhv;
                if (dut.sink_on === 1'b1 && dut.elec < elec_low) elec_low = dut.elec;
                charge += dut.i_sink * 1e-9;
                if (step >= 25000 && recovery < 0.0 && dut.vhv >= TRIP_FALL)
                    recovery = $realtime - t_end;
                if (pulse == 2 && step % 10 == 0)
                    $fdisplay(zoom, "%.3f %.5f %.5f", now_us(), dut.vhv, dut.elec);
            end
            while (recovery < 0.0 && $realtime - t_end < 1e6) begin
                #1;
                if (dut.vhv >= TRIP_FALL) recovery = $realtime - t_end;
            end
            $display("train_min%0d_v = %.6f", pulse, lowest);
            if (recovery >= 0.0)
                $display("train_recovery%0d_us = %.6f", pulse, recovery * 1e-3);
            else
                $display("train: rail below the falling trip 1 ms after pulse %0d", pulse);
            $display("train_charge%0d_nc = %.6f", pulse, charge * 1e9);
            $display("train_elec_min%0d_v = %.6f", pulse, elec_low);
        end
        #100e3;
        $fclose(wave);
        $fclose(zoom);
    endtask

endmodule
