* ----------------------------------------------------------------------------
* tb_pump_core.spice   four pump stages with their clock driver
* ----------------------------------------------------------------------------

.subckt tb_pump_core vdd vss ckg vhv pump1 pump2 pump3

* ============================================================================
* Clock driver
* ============================================================================
xdriver ckg ph phb vdd vss tb_clkdrv

* ============================================================================
* Stages
* ============================================================================
* Each stage holds its own deep n-well at the higher of its two n-wells.
* Flying nodes, wells and deep n-wells are nets here, so that presets and
* probes reach the extracted core by the same names.
*       in    out   ph phb dnw  vss fly_a  fly_b  pwell_a  pwell_b  nwell_a  nwell_b
xstage1 vdd   pump1 ph phb dnw1 vss fly1_a fly1_b pwell1_a pwell1_b nwell1_a nwell1_b tb_pump_stage
xstage2 pump1 pump2 ph phb dnw2 vss fly2_a fly2_b pwell2_a pwell2_b nwell2_a nwell2_b tb_pump_stage
xstage3 pump2 pump3 ph phb dnw3 vss fly3_a fly3_b pwell3_a pwell3_b nwell3_a nwell3_b tb_pump_stage
xstage4 pump3 vhv   ph phb dnw4 vss fly4_a fly4_b pwell4_a pwell4_b nwell4_a nwell4_b tb_pump_stage

.ends tb_pump_core
