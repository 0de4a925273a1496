* cml_div2_bhv: behavioural cml divide-by-2 (stand-in for circuits/cml_div2.spice)
* ports vdd vss ibias ip in op on; toggles when ip rises through the cml mid-level
* state sets the output at time zero, so a bench can align the divider chain
.subckt cml_div2_bhv vdd vss ibias ip in op on delay=30p edge=2p state=0
rbias ibias vss 8k                 ; bias input stand-in, 0.8 V at 100 uA
cip ip vss 10f                     ; input load of the transistor divider, estimate
cin in vss 10f

aclock [ip] [clock] cml_sense
atoggle qb clock null null q qb toggle
aout [q qb] [op on] cml_drive

.model cml_sense adc_bridge(in_low={vdd-0.15} in_high={vdd-0.15} rise_delay=0.1e-12 fall_delay=0.1e-12)
.model toggle d_dff(clk_delay={delay} set_delay=1e-12 reset_delay=1e-12 rise_delay=0.1e-12
+ fall_delay=0.1e-12 ic={state})
* 2 ps edges, so the next adc_bridge fires at the ramp's breakpoint rather than a step late
.model cml_drive dac_bridge(out_low={vdd-0.3} out_high={vdd} out_undef={vdd-0.15}
+ t_rise={edge} t_fall={edge})
.ends cml_div2_bhv
