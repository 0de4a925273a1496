refdelay bench: delay from ref_buf to ref_d at all 256 trim codes, one rising edge each, codes through kit drivers
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0 b7=0
.csparam vl={vlogic}
vs vlogic 0 {vlogic}
vsd vlogic_rd 0 {vlogic}  ; refdelay's own supply, for its current
vss vss 0 0
vref src 0 pulse(0 {vlogic} 10p 250p 250p 2.25n 5n)  ; 200 MHz, 200 ps edges behind 50 ohm
rsrc src ref 50
xrb vlogic vss ref ref_buf refbuf  ; the real driver of ref_buf
xpg1 pg1 ref_buf vlogic vlogic vss sg13g2_nand2_1  ; the pulse generator's ref_buf pin: its two nand2 inputs
xpg2 pg2 ref_buf vlogic vlogic vss sg13g2_nand2_1  ; (xnstart, xnline in circuits/pulsegen.spice)
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
vc6 c6 0 0
vc7 c7 0 0
xb0 trim0 c0 vlogic vss sg13g2_buf_1
xb1 trim1 c1 vlogic vss sg13g2_buf_1
xb2 trim2 c2 vlogic vss sg13g2_buf_1
xb3 trim3 c3 vlogic vss sg13g2_buf_1
xb4 trim4 c4 vlogic vss sg13g2_buf_1
xb5 trim5 c5 vlogic vss sg13g2_buf_1
xb6 trim6 c6 vlogic vss sg13g2_buf_1
xb7 trim7 c7 vlogic vss sg13g2_buf_1
xdut vlogic_rd vss ref_buf trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 ref_d refdelay
* the pfd's gates on ref_d, its only load (xmu2, xmu5, xsu2, xsu6 in circuits/pfd.spice), as gate loads
xl1 vss ref_d vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xl2 vlogic ref_d vlogic vlogic sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xl3 vss ref_d vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl4 vlogic ref_d vlogic vlogic sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
* operating points: plain newton diverges here for its 100 iterations, so each run goes straight to gmin stepping (~57)
.option noopiter
.tran 15p 1.8n 0 15p
.control
* one short run a code, every run on the same 15 ps grid and stop time: the code sources are altered,
* the first ref_buf edge is timed; a first run at code 255 sets the stop time 50 ps after its edge
let mid = 0.5*$&vl
let k = 0
while k < 8
  alter vc$&k dc = $&vl
  let k = k + 1
end
run
meas tran tedge when v(ref_d)=$&mid rise=1 > /dev/null
let stop = tedge + 50e-12
set tstop = "$&stop"
destroy all
let dly = vector(256)
let n = 0
while n < 256
  let rem = n
  let k = 0
  while k < 8
    let bit = rem - 2*floor(rem/2)
    let vb = bit*$&vl
    alter vc$&k dc = $&vb
    let rem = floor(rem/2)
    let k = k + 1
  end
  tran 15p $tstop 0 15p
  meas tran d trig v(ref_buf) val=$&mid rise=1 targ v(ref_d) val=$&mid rise=1 > /dev/null
  let dly[n] = d*1e12
  destroy all
  let n = n + 1
end
let step = dly[1,255] - dly[0,254]
let delay_nom_ps = dly[128]
let delay_code0_ps = dly[0]
let delay_code255_ps = dly[255]
let trim_step_max_ps = vecmax(step)
let trim_step_min_ps = vecmin(step)
let trim_range_neg_ps = dly[128] - dly[0]
let trim_range_pos_ps = dly[255] - dly[128]
echo "delay_nom_ps = $&delay_nom_ps"
echo "delay_code0_ps = $&delay_code0_ps"
echo "delay_code255_ps = $&delay_code255_ps"
echo "trim_step_max_ps = $&trim_step_max_ps"
echo "trim_step_min_ps = $&trim_step_min_ps"
echo "trim_range_neg_ps = $&trim_range_neg_ps"
echo "trim_range_pos_ps = $&trim_range_pos_ps"
* current at code 128 over one full reference period
alter vc7 dc = $&vl
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = 0
alter vc6 dc = 0
tran 15p 11n 0 15p
meas tran iavg avg i(vsd) from=5.1n to=10.1n > /dev/null
let idd_ma = -iavg*1e3
echo "idd_ma = $&idd_ma"
.endc
.end
