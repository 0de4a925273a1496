* tspc_div4_bhv: behavioural 1.2 V divide-by-4 (stand-in for circuits/tspc_div4.spice)
* ports vlogic vss clk rst_n out; a two-flop johnson counter, out low while rst_n is low
* state (0 to 3) is the counter's position at time zero: 0 is just after out falls
.subckt tspc_div4_bhv vlogic vss clk rst_n out delay=60p edge=2p state=0
cclk clk vss 3f                    ; input load of the transistor divider, estimate

asense [clk rst_n] [clock run] cmos_sense
ainvert run reset reset_invert
afirst sb clock null reset f fb stage1
asecond f clock null reset s sb stage2
aout [s] [out] cmos_drive

.model cmos_sense adc_bridge(in_low={vlogic/2} in_high={vlogic/2} rise_delay=0.1e-12 fall_delay=0.1e-12)
.model reset_invert d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model stage1 d_dff(clk_delay={delay} set_delay=1e-12 reset_delay=1e-12 rise_delay=0.1e-12
+ fall_delay=0.1e-12 ic={(state==1 || state==2) ? 1 : 0})
.model stage2 d_dff(clk_delay={delay} set_delay=1e-12 reset_delay=1e-12 rise_delay=0.1e-12
+ fall_delay=0.1e-12 ic={(state==2 || state==3) ? 1 : 0})
* 2 ps edges, so the next adc_bridge fires at the ramp's breakpoint rather than a step late
.model cmos_drive dac_bridge(out_low=0 out_high={vlogic} out_undef={vlogic/2}
+ t_rise={edge} t_fall={edge})
.ends tspc_div4_bhv
