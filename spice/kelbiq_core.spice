* KELBIQ core: bias, phase generator, both integrators and the first-order section

.subckt kelbiq_core inp inn outp outn out3p out3n vcm iref clk en_sig en_loop rst tsel
+ order3 testp testn vdd vss

* BIAS
xbias iref vbn vbp vcn vcp vdd vss bias

* PHASES
xclk clk en_sig en_loop rst tsel order3 p1 p1_b p2 p2_b
+ sig_in1 sig_in1_b sig_lcm2 sig_lcm2_b sig_rcm1e sig_rcm1e_b sig_rcm2e sig_rcm2e_b
+ sig_sum1e sig_sum1e_b sig_sum2e sig_sum2e_b
+ loop_in1 loop_in1_b loop_in2 loop_in2_b loop_lcm1 loop_lcm1_b loop_lcm2 loop_lcm2_b
+ loop_rcm1e loop_rcm1e_b loop_rcm2e loop_rcm2e_b loop_sum1e loop_sum1e_b
+ loop_sum2e loop_sum2e_b rst_q rst_q_b tsel_q tsel_q_b m3 m3_b sec_in1 sec_in1_b
+ vdd vss clkgen

* INTEGRATORS
* each OTA output joins its network side here; the loop bench opens these joins
xint1 inp inn outp outn v1p v1n v1p v1n sum1p sum1n cmc1 testp testn vcm
+ vbn vbp vcn vcp p1 p1_b p2 p2_b
+ sig_in1 sig_in1_b sig_lcm2 sig_lcm2_b sig_rcm2e sig_rcm2e_b sig_sum1e sig_sum1e_b
+ loop_in1 loop_in1_b loop_lcm2 loop_lcm2_b loop_rcm2e loop_rcm2e_b loop_sum1e loop_sum1e_b
+ rst_q tsel_q tsel_q_b vdd vss int1
xint2 inp inn v1p v1n outp outn outp outn sum2p sum2n cmc2 vcm
+ vbn vbp vcn vcp p1 p1_b p2 p2_b
+ sig_in1 sig_in1_b sig_lcm2 sig_lcm2_b sig_rcm1e sig_rcm1e_b sig_sum2e sig_sum2e_b
+ loop_in1 loop_in1_b loop_in2 loop_in2_b loop_lcm1 loop_lcm1_b loop_lcm2 loop_lcm2_b
+ loop_rcm1e loop_rcm1e_b loop_sum2e loop_sum2e_b
+ rst_q rst_q_b m3 m3_b vdd vss int2
xsec inp inn outp outn out3p out3n out3p out3n sum3p sum3n cmc3 vcm
+ vbn vbp vcn vcp p1 p1_b p2 p2_b
+ loop_in1 loop_in1_b loop_in2 loop_in2_b loop_lcm1 loop_lcm1_b loop_lcm2 loop_lcm2_b
+ loop_rcm2e loop_rcm2e_b loop_sum1e loop_sum1e_b
+ sec_in1 sec_in1_b m3 m3_b vdd vss sec

* WIRE LOADS
* The join from each OTA output to its network side is about 120 um long and is not
* drawn, so it gets the 18 fF that Magic gave a trial route of it over the drawn cell.
cw_v1p v1p vss 18f
cw_v1n v1n vss 18f
cw_inp inp vss 40f
cw_inn inn vss 40f
cw_outp outp vss 40f
cw_outn outn vss 40f
cw_out3p out3p vss 40f
cw_out3n out3n vss 40f
cw_order3 order3 vss 20f
cw_vcm vcm vss 100f
cw_iref iref vss 20f
cw_clk clk vss 20f
cw_vbn vbn vss 50f
cw_vbp vbp vss 50f
cw_vcn vcn vss 50f
cw_vcp vcp vss 50f
cw_p1 p1 vss 100f
cw_p1_b p1_b vss 100f
cw_p2 p2 vss 100f
cw_p2_b p2_b vss 100f
cw_sig_in1 sig_in1 vss 100f
cw_sig_in1_b sig_in1_b vss 100f
cw_sig_lcm2 sig_lcm2 vss 100f
cw_sig_lcm2_b sig_lcm2_b vss 100f
cw_sig_rcm1e sig_rcm1e vss 100f
cw_sig_rcm1e_b sig_rcm1e_b vss 100f
cw_sig_rcm2e sig_rcm2e vss 100f
cw_sig_rcm2e_b sig_rcm2e_b vss 100f
cw_sig_sum1e sig_sum1e vss 100f
cw_sig_sum1e_b sig_sum1e_b vss 100f
cw_sig_sum2e sig_sum2e vss 100f
cw_sig_sum2e_b sig_sum2e_b vss 100f
cw_loop_in1 loop_in1 vss 100f
cw_loop_in1_b loop_in1_b vss 100f
cw_loop_in2 loop_in2 vss 100f
cw_loop_in2_b loop_in2_b vss 100f
cw_loop_lcm1 loop_lcm1 vss 100f
cw_loop_lcm1_b loop_lcm1_b vss 100f
cw_loop_lcm2 loop_lcm2 vss 100f
cw_loop_lcm2_b loop_lcm2_b vss 100f
cw_loop_rcm1e loop_rcm1e vss 100f
cw_loop_rcm1e_b loop_rcm1e_b vss 100f
cw_loop_rcm2e loop_rcm2e vss 100f
cw_loop_rcm2e_b loop_rcm2e_b vss 100f
cw_loop_sum1e loop_sum1e vss 100f
cw_loop_sum1e_b loop_sum1e_b vss 100f
cw_loop_sum2e loop_sum2e vss 100f
cw_loop_sum2e_b loop_sum2e_b vss 100f
cw_rst_q rst_q vss 100f
cw_rst_q_b rst_q_b vss 100f
cw_tsel_q tsel_q vss 100f
cw_tsel_q_b tsel_q_b vss 100f
cw_m3 m3 vss 100f
cw_m3_b m3_b vss 100f
cw_sec_in1 sec_in1 vss 100f
cw_sec_in1_b sec_in1_b vss 100f
.ends kelbiq_core
