loop_bhv: behavioural kaoli loop at 3.2 GHz from a 200 MHz reference, N = 16

* needs ring_bhv.osdi, cp_bhv.osdi and edge_watch.osdi (built from model/*.va), loaded by
* osdi lines in .spiceinit
* prints nothing itself: model/lockfig.py reads loop_bhv.dat
* 40 reference cycles; tstop={1000*tref} shows the tracking loop settling

.param fref=200e6 tref={1/fref} tout={tref/16}
.param error=50p tstop={40*tref}
.param vstart=1.2565

* a locked ring has o1 rising through zero at the pulse centre, which comes 241.85 ps after
* the reference edge starts (a run with the pump off); the ring starts there at 4 tout, so the
* reference below leads it by error. vstart puts f_free at 3.2014 GHz (+0.044 %), band 20.
.param tfirst={4*tout-241.85p-error}

.include ../circuits/filter.spice
.include ../model/ring_bhv.spice
.include ../model/pulsegen_bhv.spice
.include ../model/refbuf_bhv.spice
.include ../model/refdelay_bhv.spice
.include ../model/cml_div2_bhv.spice
.include ../model/cml2cmos_bhv.spice
.include ../model/tspc_div4_bhv.spice
.include ../model/pfd_bhv.spice
.include ../model/cp_bhv.spice
.include ../model/sampler_bhv.spice

* supplies
vvdd vdd 0 {vdd}
vvlogic vlogic 0 {vlogic}
vvss vss 0 0

* reference, 100 ps edges behind 50 ohm
vref ref_source vss pulse(0 {vlogic} {tfirst} 100p 100p {tref/2-100p} {tref})
rref ref_source ref 50

* codes through kit buffers: band 20, icp 15 (46 uA), trim 128, preset released, pump and injection on
vcode_high code_high_in vss {vlogic}
vcode_low code_low_in vss 0
xcode_high high code_high_in vlogic vss sg13g2_buf_1
xcode_low low code_low_in vlogic vss sg13g2_buf_1

* bias feeds: 17.0 kohm rppd (65.9 um x 1 um in the kit model), 100 uA into a 0.8 V bias input
xbias_ring vdd ib_ring vss rppd w=1u l=65.9u
xbias_pulse vdd ib_pulse vss rppd w=1u l=65.9u
xbias_div1 vdd ib_div1 vss rppd w=1u l=65.9u
xbias_div2 vdd ib_div2 vss rppd w=1u l=65.9u
xbias_c2c vdd ib_c2c vss rppd w=1u l=65.9u
xbias_cp vdd ib_cp vss rppd w=1u l=65.9u
xbias_sampler vdd ib_sampler vss rppd w=1u l=65.9u
xbias_free vdd ib_free vss rppd w=1u l=65.9u

* loop
xrefbuf vlogic vss ref ref_buf refbuf_bhv
xpulse vdd vlogic vss ib_pulse ref_buf high low low high low high vctrl inj_p inj_n clk_sp clk_sn
+ pulsegen_bhv
xring vdd vlogic vss ib_ring vctrl low low high low high inj_p inj_n o1p o1n o2p o2n o3p o3n
+ ring_bhv
xsampler vdd vlogic vss ib_sampler clk_sp clk_sn o1p o1n early sampler_bhv
xdiv1 vdd vss ib_div1 o3p o3n d1p d1n cml_div2_bhv state=0
xdiv2 vdd vss ib_div2 d1p d1n d2p d2n cml_div2_bhv state=0
xc2c vdd vlogic vss ib_c2c d2p d2n d4 cml2cmos_bhv
xdiv4 vlogic vss d4 high div tspc_div4_bhv state=0
* refdelay at its middle code, 128, centres the pfd on the injection (a run with the pump off and no
* error); the product's centring loop does this with the trim
xrefdelay vlogic vss ref_buf low low low low low low low high ref_d refdelay_bhv delay=429.13p
xpfd vlogic vss ref_d div low up dn slip pfd_bhv
xcp vdd vlogic vss ib_cp up dn high high high high high low low low vctrl cp_bhv

xfilter vctrl vss filter

* stand-ins for inputs not yet drawn: output buffer and logic
co2p o2p vss 15f
co2n o2n vss 15f
cdiv_logic div vss 3f
cslip slip vss 3f
cearly early vss 3f

* free-running replica on the same vctrl and band, injection off: measures f_free
xfree vdd vlogic vss ib_free vctrl low low high low high vss vdd f1p f1n f2p f2n f3p f3n ring_bhv
cf1p f1p vss 10f
cf1n f1n vss 10f
cf2p f2p vss 15f
cf2n f2n vss 15f
cf3p f3p vss 20f
cf3n f3n vss 20f

.ic v(vctrl)={vstart} v(xfilter.zero)={vstart}
* minbreak: the ring's and refbuf's step bounds can land a step a hair short of a
* breakpoint, and the remainder then falls under the smallest step
.options method=trap minbreak=5e-14
.tran {tout/50} {tstop} 0 {tout/50}

.control
save ref_d div vctrl f3p f3n slip up dn
run
set wr_singlescale
set wr_vecnames
wrdata loop_bhv.dat ref_d div vctrl f3p f3n slip
.endc
.end
