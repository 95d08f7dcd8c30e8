* First integrator: D feedback, G and C branches, reset and test gates

.subckt int1 inp inn v2p v2n oap oan v1p v1n sump sumn cmc testp testn vcm
+ vbn vbp vcn vcp p1 p1_b p2 p2_b
+ sig_in1 sig_in1_b sig_lcm2 sig_lcm2_b sig_rcm2e sig_rcm2e_b sig_sum1e sig_sum1e_b
+ loop_in1 loop_in1_b loop_lcm2 loop_lcm2_b loop_rcm2e loop_rcm2e_b loop_sum1e loop_sum1e_b
+ rst_q tsel_q tsel_q_b vdd vss

* AMPLIFIER
* sump is the summing node that D ties to v1p, so it is the inverting input
xota sumn sump oap oan cmc vbn vbp vcn vcp vdd vss ota
xcmfb v1p v1n cmc vcm vbn p1 p2 p1_b p2_b vdd vss cmfb

* CAPACITORS
xcap v1p sump v1n sumn c_p_l c_p_r c_n_l c_n_r g_p_l g_p_r g_n_l g_n_r capint1

* G BRANCH, delay-free in phase 1, uncrossed
xg_p_in inp g_p_l sig_in1 sig_in1_b vdd vss tg_sig
xg_p_lcm g_p_l vcm sig_lcm2 sig_lcm2_b vdd vss tg_lvt
xg_p_rcm g_p_r vcm sig_rcm2e sig_rcm2e_b vdd vss tg_lvt
xg_p_sum g_p_r sump sig_sum1e sig_sum1e_b vdd vss tg_lvt
xg_n_in inn g_n_l sig_in1 sig_in1_b vdd vss tg_sig
xg_n_lcm g_n_l vcm sig_lcm2 sig_lcm2_b vdd vss tg_lvt
xg_n_rcm g_n_r vcm sig_rcm2e sig_rcm2e_b vdd vss tg_lvt
xg_n_sum g_n_r sumn sig_sum1e sig_sum1e_b vdd vss tg_lvt

* C BRANCH, delay-free in phase 1, crossed at its source
xc_p_in v2n c_p_l loop_in1 loop_in1_b vdd vss tg_sig
xc_p_lcm c_p_l vcm loop_lcm2 loop_lcm2_b vdd vss tg_lvt
xc_p_rcm c_p_r vcm loop_rcm2e loop_rcm2e_b vdd vss tg_lvt
xc_p_sum c_p_r sump loop_sum1e loop_sum1e_b vdd vss tg_lvt
xc_n_in v2p c_n_l loop_in1 loop_in1_b vdd vss tg_sig
xc_n_lcm c_n_l vcm loop_lcm2 loop_lcm2_b vdd vss tg_lvt
xc_n_rcm c_n_r vcm loop_rcm2e loop_rcm2e_b vdd vss tg_lvt
xc_n_sum c_n_r sumn loop_sum1e loop_sum1e_b vdd vss tg_lvt

* RESET AND TEST GATES
* The reset switch is a lone lvt NMOS because it only has to pass the summing node's level
* near vcm. W 1 L 0.15 keeps its strips across D small and still clears D within the reset
* cycles at ss_cold. A transmission gate here read G/D low in the drawn cell.
xrst_p v1p rst_q sump vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29
+ pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xrst_n v1n rst_q sumn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29
+ pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xtest_p v1p testp tsel_q tsel_q_b vdd vss tg_sig
xtest_n v1n testn tsel_q tsel_q_b vdd vss tg_sig

.ends int1
