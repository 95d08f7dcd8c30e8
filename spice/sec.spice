* First-order section: Bs feedback, Fs damping, P from v2a, Q0 and Q1 from the input

.subckt sec inp inn v2p v2n oap oan v3p v3n sump sumn cmc vcm
+ vbn vbp vcn vcp p1 p1_b p2 p2_b
+ loop_in1 loop_in1_b loop_in2 loop_in2_b loop_lcm1 loop_lcm1_b loop_lcm2 loop_lcm2_b
+ loop_rcm2e loop_rcm2e_b loop_sum1e loop_sum1e_b
+ sec_in1 sec_in1_b m3 m3_b vdd vss

* BIAS GATE
* In second-order mode the tail, fold and NMOS cascode gates go to their rails, so the
* section draws only leakage, and cmc is held at vbn. The CMFB refreshes cmc by a few
* percent a period against the sink gates, so a cmc left to drift took tens of periods to
* come back after the mode change. vbn and vbp sit near 0.65 V (0.45 V at ss_cold), so NMOS
* pass them; a PMOS on vbp stalled one threshold above it. vcn sits near 0.94 V, where a
* standard NMOS charges its last 100 mV slowly at ss_cold, so it takes a transmission gate.
* 1 um charges the gates within 20 ns.
xbn_on vbn m3 vbn_sec vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29
+ pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xbn_off vbn_sec m3_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29
+ pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xbp_on vbp m3 vbp_sec vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29
+ pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xbp_off vbp_sec m3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29
+ pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xcn_on vcn vcn_sec m3 m3_b vdd vss tg_small
xcn_off vcn_sec m3_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29
+ pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xcmc_off cmc m3_b vbn vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29
+ pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* AMPLIFIER
* sump is the summing node that Bs ties to v3p, so it is the inverting input
xota sumn sump oap oan cmc vbn_sec vbp_sec vcn_sec vcp vdd vss ota
xcmfb v3p v3n cmc vcm vbn p1 p2 p1_b p2_b vdd vss cmfb

* CAPACITORS
* Every branch puts its right plate on vcm in phase 2 and on the summing node in phase 1, so
* the four branches share one right node and its two switches on each side.
xcap v3p sump v3n sumn fs_p_l right_p fs_n_l right_n p_p_l right_p p_n_l right_n
+ q0_p_l right_p q0_n_l right_n q1_p_l right_p q1_n_l right_n capsec

* RIGHT PLATES
xright_p_rcm right_p vcm loop_rcm2e loop_rcm2e_b vdd vss tg_lvt
xright_p_sum right_p sump loop_sum1e loop_sum1e_b vdd vss tg_lvt
xright_n_rcm right_n vcm loop_rcm2e loop_rcm2e_b vdd vss tg_lvt
xright_n_sum right_n sumn loop_sum1e loop_sum1e_b vdd vss tg_lvt

* FS BRANCH, delay-free damping in phase 1, uncrossed
xfs_p_in v3p fs_p_l loop_in1 loop_in1_b vdd vss tg_sig
xfs_p_lcm fs_p_l vcm loop_lcm2 loop_lcm2_b vdd vss tg_lvt
xfs_n_in v3n fs_n_l loop_in1 loop_in1_b vdd vss tg_sig
xfs_n_lcm fs_n_l vcm loop_lcm2 loop_lcm2_b vdd vss tg_lvt

* P BRANCH, v2a delay-free in phase 1, crossed at its source
* sec_in1 stays low in second-order mode, so P never touches v2 there
xp_p_in v2n p_p_l sec_in1 sec_in1_b vdd vss tg_sig
xp_p_lcm p_p_l vcm loop_lcm2 loop_lcm2_b vdd vss tg_lvt
xp_n_in v2p p_n_l sec_in1 sec_in1_b vdd vss tg_sig
xp_n_lcm p_n_l vcm loop_lcm2 loop_lcm2_b vdd vss tg_lvt

* Q0 BRANCH, delay-free in phase 1, crossed at its source
xq0_p_in inn q0_p_l loop_in1 loop_in1_b vdd vss tg_sig
xq0_p_lcm q0_p_l vcm loop_lcm2 loop_lcm2_b vdd vss tg_lvt
xq0_n_in inp q0_n_l loop_in1 loop_in1_b vdd vss tg_sig
xq0_n_lcm q0_n_l vcm loop_lcm2 loop_lcm2_b vdd vss tg_lvt

* Q1 BRANCH, phase 2 to phase 1, uncrossed
xq1_p_in inp q1_p_l loop_in2 loop_in2_b vdd vss tg_sig
xq1_p_lcm q1_p_l vcm loop_lcm1 loop_lcm1_b vdd vss tg_lvt
xq1_n_in inn q1_n_l loop_in2 loop_in2_b vdd vss tg_sig
xq1_n_lcm q1_n_l vcm loop_lcm1 loop_lcm1_b vdd vss tg_lvt

* REST
* second-order mode shorts Bs and holds v3 at vcm, so the section starts from zero
xrst_p v3p m3_b sump vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29
+ pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xrst_n v3n m3_b sumn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29
+ pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xpark_p v3p vcm m3_b m3 vdd vss tg_small
xpark_n v3n vcm m3_b m3 vdd vss tg_small

* WIRE LOADS
* estimates, as in the second integrator
cw_sump sump vss 20f
cw_sumn sumn vss 20f
cw_oap oap vss 20f
cw_oan oan vss 20f
cw_v3p v3p vss 40f
cw_v3n v3n vss 40f
cw_cmc cmc vss 10f
cw_vbn vbn_sec vss 20f
cw_vbp vbp_sec vss 20f
cw_vcn vcn_sec vss 20f
cw_right_p right_p vss 20f
cw_right_n right_n vss 20f
cw_fspl fs_p_l vss 10f
cw_fsnl fs_n_l vss 10f
cw_ppl p_p_l vss 10f
cw_pnl p_n_l vss 10f
cw_q0pl q0_p_l vss 5f
cw_q0nl q0_n_l vss 5f
cw_q1pl q1_p_l vss 5f
cw_q1nl q1_n_l vss 5f
.ends sec
