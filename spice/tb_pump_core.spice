* ----------------------------------------------------------------------------
* tb_pump_core.spice   four pump stages with their clock driver
* ----------------------------------------------------------------------------

.subckt tb_pump_core vdd vss ckg vhv

* ============================================================================
* Clock driver
* ============================================================================
xdriver ckg ph phb vdd vss tb_clkdrv

* ============================================================================
* Stages
* ============================================================================
* Every deep n-well sits on the rail, the highest node of the core.
xstage1 vdd   pump1 ph phb vhv vss tb_pump_stage
xstage2 pump1 pump2 ph phb vhv vss tb_pump_stage
xstage3 pump2 pump3 ph phb vhv vss tb_pump_stage
xstage4 pump3 vhv   ph phb vhv vss tb_pump_stage

* ============================================================================
* Estimated wire loads
* ============================================================================
cwire1   pump1 vss 0.2p
cwire2   pump2 vss 0.2p
cwire3   pump3 vss 0.2p
cstrap   ph    vss 1.0p
cstrapb  phb   vss 1.0p

.ends tb_pump_core
