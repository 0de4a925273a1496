* ring_bhv: behavioural injected ring, the law in ring_bhv.va (compiled to ring_bhv.osdi)
* ports as circuits/ring.spice; injection on stage 1, o3 to the divider
.subckt ring_bhv vdd vlogic vss ibias vctrl band0 band1 band2 band3 band4 inj_p inj_n
+ o1p o1n o2p o2n o3p o3n
+ fmin=1.8e9 fmax=4.3e9 kv=0.09 h=0.006 n=16 fc=3.2e9
n1 vdd vlogic vss ibias vctrl band0 band1 band2 band3 band4 inj_p inj_n o1p o1n o2p o2n o3p o3n
+ ring_law
.model ring_law ring_bhv fmin={fmin} fmax={fmax} kv={kv} h={h} n={n} fc={fc}
.ends ring_bhv
