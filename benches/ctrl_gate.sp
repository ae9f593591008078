* ----------------------------------------------------------------------------
* ctrl_gate.sp   tb_ctrl cells: release, gate latency, ready, arming
* ----------------------------------------------------------------------------
vvdd     vdd       0         {vdd}
vclk     clk_src   0         pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk     clk_src   clk       1k
ven      en_src    0         pwl(0 0 300n 0 301n {vdd})
ren      en_src    en        1k
vbias    bias_src  0         pwl(0 0 1000n 0 1001n {vdd})
rbias    bias_src  bias_ok   1k
vcmp     cmp_src   0         pwl(0 0 2020n 0 2021n {vdd} 2520n {vdd} 2521n 0)
rcmp     cmp_src   cmp       1k
vstim    stim_src  0         pwl(0 0 1500n 0 1501n {vdd} 1800n {vdd} 1801n 0 3000n 0 3001n {vdd} 3500n {vdd} 3501n 0)
rstim    stim_src  stim      1k
vtest    test      0         0

xdut     clk en bias_ok cmp stim test ckg ready sink_on sout pass done vdd 0 tb_ctrl
cckg     ckg       0         40f
csink    sink_on   0         10f

.tran 0.2n 4u

.control
run
meas tran t_release when v(ckg)=0.9 rise=1
meas tran t_stop    when v(ckg)=0.9 fall=last  from=2000n to=2600n
meas tran t_resume  when v(ckg)=0.9 rise=1     from=2530n
meas tran t_ready   when v(ready)=0.9 rise=1
meas tran t_sink    when v(sink_on)=0.9 rise=1
meas tran t_sink_end when v(sink_on)=0.9 fall=1
let release_ns = t_release * 1e9
let stop_ns    = t_stop * 1e9
let resume_ns  = t_resume * 1e9
let ready_ns   = t_ready * 1e9
let sink_ns    = t_sink * 1e9
let sink_end_ns = t_sink_end * 1e9
print release_ns stop_ns resume_ns ready_ns sink_ns sink_end_ns
.endc
.end
