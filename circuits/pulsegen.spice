* pulsegen: one cml pulse of about half an output period on each rising ref_buf edge, and the
* sampling clock clk_s at the pulse centre, taken from the middle of the same delay line
* ports: vdd vlogic vss ibias ref_buf inj_en band0..band4 inj_p inj_n clk_sp clk_sn
* supply vdd 2.5 V and vlogic 1.2 V; budget 4 mA; bench benches/pulsegen.sp
* width law: two equal starved stages, each C(band)/I(band) with C falling and I rising in band,
* which follows T_out/2 = 1/(2 f) for f geometric from 1.8 to 4.3 GHz over the 32 bands;
* band0 acts on the current alone, band1..band4 on both
.subckt pulsegen vdd vlogic vss ibias ref_buf inj_en band0 band1 band2 band3 band4
+ inj_p inj_n clk_sp clk_sn

* bias
xqbias ibias ibias ebias vss npn13G2 Nx=1  ; ibias diode, 100 uA
xrbias ebias vss vss rppd w=1u l=3.58u  ; 1 kohm (3.58 sq + heads): 0.1 V degeneration
xqref pref ibias eref vss npn13G2 Nx=1  ; 1:1, sinks 100 uA from the pmos diode
xrref eref vss vss rppd w=1u l=3.58u  ; 1 kohm, as the diode
xmpref pref pref vlogic vlogic sg13_lv_pmos w=44.8u l=1u ng=1 ad=15.2p as=15.2p pd=90.3u ps=90.3u  ; 112 units of 0.4u: 0.89 uA a unit
xmptail ntail pref vlogic vlogic sg13_lv_pmos w=44.8u l=1u ng=1 ad=15.2p as=15.2p pd=90.3u ps=90.3u  ; 1:1, 100 uA into the tail diode
xmntail ntail ntail vss vss sg13_lv_nmos w=4u l=0.25u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; tails mirror it 8x
xqcas vdd vdd vcas vss npn13G2 Nx=1  ; cascode gates one vbe under vdd, ~1.65 V
xrcas vcas vss vss rppd w=0.5u l=31.6u  ; 16.5 kohm: 100 uA

* band code: inverted bits switch the load caps and the dac legs
xib0 band_b0 band0 vlogic vss sg13g2_inv_1
xib1 band_b1 band1 vlogic vss sg13g2_inv_1
xib2 band_b2 band2 vlogic vss sg13g2_inv_1
xib3 band_b3 band3 vlogic vss sg13g2_inv_1
xib4 band_b4 band4 vlogic vss sg13g2_inv_1

* starving current dac: i = 0.89 uA x (56 + band) into ndac
xmpbase ndac pref vlogic vlogic sg13_lv_pmos w=22.4u l=1u ng=1 ad=7.62p as=7.62p pd=45.48u ps=45.48u  ; 56 units: 50 uA
xmpd0 dac0 pref vlogic vlogic sg13_lv_pmos w=0.4u l=1u ng=1 ad=0.14p as=0.14p pd=1.48u ps=1.48u  ; 1 unit: 0.89 uA
xmps0 ndac band_b0 dac0 vlogic sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.14p as=0.14p pd=1.48u ps=1.48u  ; switch
xmpd1 dac1 pref vlogic vlogic sg13_lv_pmos w=0.8u l=1u ng=1 ad=0.27p as=0.27p pd=2.28u ps=2.28u  ; 2 units
xmps1 ndac band_b1 dac1 vlogic sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.27p as=0.27p pd=2.28u ps=2.28u  ; switch
xmpd2 dac2 pref vlogic vlogic sg13_lv_pmos w=1.6u l=1u ng=1 ad=0.54p as=0.54p pd=3.88u ps=3.88u  ; 4 units
xmps2 ndac band_b2 dac2 vlogic sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.54p as=0.54p pd=3.88u ps=3.88u  ; switch
xmpd3 dac3 pref vlogic vlogic sg13_lv_pmos w=3.2u l=1u ng=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u  ; 8 units
xmps3 ndac band_b3 dac3 vlogic sg13_lv_pmos w=3.2u l=0.13u ng=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u  ; switch
xmpd4 dac4 pref vlogic vlogic sg13_lv_pmos w=6.4u l=1u ng=1 ad=2.18p as=2.18p pd=13.48u ps=13.48u  ; 16 units
xmps4 ndac band_b4 dac4 vlogic sg13_lv_pmos w=6.4u l=0.13u ng=1 ad=2.18p as=2.18p pd=13.48u ps=13.48u  ; switch
xmndac ndac ndac vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; dac diode, the stages mirror it 2x

* ref edge: pulse start gated by inj_en, delay line always runs
xnstart start ref_buf inj_en vlogic vss sg13g2_nand2_1
xnline line_b ref_buf vlogic vlogic vss sg13g2_nand2_1  ; replica of the start gate
xiline line line_b vlogic vss sg13g2_inv_1

* first half of the delay line
xmpr1 slow1 line vlogic vlogic sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; precharge between edges
xmns1 slow1 line tap1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; switch, small drop at 0.16 mA
xmnc1 tap1 ndac vss vss sg13_lv_nmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  ; 2x the dac diode: 0.1-0.16 mA
xcl1a slow1 capa1 cap_cmim w=1.14u l=1.14u  ; 2.1 fF, band1
xms1a capa1 band_b1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcl1b slow1 capb1 cap_cmim w=1.14u l=2.28u  ; 4.2 fF, band2
xms1b capb1 band_b2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcl1c slow1 capc1 cap_cmim w=2.28u l=2.28u  ; 8.2 fF, band3
xms1c capc1 band_b3 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xcl1d slow1 capd1 cap_cmim w=2.28u l=4.56u  ; 16.2 fF, band4
xms1d capd1 band_b4 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xcl1f slow1 vss cap_cmim w=2.28u l=4.56u  ; 16.2 fF fixed part of the law
xio1 mid slow1 vlogic vss sg13g2_inv_2

* second half, equal to the first
xmpr2 slow2 mid vlogic vlogic sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmns2 slow2 mid tap2 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmnc2 tap2 ndac vss vss sg13_lv_nmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xcl2a slow2 capa2 cap_cmim w=1.14u l=1.14u
xms2a capa2 band_b1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcl2b slow2 capb2 cap_cmim w=1.14u l=2.28u
xms2b capb2 band_b2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcl2c slow2 capc2 cap_cmim w=2.28u l=2.28u
xms2c capc2 band_b3 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xcl2d slow2 capd2 cap_cmim w=2.28u l=4.56u
xms2d capd2 band_b4 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xcl2f slow2 vss cap_cmim w=2.28u l=4.56u
xio2 stop slow2 vlogic vss sg13g2_inv_2
xmdn vss stop vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; dummy: stop loaded as mid
xmdp vlogic stop vlogic vlogic sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* pulse and clock: equal nor gates, the clock edge is the same transition as the pulse's end
xisa start_b start vlogic vss sg13g2_inv_1  ; start held back by four gates, the line's fixed delay
xisb start_c start_b vlogic vss sg13g2_inv_1
xisc start_d start_c vlogic vss sg13g2_inv_1
xisd start_e start_d vlogic vss sg13g2_inv_1
xima mid_b mid vlogic vss sg13g2_inv_1  ; clock held back by half that
ximb mid_c mid_b vlogic vss sg13g2_inv_1
xnpulse pulse start_e stop vlogic vss sg13g2_nor2_2
xnclock clock mid_c vss vlogic vss sg13g2_nor2_2  ; replica of the pulse gate
xipa pulse_b pulse vlogic vss sg13g2_inv_2
xipb pulse_t pulse_b vlogic vss sg13g2_inv_2
xica clock_b clock vlogic vss sg13g2_inv_2
xicb clock_t clock_b vlogic vss sg13g2_inv_2

* injection driver: inj_p high during the pulse
xminp sinj pulse_b tinj vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  ; full switch at 1 mA from a 1.2 V gate
xminn cinj pulse_t tinj vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmhinp inj_p vcas sinj vss sg13_hv_nmos w=20u l=0.45u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u  ; cascode keeps the lv switch under 1.2 V
xmhinn inj_n vcas cinj vss sg13_hv_nmos w=20u l=0.45u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
xmtinj tinj ntail vss vss sg13_lv_nmos w=32u l=0.25u ng=1 ad=10.9p as=10.9p pd=64.68u ps=64.68u  ; 8x the 100 uA diode, 1.0 mA in the bench at its 0.2 V drain (short channel)
xrinp vdd inj_p vss rppd w=2u l=2.42u  ; 350 ohm (1.21 sq + heads): 350 mV at 1 mA
xrinn vdd inj_n vss rppd w=2u l=2.42u

* sampling clock driver, equal to the injection driver: clk_sp rises with the clock gate's fall
xmckp sclk clock_t tclk vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmckn cclk clock_b tclk vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmhckp clk_sp vcas sclk vss sg13_hv_nmos w=20u l=0.45u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
xmhckn clk_sn vcas cclk vss sg13_hv_nmos w=20u l=0.45u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
xmtclk tclk ntail vss vss sg13_lv_nmos w=32u l=0.25u ng=1 ad=10.9p as=10.9p pd=64.68u ps=64.68u
xrckp vdd clk_sp vss rppd w=2u l=2.42u
xrckn vdd clk_sn vss rppd w=2u l=2.42u

* estimated wire loads, go when the block is drawn
cw_inj_p inj_p vss 10f  ; ~50 um of Metal3 to the ring's injector
cw_inj_n inj_n vss 10f  ; ~50 um of Metal3 to the ring's injector
cw_clk_sp clk_sp vss 10f  ; ~50 um of Metal3 to the sampler, equal to the injection wires
cw_clk_sn clk_sn vss 10f  ; ~50 um of Metal3 to the sampler
.ends pulsegen
