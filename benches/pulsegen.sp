pulsegen bench: pulse width by band, delay, sampling clock against the pulse centre, supply current
* the reference drives the real refbuf through 50 ohm; band bits and inj_en come through kit buffers;
* inj_p/inj_n load the real ring's injector, clk_s loads the real sampler
* width target 1/(2 f) with f = 1.8 GHz x (4.3/1.8)^(band/31): 278, 210, 177, 154, 116 ps at bands 0, 10, 16, 21, 31
vdd vdd 0 {vdd}
vdd_load vdd_load 0 {vdd}
vlogic vlogic 0 {vlogic}
vss vss 0 0

* reference, 200 MHz
vref ref_src 0 pulse(0 {vlogic} 1n 40p 40p 2.46n 5n)
rref ref_src ref 50
xrefbuf vlogic vss ref ref_buf refbuf

* codes
ven en_src 0 {vlogic}
xben inj_en en_src vlogic vss sg13g2_buf_1
.param band=21
vb0 b0 0 {vlogic*(floor(band/1)%2)}
vb1 b1 0 {vlogic*(floor(band/2)%2)}
vb2 b2 0 {vlogic*(floor(band/4)%2)}
vb3 b3 0 {vlogic*(floor(band/8)%2)}
vb4 b4 0 {vlogic*(floor(band/16)%2)}
xbb0 band0 b0 vlogic vss sg13g2_buf_1
xbb1 band1 b1 vlogic vss sg13g2_buf_1
xbb2 band2 b2 vlogic vss sg13g2_buf_1
xbb3 band3 b3 vlogic vss sg13g2_buf_1
xbb4 band4 b4 vlogic vss sg13g2_buf_1

* bias, 100 uA at typical
xrbias vdd ibias vss rppd w=1u l=61.5u

xdut vdd vlogic vss ibias ref_buf inj_en band0 band1 band2 band3 band4 inj_p inj_n clk_sp clk_sn pulsegen

* loads: the ring at mid control voltage, and the sampler watching a quiet stage 1
xrring vdd_load ibias_ring vss rppd w=1u l=61.5u
vctrl vctrl 0 1.1
xring vdd_load vlogic vss ibias_ring vctrl band0 band1 band2 band3 band4 inj_p inj_n
+ o1p o1n o2p o2n o3p o3n ring
xrsmp vdd_load ibias_smp vss rppd w=1u l=61.5u
xsmp vdd_load vlogic vss ibias_smp clk_sp clk_sn o1p o1n early sampler

.control
option method=trap
foreach code 0 10 16 21 31
  let b = $code
  alterparam band = $code
  reset
  tran 2p 8.6n
  let pulse = v(inj_p)-v(inj_n)
  let clock = v(clk_sp)-v(clk_sn)
  meas tran t_ref when v(ref_buf)=0.6 rise=2
  meas tran t_start when pulse=0 rise=1 from=6n
  meas tran t_end when pulse=0 fall=1 from=6n
  meas tran t_clock when clock=0 rise=1 from=6n
  meas tran i_vdd avg i(vdd) from=5.9n to=8.6n
  let width = (t_end-t_start)*1e12
  let centre = (t_start+t_end)/2
  let delay = (centre-t_ref)*1e12
  let offset = (t_clock-centre)*1e12
  let target = 1e3/(2*1.8*exp(ln(4.3/1.8)*b/31))
  let error = 100*(width/target-1)
  echo "width_b{$code}_ps = $&width"
  echo "width_error_b{$code}_pct = $&error"
  echo "clks_offset_b{$code}_ps = $&offset"
  if $code = 21
    echo "delay_ps = $&delay"
    echo "clks_offset_ps = $&offset"
    let idd = -1e3*i_vdd
    echo "idd_ma = $&idd"
  end
end

* injection off: no pulse, inj_n stays high
alter ven dc = 0
tran 2p 8.6n
let pulse = v(inj_p)-v(inj_n)
meas tran off_max max pulse from=5n to=8.6n
let off_mv = 1e3*off_max
echo "off_max_diff_mv = $&off_mv"
.endc
.end
