* refbuf_bhv: behavioural 1.2 V reference buffer (stand-in for circuits/refbuf.spice)
* ports vlogic vss ref ref_buf; needs edge_watch.osdi from edge_watch.va
.subckt refbuf_bhv vlogic vss ref ref_buf delay=30p edge=2p
cref ref vss 5f                    ; input load of the transistor buffer, estimate
nwatch vlogic vss ref fine_steps   ; fine steps through the threshold

asense [ref] [x] cmos_sense
abuffer x y buffer
aout [y] [ref_buf] cmos_drive

.model cmos_sense adc_bridge(in_low={vlogic/2} in_high={vlogic/2} rise_delay=0.1e-12 fall_delay=0.1e-12)
.model fine_steps edge_watch window=0.1 tfine=0.25e-12
.model buffer d_buffer(rise_delay={delay} fall_delay={delay})
* 2 ps edges, so the next adc_bridge fires at the ramp's breakpoint rather than a step late
.model cmos_drive dac_bridge(out_low=0 out_high={vlogic} out_undef={vlogic/2}
+ t_rise={edge} t_fall={edge})
.ends refbuf_bhv
