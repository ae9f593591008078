// ----------------------------------------------------------------------------
// therapyboost_model.sv   real-number model of the TherapyBoost macro
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module therapyboost_model #(
    parameter real VOC           = 8.73,        // V, pump open-circuit voltage
    parameter real ROUT          = 4.64e3,      // Ohm, pump output resistance
    parameter real TRIP_RISE     = 6.006,       // V at the rail, comparator rising trip
    parameter real TRIP_FALL     = 5.943,       // V at the rail, falling trip
    parameter real CMP_DELAY     = 44.5e-9,     // s, comparator delay
    parameter real BIAS_DELAY    = 82e-9,       // s from en to bias_ok; negative means the bias never starts
    parameter real ILOAD         = 100e-6,      // A, rail load besides the divider and the sink
    parameter real VHV_START     = 0.0,         // V, rail at time zero
    parameter real I_LIMIT       = 0.697e-3,    // A, pump current with its switches saturated
    parameter real C_PUMP        = 127e-12,     // F, charge kept in the pump's stages per volt of rail
    parameter real V_REST        = 1.36,        // V, rail level that the stages' charge at rest stands for
    parameter real C_RAIL        = 504e-12,     // F, rail capacitor and what else sits on vhv
    parameter real R_DIVIDER     = 3.07e6,      // Ohm, divider string
    parameter real DIVIDER_RATIO = 0.1998,      // fb over vhv
    parameter real R_LEAK        = 20e6,        // Ohm, the rail's other paths to ground
    parameter real R_DISCHARGE   = 22.9e3,      // Ohm, rail discharge leg while en is low
    parameter real LOAD_KNEE     = 0.15,        // V, compliance of the bench load
    parameter real I_SINK        = 100e-6,      // A, sink current at full scale
    parameter real SINK_KNEE     = 0.5,         // V, sink compliance
    parameter real R_ACCESS      = 30e3,        // Ohm, electrode access resistance
    parameter real R_LAYER       = 50e3,        // Ohm, across the double layer
    parameter real C_LAYER       = 1.14e-9,     // F, double layer
    parameter real T_CLOCK       = 100e-9,      // s, pump clock period at which ROUT holds
    parameter real STEP          = 1e-9         // s, integration step
) (
    input  logic clk,
    input  logic en,
    input  logic stim,
    input  logic test,
    output logic ready,
    output logic sout,
    output logic pass,
    output logic done
);

    real vhv;      // rail
    real stages;   // highest rail the pump's stages are charged for
    real charge;
    real refill;
    real elec;     // sink output
    real fb;       // divider output
    real layer;    // voltage across the double layer
    real i_divider;
    real i_leak;
    real i_discharge;
    real i_load;
    real i_sink;
    real open_elec;
    real now;
    real en_rise;
    real cmp_due;

    logic bias_ok;
    logic cmp;
    logic above;
    logic ckg;
    logic ckg_last;
    logic sink_on;

    // ========================================================================
    // Logic
    // ========================================================================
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
    // Pump
    // ========================================================================
    // Every ckg edge is one transfer of half a clock period of the pump's
    // current, (VOC - vhv) / ROUT up to its limit, so a cycle that the gate
    // lets through delivers what ROUT defines. The stages keep C_PUMP per
    // volt of the highest rail they have pumped to, and at rest as much as
    // V_REST stands for: a transfer refills the rail alone up to that level
    // and charges the stages too above it. Edges from or to an unknown level
    // move nothing.
    initial ckg_last = 1'b0;

    always @(ckg) begin
        if ((ckg === 1'b1 && ckg_last === 1'b0) || (ckg === 1'b0 && ckg_last === 1'b1)) begin
            charge = (VOC - vhv) / ROUT;
            if (charge > I_LIMIT) charge = I_LIMIT;
            charge = charge * T_CLOCK / 2.0;
            refill = stages > vhv ? C_RAIL * (stages - vhv) : 0.0;
            if (charge <= refill)
                vhv = vhv + charge / C_RAIL;
            else begin
                vhv    = vhv + refill / C_RAIL + (charge - refill) / (C_RAIL + C_PUMP);
                stages = vhv;
            end
        end
        ckg_last = ckg;
    end

    // ========================================================================
    // Bias
    // ========================================================================
    initial en_rise = 0.0;

    always @(posedge en) en_rise = $realtime * 1e-9;

    // ========================================================================
    // Rail, loads, electrode and comparator
    // ========================================================================
    // Forward Euler at a 1 ns step. The fastest time constant left in these
    // equations is the double layer's 57 us (the pump is applied edge by
    // edge), and 1 ns places a trip well inside the 50 ns half period that
    // decides which pump edge is the last.
    initial begin
        vhv     = VHV_START;
        stages  = VHV_START > V_REST ? VHV_START : V_REST;
        layer   = 0.0;
        elec    = VHV_START;
        fb      = DIVIDER_RATIO * VHV_START;
        i_sink  = 0.0;
        bias_ok = 1'b0;
        above   = 1'b0;
        cmp     = 1'b1;
        cmp_due = -1.0;

        forever begin
            #(STEP * 1e9);
            now = $realtime * 1e-9;

            // bias
            bias_ok = en === 1'b1 && BIAS_DELAY >= 0.0 && now - en_rise >= BIAS_DELAY;

            // divider, leakage and bench load
            i_divider = vhv / R_DIVIDER;
            i_leak    = vhv / R_LEAK;
            i_discharge = en === 1'b1 ? 0.0 : vhv / R_DISCHARGE;
            i_load    = ILOAD * $tanh((vhv > 0.0 ? vhv : 0.0) / LOAD_KNEE);

            // sink into the electrode, a current above its knee and a resistor below
            open_elec = vhv - layer;
            if (sink_on !== 1'b1)
                i_sink = 0.0;
            else if (open_elec - R_ACCESS * I_SINK >= SINK_KNEE)
                i_sink = I_SINK;
            else
                i_sink = I_SINK * (open_elec > 0.0 ? open_elec : 0.0) / (SINK_KNEE + R_ACCESS * I_SINK);
            elec = en === 1'b1 ? open_elec - R_ACCESS * i_sink : vhv;

            // rail and double layer
            // With en low the discharge legs empty the stages with the rail,
            // down to their charge at rest, and the elec switch lets the
            // double layer relax through the access resistance too.
            vhv   = vhv - STEP * (i_divider + i_leak + i_discharge + i_load + i_sink) / C_RAIL;
            if (en === 1'b1)
                layer = layer + STEP * (i_sink - layer / R_LAYER) / C_LAYER;
            else
                layer = layer - STEP * layer * (1.0 / R_LAYER + 1.0 / R_ACCESS) / C_LAYER;
            if (en !== 1'b1 && stages > vhv && stages > V_REST)
                stages = vhv > V_REST ? vhv : V_REST;

            // comparator, hysteresis after a trip, delayed output
            // Unbiased it reads "stop". A decision that reverts before
            // CMP_DELAY has passed never reaches cmp.
            fb = DIVIDER_RATIO * vhv;
            if (!bias_ok) begin
                above   = 1'b0;
                cmp     = 1'b1;
                cmp_due = -1.0;
            end else begin
                if (above)
                    above = fb > DIVIDER_RATIO * TRIP_FALL;
                else
                    above = fb >= DIVIDER_RATIO * TRIP_RISE;
                if (above === cmp)
                    cmp_due = -1.0;
                else if (cmp_due < 0.0)
                    cmp_due = now + CMP_DELAY;
                else if (now >= cmp_due) begin
                    cmp     = above;
                    cmp_due = -1.0;
                end
            end
        end
    end

endmodule
