* sampler_bhv: behavioural sampler of the injected stage (stand-in for circuits/sampler.spice)
* ports vdd vlogic vss ibias clk_sp clk_sn ip in early
* early is high when ip - in > 0 at the rising clk_s, so the ring leads the injection
.subckt sampler_bhv vdd vlogic vss ibias clk_sp clk_sn ip in early delay=50p edge=2p
rbias ibias vss 8k                 ; bias input stand-in, 0.8 V at 100 uA
cip ip vss 5f                      ; input load of the transistor sampler, estimate
cin in vss 5f

asense [ip clk_sp] [sign clock] cml_sense
aflop sign clock null null e eb decide
aout [e] [early] cmos_drive

.model cml_sense adc_bridge(in_low={vdd-0.15} in_high={vdd-0.15} rise_delay=0.1e-12 fall_delay=0.1e-12)
.model decide d_dff(clk_delay={delay} set_delay=1e-12 reset_delay=1e-12 rise_delay=0.1e-12
+ fall_delay=0.1e-12 ic=0)
* 2 ps edges, so the next adc_bridge fires at the ramp's breakpoint rather than a step late
.model cmos_drive dac_bridge(out_low=0 out_high={vlogic} out_undef={vlogic/2}
+ t_rise={edge} t_fall={edge})
.ends sampler_bhv
