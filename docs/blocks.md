# Blocks and ports

Each block is one flat subcircuit in circuits/NAME.spice, with its ports in the order below.
circuits/kaoli.spice connects them and holds no device of its own.

## Conventions

- Supplies: `vdd` 2.5 V analog, `vlogic` 1.2 V logic, `vss` ground, each +-5 %.
- Control bits (band, icp, trim, preset, inj_en, en, rst_n, slip_clr) are 1.2 V CMOS. A block that
  needs a bit at 2.5 V holds its own level shifter.
- Bias: every `ibias` port sinks 100 uA (67 uA for the second divider), sourced by the bandgap
  from `vdd` through a cascoded PMOS mirror. Inside the block it enters a diode-connected npn13G2
  with rppd degeneration, which sets the tails; in the ring, the pulse generator's replica and the
  dividers the node sits higher (about 1.66 V: a reference with a beta helper, or the dividers'
  and output buffer's lifted bias line), still below `vdd` minus the mirror's headroom.
- CML outputs are differential pairs `NAMEp`/`NAMEn`; a CML high is `vdd`.
- MOS on 2.5 V nets are the kit's sg13_hv devices; sg13_lv only on 1.2 V nets.
- Buses are flattened into ports with the bit number appended (`band0` .. `band4`, LSB first).

## Port table

| block | ports |
|---|---|
| bandgap | vdd vlogic vss vbg vbg_ok ibias_ring ibias_pg ibias_smp ibias_dv1 ibias_dv2 ibias_c2c ibias_cp ibias_vwin ibias_ob |
| refbuf | vlogic vss ref ref_buf |
| pulsegen | vdd vlogic vss ibias ref_buf inj_en band0 band1 band2 band3 band4 vctrl inj_p inj_n clk_sp clk_sn |
| ring | vdd vlogic vss ibias vctrl band0 band1 band2 band3 band4 inj_p inj_n o1p o1n o2p o2n o3p o3n |
| sampler | vdd vlogic vss ibias clk_sp clk_sn ip in early |
| cml_div2 | vdd vss ibias ip in op on |
| cml2cmos | vdd vlogic vss ibias ip in out |
| tspc_div4 | vlogic vss clk rst_n out |
| refdelay | vlogic vss ref_buf trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 ref_d |
| pfd | vlogic vss ref_d div slip_clr up dn slip |
| cp | vdd vlogic vss ibias up dn en icp0 icp1 icp2 icp3 icp4 preset0 preset1 vctrl |
| filter | vctrl vss |
| vwin | vdd vlogic vss ibias vctrl vwin_hi vwin_lo |
| outbuf | vdd vss ibias ip in ckout_p ckout_n |

## Connections

| net | from | to |
|---|---|---|
| ref_buf | refbuf | pulsegen, refdelay |
| inj_p, inj_n | pulsegen | ring (injector on stage 1) |
| clk_sp, clk_sn | pulsegen | sampler |
| o1p, o1n | ring stage 1 | sampler |
| o2p, o2n | ring stage 2 | outbuf |
| o3p, o3n | ring stage 3 | first cml_div2 |
| d1p, d1n | first cml_div2 | second cml_div2 |
| d2p, d2n | second cml_div2 | cml2cmos |
| d4 | cml2cmos | tspc_div4 clk |
| div | tspc_div4 | pfd, logic |
| ref_d | refdelay | pfd |
| up, dn | pfd | cp |
| vctrl | cp | filter, ring, pulsegen (replica stages' fine bias), vwin |

## Codes

| field | meaning |
|---|---|
| band<4:0> | ring tail band: 22 fixed plus band units of 40 uA a stage, each with its own load pair; 0 slowest, 31 fastest; the pulse generator's replica stages switch the same units at a quarter of the current |
| icp<4:0> | pump current, geometric steps, 0 about 20 uA, 31 about 110 uA |
| trim<7:0> | reference delay trim, 128 at the nominal delay, one code at most 1.5 ps |
| preset<1:0> | 0 released, 1 Vmid - 0.25 V, 2 Vmid (1.1 V), 3 Vmid + 0.25 V |
| en | pump enabled |
| inj_en | injection enabled |
| slip_clr | clears the sticky slip flag |
