==========================================
TherapyBoost boost and stimulation macro
==========================================

1. Description
==============

TherapyBoost is a SKY130 hard macro for a visual intracortical stimulator.
A four-stage cross-coupled charge pump raises a 1.62 to 1.98 V supply to a
regulated 6.0 V compliance rail (vhv) with 500 pF on chip. A cascode
current-mirror sink draws 100 uA, 20 us cathodic pulses from that rail
through a cortical microelectrode, which drops about 4.5 V in a full-scale
pulse.

The rail is regulated by skipping pump cycles. A res_high_po divider feeds
a continuous-time comparator against the 1.20 V reference, and a latch
clock gate stops the 10 MHz pump clock within half a cycle. The
comparator's hysteresis lowers only the falling threshold, so the rising
trip is 5 x vref plus the input offset at every corner, with no trim. A
production-test sequencer counts the clock cycles from enable to the first
trip and shifts the count out serially.

The block diagram is shown below.

::

    vdd                                                                  vhv (6.0 V rail)
     |                                                                     |
    clk   +---------+  ckg  +-----------+  ph, phb  +---------------+      |    +----------+
    ----->| tb_ctrl |------>| tb_clkdrv |==========>| 4 x           |------+----| 500 pF   |
    en -->| (logic) |       +-----------+           | tb_pump_stage |      |    | MIM x2   |
    test->|         |       \___________ tb_pump_core ______________/      |    | in series|
    stim->|         |<--cmp--+---------+  fb  +------------+                |    +----------+
    ready<|         |        | tb_comp |<-----| tb_divider |----------------+
    sout< |         |<-+     +---------+      +------------+                |
    pass< |         |  |  vref ---^  ^ nbias                          electrode
    done< +---------+  |             |                                      |
             | sink_on  +- bias_ok - tb_bias <- en                          |
             +------------------------------> tb_sink <- istim ----------- elec

2. Ports
========

The macro is the SPICE subcircuit ``therapyboost`` with its ports in the
order of the table below.

.. list-table:: Ports
   :header-rows: 1
   :widths: 10 12 20 58

   * - Port
     - Direction
     - Level
     - Function
   * - vdd
     - supply
     - 1.62 to 1.98 V
     - the only supply
   * - vss
     - ground
     - 0 V
     - ground and substrate
   * - en
     - input
     - 1.8 V logic
     - high runs bias, comparator and pump, low resets the logic. The
       logic has no power-on reset, so en must be held low while vdd
       rises.
   * - clk
     - input
     - 1.8 V logic
     - 10 MHz clock
   * - vref
     - input
     - 1.20 V
     - reference, gate load only
   * - istim
     - input
     - 10 uA into the pin
     - sink reference current, mirrored x10
   * - stim
     - input
     - 1.8 V logic
     - a rising edge while ready starts a pulse, which lasts while stim is
       high
   * - test
     - input
     - 1.8 V logic
     - production test mode, captured at enable
   * - vhv
     - output
     - 6.0 V
     - regulated rail, the electrode's return
   * - elec
     - output
     - 0.8 to 6.6 V
     - sink output to the electrode
   * - ready
     - output
     - 1.8 V logic
     - the rail has reached its trip since en rose
   * - sout
     - output
     - 1.8 V logic
     - serial count, MSB first
   * - pass
     - output
     - 1.8 V logic
     - production test passed (count below 255)
   * - done
     - output
     - 1.8 V logic
     - production test ended

3. Operation
============

3.1 Regulation
--------------

With en high and the clock running, the bias starts and raises bias_ok.
The logic releases the pump two clock cycles after both en and bias_ok are
high, and the pump then runs under the comparator's control from its first
cycle, so a rail still charged from an earlier run is not pumped past its
trip. When the rail reaches the rising trip, cmp goes high and the clock
gate closes at the next low clock phase. It reopens when the rail falls
below the falling trip, about 60 mV lower at the rail. The pump therefore
runs in bursts, and the ripple is the hysteresis plus the overshoot of one
gate latency. Above about 0.5 mA of load at ss the rail leaves regulation,
and it recovers when the load falls.

3.2 Stimulation
---------------

ready rises at the first trip after en. A pulse starts on a rising edge of
stim while ready is high, and the sink then draws ten times the istim
current from elec for as long as stim stays high. A stim that is already
high when ready rises is ignored until its next rising edge, so a pulse is
delivered whole or not at all. en falling during a pulse ends it. When stim
falls the electrode's double layer relaxes through its own 50 kOhm.

3.3 Enable
----------

With en low, ph is held low and phb high, the bias and comparator are off,
the logic is held in reset and the sink is off. tb_discharge then empties
the three stage outputs and the rail through gated res_high_po legs with
equal time constants (about 15 us at tt), so no pump device is left with
more than 2.6 V across its gate. A g5v0d10v5 switch pair holds elec to the
falling rail, so the electrode's return is emptied too and elec stays above
0 V with the double layer still charged after a pulse. Every stage output,
the rail, its mid plate and elec are under 0.5 V within 35 to 51 us at the
locked corners and within 58 us at the slowest crossing. The stage-1 flying
node fly1_b is left near vdd plus a PMOS threshold (2.3 V). While en is
high each leg leaks at most 3.3 nA at 6.6 V and ff.

3.4 Production test
-------------------

With test high at enable, the sequencer counts clock cycles from the
synchronised rising edge of en and saturates at 255. A comparator trip is
accepted from the second clock after the pump's release. done rises at the
first accepted trip or at 255, and pass is high only for a trip accepted
below 255. A trip already present at the first accepted sample means that
the rail was charged before the test, so the test ends there with pass
low. After done the count is shifted out on sout, MSB first, one bit on
each rising clock edge, and the tester samples it on falling edges. sout
holds the LSB afterwards. en must have been low for at least 100 us (the
discharge time) before a test. This holds at power-up too. With en rising
together with vdd, the count, done and pass start undefined, and pass can
read high on a part whose bias never started. A healthy part reads 30 to
130 at 100 uA. The count is the number of rising clock edges from en to the
edge that raises done, less four.
test is captured once at enable, so a change of test while en is high
waits for the next enable.

4. Electrical characteristics
=============================

The table below gives every row of the specification and the project's
own rows, least to greatest over the three locked corners, with the corner
of the worst figure. tt is 1.8 V and 27 C, ss is 1.62 V and 0 C with
resistors and capacitors high, and ff is 1.98 V and 85 C with resistors and
capacitors low. Source marks each figure as extracted (every analog block
from its layout extraction, tb_ctrl from its gate netlist), model (the
real-number model with its parameters from block runs) or logic (the RTL,
its gate netlist and its routed flow). The run is ``make check``
(``signoff run signoff/therapyboost.toml``) of the CI run of commit
fb1c681.

.. list-table:: Electrical characteristics
   :header-rows: 1
   :widths: 16 34 20 16 14

   * - Row
     - Parameter
     - Figure
     - Limit
     - Source
   * - main_typical
     - charge of one 20 us full-scale pulse, typical corner, mean +/- 3 sigma of 10 mismatch samples
     - 1.9897 to 2.0104 nC (worst at tt, 3sigma of 10 samples)
     - at least 1.94, at most 2.06 nC
     - extracted
   * - main_corners
     - charge of one 20 us full-scale pulse, every corner
     - 1.9995 to 2.0005 nC (worst at ff)
     - at least 1.94, at most 2.06 nC
     - extracted
   * - rail_min
     - lowest rail in regulation, 0 and 100 uA load
     - 5.9191 to 5.9558 V (worst at ff iload=0.0001)
     - at least 5.7 V
     - extracted
   * - rail_max
     - highest rail in regulation, 0 and 100 uA load
     - 6.0415 to 6.1141 V (worst at ff iload=0)
     - at most 6.6 V
     - extracted
   * - ripple
     - rail ripple peak to peak at 100 uA
     - 111.88 to 147.19 mV (worst at ff iload=0.0001)
     - at most 400 mV
     - extracted
   * - efficiency
     - rail power over all supply power at 100 uA
     - 50.099 to 64.996 % (worst at ff iload=0.0001)
     - at least 35 %
     - extracted
   * - supply_current
     - all supply current at 100 uA load
     - 0.56142 mA (worst at tt iload=0.0001)
     - at most 1.2 mA
     - extracted
   * - startup
     - time from enable until the rail reaches 5.7 V at 100 uA
     - 4.7019 to 10.458 us (worst at ss)
     - at most 20 us
     - extracted
   * - trip_mismatch
     - rising trip referred to the rail, 20 mismatch samples, slow corner at 1.62 V, 0 and 85 C
     - 5.9942 to 6.0244 V (worst at ss temp=85 vdd=1.62 sample 7)
     - at least 5.85, at most 6.15 V
     - extracted
   * - sink_flatness
     - full-scale sink current change as its output swings from 0.8 to 5.5 V
     - 0.11184 to 0.31205 % (worst at ss)
     - at most 2 %
     - extracted
   * - bias_startup
     - self-biased reference: enable to 90% of its final current, from the zero-current state
     - 0.066798 to 0.10961 us (worst at ss)
     - at most 5 us
     - extracted
   * - test_pass
     - production test on transistors at 100 uA raises PASS (1 = high)
     - 1 (worst at tt)
     - at least 1, at most 1
     - extracted
   * - model_agreement
     - model against transistors: time from enable to first trip at 100 uA, error magnitude
     - 0.15307 to 1.5448 % (worst at ss)
     - at most 10 %
     - model
   * - model_fail_1ma
     - the model's production test with a 1 mA load shows FAIL (0 = low)
     - 0 (worst at tt)
     - at least 0, at most 0
     - model
   * - logic_bench
     - failures of the self-checking logic bench and of the reset test that fails on any unknown output
     - 0 (worst at tt)
     - at least 0, at most 0
     - logic
   * - flow_violations
     - routing, DRC and antenna violations of the logic after the kit's stock OpenROAD flow
     - 0 (worst at tt)
     - at least 0, at most 0
     - logic
   * - flow_setup_slack
     - worst setup slack of the routed logic, slow and fast corners, 5% derate
     - 0.5977 ns (worst at tt)
     - at least 0 ns
     - logic
   * - flow_hold_slack
     - worst hold slack of the routed logic, slow and fast corners, 5% derate
     - 0.2026 ns (worst at tt)
     - at least 0 ns
     - logic
   * - efficiency_stretch
     - efficiency at 100 uA, typical corner (stretch)
     - 59.23 % (worst at tt iload=0.0001)
     - at least 45 %
     - extracted
   * - regulation_150ua_min_stretch
     - lowest rail at 150 uA and 1.62 V (stretch)
     - 5.9093 to 5.9202 V (worst at ff iload=0.00015 vdd=1.62)
     - at least 5.7 V
     - extracted
   * - regulation_150ua_max_stretch
     - highest rail at 150 uA and 1.62 V (stretch)
     - 6.0459 to 6.0607 V (worst at ff iload=0.00015 vdd=1.62)
     - at most 6.6 V
     - extracted
   * - sink_ratio_sigma
     - sigma of the sink's 1:10 ratio error over 40 mismatch samples
     - 0.23863 % (worst at tt, sigma of 40 samples)
     - at most 0.4 %
     - extracted
   * - istim_headroom
     - vdd less the istim pin with the sink on, room for the current DAC
     - 0.91886 to 1.3443 V (worst at ss)
     - at least 0.5 V
     - extracted
   * - model_trip
     - rising trip of the real-number model, from the front-end block run
     - 6.0068 to 6.0083 V (worst at ff)
     - at least 5.85, at most 6.15 V
     - model
   * - discharge_time
     - en low to the last of pump1 to pump3, vhv, elec and the rail capacitor's mid plate within 0.5 V of ground
     - 30.364 to 53.464 us (worst at ss voc=1)
     - at most 100 us
     - extracted
   * - discharge_time_pulse
     - discharge time with en dropped during and just after a full pulse
     - 30.064 to 47.918 us (worst at ss pulse=1)
     - at most 100 us
     - extracted
   * - discharge_leakage
     - largest leakage of a discharge leg or the electrode switch, en high, legs at 6.6 V
     - 0.05042 to 3.3868 nA (worst at ff voc=0)
     - at most 10 nA
     - extracted
   * - discharge_peak
     - peak current of any discharge leg
     - 0.19302 to 0.3898 mA (worst at ff voc=1)
     - at most 1 mA
     - extracted
   * - discharge_gate
     - largest gate to source or drain voltage of a pump stage device after en falls
     - 2.2834 to 2.3333 V (worst at tt voc=1)
     - at most 5 V
     - extracted
   * - discharge_drain_bias
     - largest forward bias of a pump drain or source junction after en falls
     - 0.027131 to 0.14773 V (worst at ff voc=0)
     - at most 0.4 V
     - extracted
   * - discharge_well_bias
     - largest forward bias of a pump well to its deep n-well after en falls
     - 3.6798e-05 to 0.00025704 V (worst at ss voc=0)
     - at most 0.4 V
     - extracted
   * - discharge_elec_min
     - lowest elec after en falls during or just after a full pulse
     - 0.0015513 to 0.02068 V (worst at ff pulse=2)
     - at least -0.3 V
     - extracted

5. Further characteristics
==========================

The figures below are printed by the same benches and are not rows of the
specification.

.. list-table:: Further characteristics
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter
     - Figure
     - Source, run
   * - Stage 4 flying MIM, largest voltage in start-up and in regulation (kit model range 5.0 V)
     - start-up 4.98 V tt, 4.95 V ss, 4.99 V ff; regulation up to 5.003 V (ff, no load)
     - extracted (every block), startup and reg of the CI run of fb1c681
   * - Sink 1% compliance point (current 1% below its value at 3 V)
     - 0.24 V tt, 0.23 V ss, 0.27 V ff
     - extracted, sink curve of the CI run of fb1c681 (the schematic gave
       the same figures)
   * - Charge of one pulse over 100 mismatch samples at tt
     - 1.987 to 2.015 nC, sigma 0.23%
     - extracted core, ``make pulse100`` (doc/runs/pulse100.txt), run before
       the sequencer was added
   * - Rising trip over 20 mismatch samples, ss, 1.62 V, 0 and 85 C
     - 5.994 to 6.024 V
     - extracted, trip (trip_mismatch row of the CI run of fb1c681)
   * - Production test count at 100 uA
     - 70 tt, 112 ss, 49 ff, pass high
     - extracted (every block), startup of the ``--release`` run at fb1c681
   * - 1 mA load, model
     - pass low, rail settles at 0.13 V tt, 0.08 V ss, 0.20 V ff
     - model, model bench of the ``--release`` run at fb1c681
   * - Pump current with the rail held at 3 V
     - 0.69 mA tt, 0.50 mA ss, 0.86 mA ff
     - extracted (every block), model bench block run of the ``--release``
       run at fb1c681
   * - Pump current into a clamp from 3.0 to 5.0 V
     - 0.706 to 0.691 mA tt, 0.521 to 0.508 mA ss, 0.880 to 0.854 mA ff
     - extracted core, ``make clamp`` (doc/runs/clamp.txt)
   * - 300 Hz train, lowest rail and recovery after each of 5 pulses
     - 5.91 V, 0 us (the rail never leaves regulation)
     - model, ``make train``
   * - Junction forward bias at the first edges after enable (budget 0.4 V)
     - drains up to 1.07 V, wells to deep n-well up to 0.86 V
     - extracted (every block), startup of the CI run of fb1c681; open in
       signoff/pending
   * - Stage-1 p-well above its deep n-well at rest, en low (budget 0.4 V)
     - 0.49 V tt, 0.67 V ss, 0.20 V ff
     - extracted (every block), initial operating point of the same
       startup runs; open in signoff/pending
   * - Junction current at start-up, largest flying-node junction and all switch junctions
     - peak 5.3 mA tt, 3.3 mA ss, 6.5 mA ff; charge 5.0 pC tt, 0.36 pC ss, 14.1 pC ff
     - extracted (every block), ``make junctions`` at fb1c681
       (doc/runs/junctions.txt)
   * - Guard-ring current at start-up, upper bound from the kit's PNP gain
     - 5.0 mA tt, 3.2 mA ss, 9.6 mA ff
     - extracted (every block), ``make junctions`` at fb1c681 (estimate)

The 1 mA figure differs from the 4.4 V of a linear Voc - 1 mA x Rout pump,
because the pump's current saturates below 5 V. Each transfer ends where the
two flying nodes of a stage are one switch threshold apart, so the packet,
and with it the current, no longer grows as the rail falls (design failure
note "Pump current limit below the regulated rail"). pass is low either way.

6. Typical curves
=================

Each curve is drawn by ``make plots`` (scripts/plot_curves.tcl) from the
run folders of ``make check`` of the CI run of commit fb1c681, with every
analog block from its layout extraction, except the 300 Hz train, which
``make train`` draws from the model bench at tt (model/train.gp), and the
pump current, which ``make clamp`` draws (scripts/plot_clamp.tcl).

.. figure:: curve_startup.png

   Rail from enable at 100 uA at each corner (startup, extracted).

.. figure:: curve_ripple.png

   Rail in regulation at 100 uA (reg, extracted).

.. figure:: curve_pulse.png

   Rail, electrode voltage and electrode current of one 20 us full-scale
   pulse at tt (pulse, extracted).

.. figure:: curve_sink.png

   Sink current against output voltage at each corner (sink, extracted).

.. figure:: curve_model.png

   Rail from enable at 100 uA at tt, transistors against the model (model
   bench; the transistor run stops at the first trip).

.. figure:: curve_clamp.png

   Pump core current into a clamp from 3.0 to 6.0 V at each corner
   (pump_clamp, extracted core, ``make clamp``, doc/runs/clamp.txt).

.. figure:: train.png

   Rail and electrode over a 300 Hz train of 20 us, 100 uA pulses at tt
   (model, ``make train``, doc/runs/train.txt).

7. Layout
=========

Every analog block is drawn by its own script in layout/ and signed off
alone by its configuration in signoff/ (DRC with the kit's KLayout deck and
Magic's full rules, LVS, extraction and one row on the block's extraction
at tt, ss and ff). The whole macro is simulated with every block from its
extraction. The logic and the top are not drawn yet. The table below
gives each block's outline and its row (``signoff run signoff/<block>.toml`` in the CI run of commit 81b605d,
extracted).

.. list-table:: Drawn blocks
   :header-rows: 1
   :widths: 14 14 32 12 28

   * - Block
     - Outline (um)
     - Row
     - Limit
     - tt / ss / ff
   * - tb_pump_core
     - 322 x 803
     - current into a 6.0 V rail clamp
     - at least 0.2 mA
     - 0.598 / 0.450 / 0.698
   * - tb_railcap
     - 777 x 785
     - capacitance from vhv to vss
     - at least 450 pF
     - 521 / 582 / 463
   * - tb_divider
     - 104 x 690
     - error of fb/vhv against 1/5 at 6.0 V (no mismatch)
     - at most 0.2 %
     - 7e-10 / 6e-10 / 2e-10
   * - tb_comp
     - 50 x 37
     - delay at 10 mV overdrive
     - at most 40 ns
     - 29.9 / 28.7 / 38.3
   * - tb_bias
     - 133 x 124
     - en high to bias_ok high
     - at most 2 us
     - 0.193 / 0.275 / 0.152
   * - tb_sink
     - 317 x 117
     - sink current change from 0.8 to 5.5 V
     - at most 1 %
     - 0.203 / 0.312 / 0.112
   * - tb_discharge
     - 75 x 128
     - en low to every node under 0.5 V, block alone
     - at most 100 us
     - 59.4 / 76.3 / 48.5

The outlines add up to 1.004 mm2 before the logic and the top's straps,
against a budget of 1 mm2 for the macro. The rail capacitor takes
0.609 mm2 of it.

.. figure:: blocks_layout.png

   The drawn blocks at one scale: pump core, rail capacitor, divider,
   comparator, bias, sink and discharge (``make png``).

.. figure:: tb_pump_core_layout.png

   tb_pump_core layout (``make png``).
