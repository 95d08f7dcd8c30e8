* Frozen-state fixture: both integrators and the section with their switches held in one
* state by the phase generator, a balanced Tian probe between each OTA output and its network
* side, and 1 GOhm DC paths

* STATE
* 0 or 1 each; the control block sets them with alterparam and reset
.param st_clk=1 st_en_sig=1 st_en_loop=1 st_rst=0 st_tsel=0 st_order3=0

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vcm vcm_src 0 {vcm}
rcm vcm_src vcm 50
iref vdd iref {iref}
xbias iref vbn vbp vcn vcp vdd 0 bias

* CLOCK AND MODE NETS
* held static through the source resistances of the phase generator's own bench
vclk clk_src 0 dc {vdd * st_clk}
rclk clk_src clk 50
ven_sig en_sig_src 0 dc {vdd * st_en_sig}
ven_loop en_loop_src 0 dc {vdd * st_en_loop}
vrst rst_src 0 dc {vdd * st_rst}
vtsel tsel_src 0 dc {vdd * st_tsel}
vorder3 order3_src 0 dc {vdd * st_order3}
ren_sig en_sig_src en_sig 500
ren_loop en_loop_src en_loop 500
rrst rst_src rst 500
rtsel tsel_src tsel 500
rorder3 order3_src order3 500

* PHASE GENERATOR
xclk clk en_sig en_loop rst tsel order3 p1 p1_b p2 p2_b
+ sig_in1 sig_in1_b sig_lcm2 sig_lcm2_b sig_rcm1e sig_rcm1e_b sig_rcm2e sig_rcm2e_b
+ sig_sum1e sig_sum1e_b sig_sum2e sig_sum2e_b
+ loop_in1 loop_in1_b loop_in2 loop_in2_b loop_lcm1 loop_lcm1_b loop_lcm2 loop_lcm2_b
+ loop_rcm1e loop_rcm1e_b loop_rcm2e loop_rcm2e_b loop_sum1e loop_sum1e_b
+ loop_sum2e loop_sum2e_b rst_q rst_q_b tsel_q tsel_q_b m3 m3_b sec_in1 sec_in1_b
+ vdd 0 clkgen

* LATCH KEEPERS
* The retiming latches keep either state in a static operating point, and the gmin stepping
* that this fixture needs in every state erases nodesets. Each storage node is therefore tied
* to the rail that the state needs (l1 and l2 store the mode input, g its inverse). rkeep
* outdrives the latch's long-L keeper, so the wrong state is no DC solution. At ff_cold a
* storage node pulled to the other rail through 35 kOhm or less flips its latch, and one
* pulled through 40 kOhm does not. In the right state the node sits on that rail, and the
* measurement fails a keeper that carries more than 100 nA.
.param rkeep=5k ropen=1e15
.func keeper(level) {level > 0.5 ? rkeep : ropen}
rkeep_en_sig_l1_h xclk.en_sig_l1_store vdd {keeper(st_en_sig)} noisy=0
rkeep_en_sig_l1_l xclk.en_sig_l1_store 0 {keeper(1 - st_en_sig)} noisy=0
rkeep_en_loop_l1_h xclk.en_loop_l1_store vdd {keeper(st_en_loop)} noisy=0
rkeep_en_loop_l1_l xclk.en_loop_l1_store 0 {keeper(1 - st_en_loop)} noisy=0
rkeep_rst_l1_h xclk.rst_l1_store vdd {keeper(st_rst)} noisy=0
rkeep_rst_l1_l xclk.rst_l1_store 0 {keeper(1 - st_rst)} noisy=0
rkeep_tsel_l1_h xclk.tsel_l1_store vdd {keeper(st_tsel)} noisy=0
rkeep_tsel_l1_l xclk.tsel_l1_store 0 {keeper(1 - st_tsel)} noisy=0
rkeep_en_sig_l2_h xclk.en_sig_l2_store vdd {keeper(st_en_sig)} noisy=0
rkeep_en_sig_l2_l xclk.en_sig_l2_store 0 {keeper(1 - st_en_sig)} noisy=0
rkeep_en_loop_l2_h xclk.en_loop_l2_store vdd {keeper(st_en_loop)} noisy=0
rkeep_en_loop_l2_l xclk.en_loop_l2_store 0 {keeper(1 - st_en_loop)} noisy=0
rkeep_rst_g_h xclk.rst_g_store vdd {keeper(1 - st_rst)} noisy=0
rkeep_rst_g_l xclk.rst_g_store 0 {keeper(st_rst)} noisy=0
rkeep_tsel_g_h xclk.tsel_g_store vdd {keeper(1 - st_tsel)} noisy=0
rkeep_tsel_g_l xclk.tsel_g_store 0 {keeper(st_tsel)} noisy=0
rkeep_order3_l1_h xclk.order3_l1_store vdd {keeper(st_order3)} noisy=0
rkeep_order3_l1_l xclk.order3_l1_store 0 {keeper(1 - st_order3)} noisy=0
rkeep_order3_l2_h xclk.order3_l2_store vdd {keeper(st_order3)} noisy=0
rkeep_order3_l2_l xclk.order3_l2_store 0 {keeper(1 - st_order3)} noisy=0
rkeep_order3_g_h xclk.order3_g_store vdd {keeper(1 - st_order3)} noisy=0
rkeep_order3_g_l xclk.order3_g_store 0 {keeper(st_order3)} noisy=0

* INPUT AND LOADS
rinp vcm_src inp 500
rinn vcm_src inn 500
coutp outp 0 0.2p
coutn outn 0 0.2p
cout3p out3p 0 0.2p
cout3n out3n 0 0.2p
* the core's estimate for the undrawn join from each first-integrator OTA output to v1
cw_v1p v1p 0 18f
cw_v1n v1n 0 18f
ctestp testp 0 2p
ctestn testn 0 2p

* INTEGRATORS
xint1 inp inn outp outn oa1p oa1n v1p v1n sum1p sum1n cmc1 testp testn vcm
+ vbn vbp vcn vcp p1 p1_b p2 p2_b
+ sig_in1 sig_in1_b sig_lcm2 sig_lcm2_b sig_rcm2e sig_rcm2e_b sig_sum1e sig_sum1e_b
+ loop_in1 loop_in1_b loop_lcm2 loop_lcm2_b loop_rcm2e loop_rcm2e_b loop_sum1e loop_sum1e_b
+ rst_q tsel_q tsel_q_b vdd 0 int1
xint2 inp inn v1p v1n oa2p oa2n outp outn sum2p sum2n cmc2 vcm
+ vbn vbp vcn vcp p1 p1_b p2 p2_b
+ sig_in1 sig_in1_b sig_lcm2 sig_lcm2_b sig_rcm1e sig_rcm1e_b sig_sum2e sig_sum2e_b
+ loop_in1 loop_in1_b loop_in2 loop_in2_b loop_lcm1 loop_lcm1_b loop_lcm2 loop_lcm2_b
+ loop_rcm1e loop_rcm1e_b loop_sum2e loop_sum2e_b
+ rst_q rst_q_b m3 m3_b vdd 0 int2
xsec inp inn outp outn oa3p oa3n out3p out3n sum3p sum3n cmc3 vcm
+ vbn vbp vcn vcp p1 p1_b p2 p2_b
+ loop_in1 loop_in1_b loop_in2 loop_in2_b loop_lcm1 loop_lcm1_b loop_lcm2 loop_lcm2_b
+ loop_rcm2e loop_rcm2e_b loop_sum1e loop_sum1e_b
+ sec_in1 sec_in1_b m3 m3_b vdd 0 sec

* PROBES
* series sources from each OTA output to its network side, currents into the OTA output
vpr1p oa1p v1p dc 0 ac 0
vpr1n oa1n v1n dc 0 ac 0
ipr1p 0 oa1p dc 0 ac 0
ipr1n 0 oa1n dc 0 ac 0
vpr2p oa2p outp dc 0 ac 0
vpr2n oa2n outn dc 0 ac 0
ipr2p 0 oa2p dc 0 ac 0
ipr2n 0 oa2n dc 0 ac 0
vpr3p oa3p out3p dc 0 ac 0
vpr3n oa3n out3n dc 0 ac 0
ipr3p 0 oa3p dc 0 ac 0
ipr3n 0 oa3n dc 0 ac 0

* DC PATHS
* 1 GOhm across D, B and Bs, and a DC common-mode loop into each cmc: the network outputs
* shifted by vbn - vcm, so the operating point settles where the CMFB would hold it
* The switched-capacitor CMFB gives cmc no DC path, so a frozen state has no operating point
* without one. The controlled sources are the only ones in a bench and stay outside the IP.
* Through 1 GOhm each path is about 10^4 times weaker than the CMFB's capacitors at the
* loop's crossover, so the margins read here are the circuit's own.
rdc1p v1p sum1p 1g noisy=0
rdc1n v1n sum1n 1g noisy=0
rdc2p outp sum2p 1g noisy=0
rdc2n outn sum2n 1g noisy=0
eshift1p shift1p v1p vbn vcm 1
eshift1n shift1n v1n vbn vcm 1
rcm1p shift1p cmc1 1g noisy=0
rcm1n shift1n cmc1 1g noisy=0
eshift2p shift2p outp vbn vcm 1
eshift2n shift2n outn vbn vcm 1
rcm2p shift2p cmc2 1g noisy=0
rcm2n shift2n cmc2 1g noisy=0
rdc3p out3p sum3p 1g noisy=0
rdc3n out3n sum3n 1g noisy=0
eshift3p shift3p out3p vbn vcm 1
eshift3n shift3n out3n vbn vcm 1
rcm3p shift3p cmc3 1g noisy=0
rcm3n shift3n cmc3 1g noisy=0
