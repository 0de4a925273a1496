* pulsegen_bhv: behavioural injection pulse generator (stand-in for circuits/pulsegen.spice)
* ports vdd vlogic vss ibias ref_buf inj_en band0..band4 vctrl inj_p inj_n clk_sp clk_sn
* a cml pulse of the given width after each rising ref_buf edge while inj_en is high;
* clk_s rises at the pulse centre, the injection's effective instant
* the width is a parameter here: the band bits and vctrl are not read (vctrl only matches the
* transistor cell's port list, where it sets the replica stages' fine bias)
.subckt pulsegen_bhv vdd vlogic vss ibias ref_buf inj_en band0 band1 band2 band3 band4 vctrl
+ inj_p inj_n clk_sp clk_sn delay=60p width=156.25p edge=2p
rbias ibias vss 8k                 ; bias input stand-in, 0.8 V at 100 uA
cref ref_buf vss 5f                ; input load of the transistor pulse generator, estimate

asense [ref_buf inj_en] [reference enable] cmos_sense
astart reference start lead
astop start stop trail
acentre start centre half
apulse [start ~stop enable] pulse gate
ainvert_pulse pulse pulse_b invert
ainvert_centre centre centre_b invert
aout [pulse pulse_b centre centre_b] [inj_p inj_n clk_sp clk_sn] cml_drive

.model cmos_sense adc_bridge(in_low={vlogic/2} in_high={vlogic/2} rise_delay=0.1e-12 fall_delay=0.1e-12)
.model lead d_buffer(rise_delay={delay} fall_delay={delay})
.model trail d_buffer(rise_delay={width} fall_delay={width})
.model half d_buffer(rise_delay={width/2} fall_delay={width/2})
.model gate d_and(rise_delay=0.1e-12 fall_delay=0.1e-12)
.model invert d_inverter(rise_delay=0.1e-12 fall_delay=0.1e-12)
* 2 ps edges, so the next adc_bridge fires at the ramp's breakpoint rather than a step late
.model cml_drive dac_bridge(out_low={vdd-0.3} out_high={vdd} out_undef={vdd-0.15}
+ t_rise={edge} t_fall={edge})
.ends pulsegen_bhv
