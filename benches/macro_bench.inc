* ----------------------------------------------------------------------------
* macro_bench.inc   supply, clock, reference, istim and output loads
* ----------------------------------------------------------------------------
.include ../spice/therapyboost.spice

* ============================================================================
* Supply and inputs
* ============================================================================
* Each deck drives en_src, stim_src and test_src itself.
vvdd     vdd       0         {vdd}
vclk     clk_src   0         pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk     clk_src   clk       1k
ren      en_src    en        1k
rstim    stim_src  stim      1k
rtest    test_src  test      1k
vvref    vref_src  0         1.2
rvref    vref_src  vref      10k

* Current DAC output: 10 uA with 100 MOhm
iistim   0         istim     10u
rshunt   istim     0         100meg

* ============================================================================
* Macro and output loads
* ============================================================================
xdut     vdd 0 en clk vref istim stim test vhv elec ready sout pass done therapyboost
cready   ready     0         5f
csout    sout      0         5f
cpass    pass      0         5f
cdone    done      0         5f
