* ----------------------------------------------------------------------------
* discharge_watch.inc   leg replicas for current and leakage
* ----------------------------------------------------------------------------
* A leg's current depends only on its port voltages, so a replica driven by
* copies of the macro's nodes carries it exactly, with an ammeter in each
* port. Nothing here loads the macro.

* ============================================================================
* Replica following the run
* ============================================================================
ewatch_en    watch_en     0  en          0  1
ewatch_vhv   watch_vhv_s  0  vhv         0  1
ewatch_p1    watch_p1_s   0  xdut.pump1  0  1
ewatch_p2    watch_p2_s   0  xdut.pump2  0  1
ewatch_p3    watch_p3_s   0  xdut.pump3  0  1
ewatch_elec  watch_elec_s 0  elec        0  1
vwatch_vhv   watch_vhv_s  watch_vhv   0
vwatch_p1    watch_p1_s   watch_p1    0
vwatch_p2    watch_p2_s   watch_p2    0
vwatch_p3    watch_p3_s   watch_p3    0
vwatch_elec  watch_elec_s watch_elec  0
xwatch  watch_en watch_vhv watch_p1 watch_p2 watch_p3 watch_elec vdd 0 tb_discharge

* ============================================================================
* Replica enabled at the rail's upper limit
* ============================================================================
* Every leg stands at 6.6 V with en high, and elec at the sink's lowest
* output, 0.8 V, so the electrode switch holds the whole rail.
vleak_en    leak_en    0  {vdd}
vleak_vhv   leak_vhv   0  6.6
vleak_p1    leak_p1    0  6.6
vleak_p2    leak_p2    0  6.6
vleak_p3    leak_p3    0  6.6
vleak_elec  leak_elec  0  0.8
xleak   leak_en leak_vhv leak_p1 leak_p2 leak_p3 leak_elec vdd 0 tb_discharge
