* cml2cmos: npn13G2 preamplifier, ac-coupled into self-biased 1.2 V inverters
* ports: vdd vlogic vss ibias ip in out
* supply 2.5 V and 1.2 V; 0.8 mA at ibias = 100 uA
* bench: benches/cml2cmos.sp
.subckt cml2cmos vdd vlogic vss ibias ip in out

* bias
xqb ibias ibias eb vss npn13G2 Nx=1            ; reference diode at 100 uA
xrb eb vss vss rppd w=1u l=7.4u                 ; 2 k: 0.2 V at 100 uA
xqt tc ibias et vss npn13G2 Nx=2                ; preamplifier tail 0.2 mA, same density as the diode
xrt et vss vss rppd w=1u l=3.6u                 ; 1 k: 0.2 V at 0.2 mA
xrc ec tc vss rppd w=1u l=9.4u                  ; 2.5 k: drops 0.5 V to keep the tail under 1.6 V vce

* preamplifier, 400 mV a side
xq1 an ip ec vss npn13G2 Nx=1
xq2 ap in ec vss npn13G2 Nx=1
xrap vdd ap vss rppd w=1u l=7.4u                ; 2 k: 400 mV at 0.2 mA
xran vdd an vss rppd w=1u l=7.4u                ; 2 k

* coupling to the 1.2 V domain; the inverters see only vlogic
xccp ap gp cap_cmim w=10u l=10u                 ; 150 fF, 30x the inverter gate
xccn an gn cap_cmim w=10u l=10u                 ; 150 fF
xrfp gp bp vss rppd w=0.5u l=58u                ; 30 k self-bias: about 4 k after miller, corner near 250 MHz
xrfn gn bn vss rppd w=0.5u l=58u                ; 30 k

* self-biased first inverters
xm1p bp gp vlogic vlogic sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; 2x nmos: threshold near vlogic/2
xm1n bp gp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm2p bn gn vlogic vlogic sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2n bn gn vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* second inverters, same ratio so the threshold matches
xm3p cp bp vlogic vlogic sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm3n cp bp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm4p cn bn vlogic vlogic sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm4n cn bn vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output driver for the tspc clock; the dummy keeps the two halves equally loaded
xm7p out cn vlogic vlogic sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; drives the tspc clock, about 15 fF
xm7n out cn vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm8p dummy cp vlogic vlogic sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm8n dummy cp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wire loads, removed when the block is drawn
cw_out out vss 4f                               ; ~25 um of Metal3 to the tspc divider
cw_ap ap vss 2f                                 ; ~12 um of Metal2 inside the cell
cw_an an vss 2f                                 ; ~12 um of Metal2 inside the cell
.ends cml2cmos
