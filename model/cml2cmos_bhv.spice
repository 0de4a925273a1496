* cml2cmos_bhv: behavioural cml to 1.2 V cmos converter (stand-in for circuits/cml2cmos.spice)
* ports vdd vlogic vss ibias ip in out; out follows ip - in
.subckt cml2cmos_bhv vdd vlogic vss ibias ip in out delay=50p edge=2p
rbias ibias vss 8k                 ; bias input stand-in, 0.8 V at 100 uA
cip ip vss 10f                     ; input load of the transistor converter, estimate
cin in vss 10f

asense [ip] [x] cml_sense
abuffer x y convert
aout [y] [out] cmos_drive

.model cml_sense adc_bridge(in_low={vdd-0.15} in_high={vdd-0.15} rise_delay=0.1e-12 fall_delay=0.1e-12)
.model convert d_buffer(rise_delay={delay} fall_delay={delay})
* 2 ps edges, so the next adc_bridge fires at the ramp's breakpoint rather than a step late
.model cmos_drive dac_bridge(out_low=0 out_high={vlogic} out_undef={vlogic/2}
+ t_rise={edge} t_fall={edge})
.ends cml2cmos_bhv
