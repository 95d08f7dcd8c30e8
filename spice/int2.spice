* Second integrator: B feedback, A, F, J and I branches, reset, and the units that the mode
* switches

.subckt int2 inp inn v1p v1n oap oan v2p v2n sump sumn cmc vcm
+ vbn vbp vcn vcp p1 p1_b p2 p2_b
+ sig_in1 sig_in1_b sig_lcm2 sig_lcm2_b sig_rcm1e sig_rcm1e_b sig_sum2e sig_sum2e_b
+ loop_in1 loop_in1_b loop_in2 loop_in2_b loop_lcm1 loop_lcm1_b loop_lcm2 loop_lcm2_b
+ loop_rcm1e loop_rcm1e_b loop_sum2e loop_sum2e_b
+ rst_q rst_q_b m3 m3_b vdd vss

* AMPLIFIER
xota sumn sump oap oan cmc vbn vbp vcn vcp vdd vss ota
xcmfb v2p v2n cmc vcm vbn p1 p2 p1_b p2_b vdd vss cmfb

* CAPACITORS
xcap v2p sump v2n sumn a_p_l a_p_r a_n_l a_n_r a3_p_l a_p_r a3_n_l a_n_r
+ f_p_l f_p_r f_n_l f_n_r f2_p_l f_p_r f2_n_l f_n_r i2_p_l sump i2_n_l sumn
+ j_p_l j_p_r j_n_l j_n_r j3_p_l j_p_r j3_n_l j_n_r capint2

* A BRANCH, delay-free in phase 2, uncrossed
xa_p_in v1p a_p_l loop_in2 loop_in2_b vdd vss tg_sig
xa_p_lcm a_p_l vcm loop_lcm1 loop_lcm1_b vdd vss tg_lvt
xa_p_rcm a_p_r vcm loop_rcm1e loop_rcm1e_b vdd vss tg_lvt
xa_p_sum a_p_r sump loop_sum2e loop_sum2e_b vdd vss tg_lvt
xa_n_in v1n a_n_l loop_in2 loop_in2_b vdd vss tg_sig
xa_n_lcm a_n_l vcm loop_lcm1 loop_lcm1_b vdd vss tg_lvt
xa_n_rcm a_n_r vcm loop_rcm1e loop_rcm1e_b vdd vss tg_lvt
xa_n_sum a_n_r sumn loop_sum2e loop_sum2e_b vdd vss tg_lvt

* F BRANCH, phase 1 to phase 2, crossed at its source
xf_p_in v2n f_p_l loop_in1 loop_in1_b vdd vss tg_sig
xf_p_lcm f_p_l vcm loop_lcm2 loop_lcm2_b vdd vss tg_lvt
xf_p_rcm f_p_r vcm loop_rcm1e loop_rcm1e_b vdd vss tg_lvt
xf_p_sum f_p_r sump loop_sum2e loop_sum2e_b vdd vss tg_lvt
xf_n_in v2p f_n_l loop_in1 loop_in1_b vdd vss tg_sig
xf_n_lcm f_n_l vcm loop_lcm2 loop_lcm2_b vdd vss tg_lvt
xf_n_rcm f_n_r vcm loop_rcm1e loop_rcm1e_b vdd vss tg_lvt
xf_n_sum f_n_r sumn loop_sum2e loop_sum2e_b vdd vss tg_lvt

* J BRANCH, phase 1 to phase 2, crossed at its source
xj_p_in inn j_p_l sig_in1 sig_in1_b vdd vss tg_sig
xj_p_lcm j_p_l vcm sig_lcm2 sig_lcm2_b vdd vss tg_lvt
xj_p_rcm j_p_r vcm sig_rcm1e sig_rcm1e_b vdd vss tg_lvt
xj_p_sum j_p_r sump sig_sum2e sig_sum2e_b vdd vss tg_lvt
xj_n_in inp j_n_l sig_in1 sig_in1_b vdd vss tg_sig
xj_n_lcm j_n_l vcm sig_lcm2 sig_lcm2_b vdd vss tg_lvt
xj_n_rcm j_n_r vcm sig_rcm1e sig_rcm1e_b vdd vss tg_lvt
xj_n_sum j_n_r sumn sig_sum2e sig_sum2e_b vdd vss tg_lvt

* I BRANCH
* Unswitched and crossed, in second-order mode alone. Its right plates stay on the summing
* nodes, and in third-order mode its left plates rest on vcm.
xi2_p_in inn i2_p_l m3_b m3 vdd vss tg_sig
xi2_p_off i2_p_l vcm m3 m3_b vdd vss tg_small
xi2_n_in inp i2_n_l m3_b m3 vdd vss tg_sig
xi2_n_off i2_n_l vcm m3 m3_b vdd vss tg_small

* MODE UNITS
* A unit that one mode leaves out keeps its right plate on its branch and puts its left plate
* on vcm, so it moves no charge. Static switches are enough, because the mode lines move only
* in the gap before phase 2. The series switches carry the signal, so they are signal gates:
* small ones cost the tone 33 dB of THD at ss_cold, where both their devices run near
* threshold at the peaks.
xa3_p_in a_p_l a3_p_l m3 m3_b vdd vss tg_sig
xa3_p_off a3_p_l vcm m3_b m3 vdd vss tg_small
xa3_n_in a_n_l a3_n_l m3 m3_b vdd vss tg_sig
xa3_n_off a3_n_l vcm m3_b m3 vdd vss tg_small
xf2_p_in f_p_l f2_p_l m3_b m3 vdd vss tg_sig
xf2_p_off f2_p_l vcm m3 m3_b vdd vss tg_small
xf2_n_in f_n_l f2_n_l m3_b m3 vdd vss tg_sig
xf2_n_off f2_n_l vcm m3 m3_b vdd vss tg_small
xj3_p_in j_p_l j3_p_l m3 m3_b vdd vss tg_sig
xj3_p_off j3_p_l vcm m3_b m3 vdd vss tg_small
xj3_n_in j_n_l j3_n_l m3 m3_b vdd vss tg_sig
xj3_n_off j3_n_l vcm m3_b m3 vdd vss tg_small

* RESET
xrst_p v2p sump rst_q rst_q_b vdd vss tg_sig
xrst_n v2n sumn rst_q rst_q_b vdd vss tg_sig

* WIRE LOADS
* estimates for the schematic; the drawn cell replaces them with its extraction
cw_sump sump vss 20f
cw_sumn sumn vss 20f
cw_oap oap vss 20f
cw_oan oan vss 20f
cw_v2p v2p vss 40f
cw_v2n v2n vss 40f
cw_cmc cmc vss 10f
cw_apl a_p_l vss 10f
cw_apr a_p_r vss 10f
cw_anl a_n_l vss 10f
cw_anr a_n_r vss 10f
cw_fpl f_p_l vss 10f
cw_fpr f_p_r vss 10f
cw_fnl f_n_l vss 10f
cw_fnr f_n_r vss 10f
cw_jpl j_p_l vss 10f
cw_jpr j_p_r vss 10f
cw_jnl j_n_l vss 10f
cw_jnr j_n_r vss 10f
cw_a3pl a3_p_l vss 5f
cw_a3nl a3_n_l vss 5f
cw_f2pl f2_p_l vss 5f
cw_f2nl f2_n_l vss 5f
cw_i2pl i2_p_l vss 5f
cw_i2nl i2_n_l vss 5f
cw_j3pl j3_p_l vss 5f
cw_j3nl j3_n_l vss 5f
.ends int2
