* tspc_div4: two-flop tspc johnson counter, divide by 4, synchronous reset
* ports: vlogic vss clk rst_n out
* supply 1.2 V; 0.3 mA at 800 MHz
* bench: benches/tspc_div4.sp
.subckt tspc_div4 vlogic vss clk rst_n out

* feedback: d1 = nand(v, rst_n), so reset parks the count at u = 0, v = 1
xma1 d1 v vlogic vlogic sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xma2 d1 rst_n vlogic vlogic sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xma3 d1 v na vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xma4 na rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* first flop: u = not d1 at the rising edge
xm1 p1 d1 vlogic vlogic sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm2 x1 clk p1 vlogic sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm3 x1 d1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm4 y1 clk vlogic vlogic sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm5 y1 x1 n1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u     ; stacked evaluate, twice the width
xm6 n1 clk vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm7 u y1 vlogic vlogic sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm8 u clk m1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm9 m1 y1 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* second flop: v = not u at the rising edge
xm11 p2 u vlogic vlogic sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm12 x2 clk p2 vlogic sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm13 x2 u vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm14 y2 clk vlogic vlogic sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm15 y2 x2 n2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm16 n2 clk vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm17 v y2 vlogic vlogic sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm18 v clk m2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm19 m2 y2 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* output driver: the pfd flop clock and the logic
xmo1 out v vlogic vlogic sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; drives the pfd clock pin and the logic
xmo2 out v vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* estimated wire loads, removed when the block is drawn
cw_out out vss 6f                               ; ~40 um of Metal3 to the pfd and the logic
.ends tspc_div4
