* pfd_bhv: behavioural tri-state pfd with reset delay and slip flag (stand-in for circuits/pfd.spice)
* ports vlogic vss ref_d div slip_clr up dn slip; 1.2 V cmos in and out
* slip is sticky: set when up or dn alone stays high longer than tslip, cleared by slip_clr
* treset 620p: pulses of delay + treset + delay ~700 ps, as circuits/pfd.spice at tt (pfd bench reset_delay_ps 697)
.subckt pfd_bhv vlogic vss ref_d div slip_clr up dn slip delay=40p treset=620p tslip=78p edge=2p
cref ref_d vss 3f                  ; input load of a kit flip-flop clock, estimate
cdiv div vss 3f

asense [ref_d div slip_clr] [reference divided clear] cmos_sense
ahigh high tie

* up and down flops, reset together after treset
aup high reference null reset u ub edge_flop
adn high divided null reset d db edge_flop
aboth [u d] reset reset_delay

* slip detector
aup_only [u ~d] ou only
adn_only [d ~u] od only
aup_late ou oul slip_delay
adn_late od odl slip_delay
aup_long [ou oul] lu only
adn_long [od odl] ld only
aany [lu ld] long any
aflag high long null clear flag flag_b edge_flop

aout [u d flag] [up dn slip] cmos_drive

.model cmos_sense adc_bridge(in_low={vlogic/2} in_high={vlogic/2} rise_delay=0.1e-12 fall_delay=0.1e-12)
.model tie d_pullup(load=1e-15)
.model edge_flop d_dff(clk_delay={delay} set_delay={delay} reset_delay={delay} rise_delay=0.1e-12
+ fall_delay=0.1e-12 ic=0)
.model reset_delay d_and(rise_delay={treset} fall_delay={treset})
.model only d_and(rise_delay=1e-12 fall_delay=1e-12)
.model slip_delay d_buffer(rise_delay={tslip} fall_delay={tslip})
.model any d_or(rise_delay=1e-12 fall_delay=1e-12)
* 2 ps edges, so the next adc_bridge fires at the ramp's breakpoint rather than a step late
.model cmos_drive dac_bridge(out_low=0 out_high={vlogic} out_undef={vlogic/2}
+ t_rise={edge} t_fall={edge})
.ends pfd_bhv
