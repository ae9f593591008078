* ----------------------------------------------------------------------------
* reenable.sp   enable dropped for 20 us on a regulated rail
* ----------------------------------------------------------------------------
.include ../spice/therapyboost.spice
.include macro_preset.inc

.param iload   = 0
.param en_up   = 0.3u
.param en_down = 10u
.param en_back = 30u

* ============================================================================
* Supply and inputs
* ============================================================================
vvdd     vdd       0         {vdd}
vclk     clk_src   0         pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk     clk_src   clk       1k
ven      en_src    0         pwl(0 0 {en_up} 0 {en_up+1n} {vdd} {en_down} {vdd} {en_down+1n} 0 {en_back} 0 {en_back+1n} {vdd})
ren      en_src    en        1k
vstim    stim_src  0         0
rstim    stim_src  stim      1k
vtest    test_src  0         0
rtest    test_src  test      1k
vvref    vref_src  0         1.2
rvref    vref_src  vref      10k
iistim   0         istim     10u
rshunt   istim     0         100meg

* ============================================================================
* Bench load
* ============================================================================
* An electronic load: iload down to its 0.5 V compliance knee, then zero.
vload    vhv       load      0
bload    load      0         i = {iload} * tanh(max(v(load), 0) / 0.15)

* ============================================================================
* Macro and output loads
* ============================================================================
xdut     vdd 0 en clk vref istim stim test vhv elec ready sout pass done therapyboost
cready   ready     0         5f
csout    sout      0         5f
cpass    pass      0         5f
cdone    done      0         5f

* The pump edges set the step, so a coarse print step is enough here.
.tran 5n 330u

.control
save v(vhv) v(en)
run

meas tran t_back      when v(en)=0.9 rise=2
meas tran rail_at_en  find v(vhv)    at=$&t_back
meas tran rail_peak_v max  v(vhv)    from=$&t_back to=330u
meas tran rail_low_v  min  v(vhv)    from=$&t_back to=330u
print rail_at_en rail_peak_v rail_low_v
.endc
.end
