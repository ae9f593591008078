rail_cap
* ----------------------------------------------------------------------------
* rail_cap.sp   capacitance at vhv with the pump idle
* ----------------------------------------------------------------------------
.include ../benches/macro_bench.inc
.include ../spice/tb_control_gates.spice

* ============================================================================
* Inputs and rail
* ============================================================================
* The rail is held at 6.0 V with en high, as between bursts, and its idle
* current read at the operating point. Its capacitance is read from the
* current at 1 MHz with en low, where the pump's own stages, behind their
* idle switches, no longer add to it (they do at 10 kHz). A second operating
* point at 6.0 V with en low gives the discharge leg.
ven      en_src    0         {vdd}
vstim    stim_src  0         0
vtest    test_src  0         0
vrail    vhv       0         dc 6.0 ac 1

* ============================================================================
* Runs and figures
* ============================================================================
.control
op
let rail_idle_ua = -1e6*i(vrail)
echo "rail_idle_ua = $&rail_idle_ua"
set idle_value = "$&rail_idle_ua"

* The discharge legs conduct while en is low and would pull the stage
* outputs under a rail held at 6.0 V, which joins stage 4's flying capacitor
* to it, so the rail is held at 0 V instead.
alter ven dc = 0
alter vrail dc = 0
ac dec 2 10k 1meg
let rail_cap = -imag(i(vrail))/(2*pi*frequency)
let rail_pf          = 1e12*rail_cap[4]
let rail_10khz_pf    = 1e12*rail_cap[0]
echo "rail_pf = $&rail_pf"
echo "rail_10khz_pf = $&rail_10khz_pf"

* The discharge leg's resistance is the rail's extra current at 6.0 V with
* en low.
alter vrail dc = 6.0
op
let rail_disabled_ua  = -1e6*i(vrail)
let idle_ua           = $idle_value
let discharge_kohm    = 6.0e3/(rail_disabled_ua - idle_ua)
echo "rail_disabled_ua = $&rail_disabled_ua"
echo "discharge_kohm = $&discharge_kohm"
.endc
.end
