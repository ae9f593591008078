* ----------------------------------------------------------------------------
* bench_load.inc   electronic load on the rail
* ----------------------------------------------------------------------------
* iload down to its 0.5 V compliance knee, then zero, through an ammeter.
vload    vhv       load      0
bload    load      0         i = {iload} * tanh(max(v(load), 0) / 0.15)
