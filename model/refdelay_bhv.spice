* refdelay_bhv: behavioural trimmed reference delay (stand-in for circuits/refdelay.spice)
* ports vlogic vss ref_buf trim0..trim7 ref_d; delay at trim 128, lsb a code
* eight binary-weighted steps, each passing its edge through a short or a long path
.subckt refdelay_bhv vlogic vss ref_buf trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 ref_d
+ delay=300p lsb=1p edge=2p
cref ref_buf vss 3f                ; input load of the transistor delay line, estimate

asense [ref_buf trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7] [x0 b0 b1 b2 b3 b4 b5 b6 b7] cmos_sense
afixed x0 y0 fixed
xstep0 y0 b0 y1 refdelay_step extra={lsb}
xstep1 y1 b1 y2 refdelay_step extra={2*lsb}
xstep2 y2 b2 y3 refdelay_step extra={4*lsb}
xstep3 y3 b3 y4 refdelay_step extra={8*lsb}
xstep4 y4 b4 y5 refdelay_step extra={16*lsb}
xstep5 y5 b5 y6 refdelay_step extra={32*lsb}
xstep6 y6 b6 y7 refdelay_step extra={64*lsb}
xstep7 y7 b7 y8 refdelay_step extra={128*lsb}
aout [y8] [ref_d] cmos_drive

* eight steps carry 1.2 ps each on their short path
.model fixed d_buffer(rise_delay={delay-128*lsb-9.6e-12} fall_delay={delay-128*lsb-9.6e-12})
.model cmos_sense adc_bridge(in_low={vlogic/2} in_high={vlogic/2} rise_delay=0.1e-12 fall_delay=0.1e-12)
* 2 ps edges, so the next adc_bridge fires at the ramp's breakpoint rather than a step late
.model cmos_drive dac_bridge(out_low=0 out_high={vlogic} out_undef={vlogic/2}
+ t_rise={edge} t_fall={edge})
.ends refdelay_bhv

.subckt refdelay_step in bit out extra=1p
ashort in short_out short
along in long_out long
ashort_pick [short_out ~bit] short_pass pick
along_pick [long_out bit] long_pass pick
amerge [short_pass long_pass] out merge
.model short d_buffer(rise_delay=1e-12 fall_delay=1e-12)
.model long d_buffer(rise_delay={1e-12+extra} fall_delay={1e-12+extra})
.model pick d_and(rise_delay=0.1e-12 fall_delay=0.1e-12)
.model merge d_or(rise_delay=0.1e-12 fall_delay=0.1e-12)
.ends refdelay_step
