* kaoli: injection-locked x16 clock multiplier, analog top level
* ports: vdd vlogic vss ref, control bits from the logic, status bits to it, ckout_p ckout_n
* connects the blocks only; it holds no device of its own
.subckt kaoli vdd vlogic vss ref
+ band0 band1 band2 band3 band4 icp0 icp1 icp2 icp3 icp4
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 preset0 preset1
+ trk_en inj_en div_rst_n slip_clr
+ div early slip vwin_hi vwin_lo vbg_ok vctrl ckout_p ckout_n

xbg vdd vlogic vss vbg vbg_ok ibias_ring ibias_pg ibias_smp ibias_dv1 ibias_dv2 ibias_c2c
+ ibias_cp ibias_vwin ibias_ob bandgap

xrb vlogic vss ref ref_buf refbuf
xpg vdd vlogic vss ibias_pg ref_buf inj_en band0 band1 band2 band3 band4 vctrl inj_p inj_n
+ clk_sp clk_sn pulsegen
xrd vlogic vss ref_buf trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 ref_d refdelay

xring vdd vlogic vss ibias_ring vctrl band0 band1 band2 band3 band4 inj_p inj_n
+ o1p o1n o2p o2n o3p o3n ring
xsmp vdd vlogic vss ibias_smp clk_sp clk_sn o1p o1n early sampler
xob vdd vss ibias_ob o2p o2n ckout_p ckout_n outbuf

xdv1 vdd vss ibias_dv1 o3p o3n d1p d1n cml_div2
xdv2 vdd vss ibias_dv2 d1p d1n d2p d2n cml_div2
xc2c vdd vlogic vss ibias_c2c d2p d2n d4 cml2cmos
xdv4 vlogic vss d4 div_rst_n div tspc_div4

xpfd vlogic vss ref_d div slip_clr up dn slip pfd
xcp vdd vlogic vss ibias_cp up dn trk_en icp0 icp1 icp2 icp3 icp4 preset0 preset1 vctrl cp
xlf vctrl vss filter
xvw vdd vlogic vss ibias_vwin vctrl vwin_hi vwin_lo vwin
.ends kaoli
