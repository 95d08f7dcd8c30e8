KELBIQ output noise, an estimate from .noise of each phase's held network
.include spice/int1.spice
.include spice/int2.spice
.include spice/sec.spice
.include build/netlist/ota.spice
.include build/netlist/cmfb.spice
.include build/netlist/bias.spice
.include build/netlist/tg_sig.spice
.include build/netlist/tg_lvt.spice
.include build/netlist/tg_small.spice
.include build/netlist/capint1.spice
.include build/netlist/capint2.spice
.include build/netlist/capsec.spice
.include build/netlist/clkgen.spice
.include benches/frozen.inc

* NOISE REFERENCE
* .noise needs an input source; this one is not connected to the filter
vnoise_ref noise_ref 0 dc 0 ac 1
rnoise_ref noise_ref 0 1k noisy=0

* CAPACITOR PROBES
* the differential voltage across each branch capacitor, observed only
bprobe_a probe_a 0 v = v(xint2.a_p_l) - v(xint2.a_p_r) - v(xint2.a_n_l) + v(xint2.a_n_r)
bprobe_f probe_f 0 v = v(xint2.f_p_l) - v(xint2.f_p_r) - v(xint2.f_n_l) + v(xint2.f_n_r)
bprobe_j probe_j 0 v = v(xint2.j_p_l) - v(xint2.j_p_r) - v(xint2.j_n_l) + v(xint2.j_n_r)
bprobe_g probe_g 0 v = v(xint1.g_p_l) - v(xint1.g_p_r) - v(xint1.g_n_l) + v(xint1.g_n_r)
bprobe_c probe_c 0 v = v(xint1.c_p_l) - v(xint1.c_p_r) - v(xint1.c_n_l) + v(xint1.c_n_r)

.control
set num_threads=1

* SAMPLED NOISE
* ngspice has no periodic noise analysis. Each phase's held network is solved with .noise,
* and the total over a wide band is the variance that the phase leaves behind when its
* switches open: on the integrating OTA's output, and across every capacitor that the
* next phase dumps into the other integrator, both differential. The measurement shapes them by the charge
* equations' noise transfer.
set states = ( phase1 phase2 )
set clk_level = ( 1 0 )
foreach index 1 2
  set state = $states[$index]
  alterparam st_clk = $clk_level[$index]
  alterparam st_en_sig = 1
  alterparam st_en_loop = 1
  alterparam st_rst = 0
  alterparam st_tsel = 0
  reset
  op
  print v(vdd) v(p1) v(p1_b) v(p2) v(p2_b) v(sig_in1) v(sig_in1_b) v(sig_lcm2) v(sig_lcm2_b) v(sig_rcm1e) v(sig_rcm1e_b) v(sig_rcm2e) v(sig_rcm2e_b) v(sig_sum1e) v(sig_sum1e_b) v(sig_sum2e) v(sig_sum2e_b) v(loop_in1) v(loop_in1_b) v(loop_in2) v(loop_in2_b) v(loop_lcm1) v(loop_lcm1_b) v(loop_lcm2) v(loop_lcm2_b) v(loop_rcm1e) v(loop_rcm1e_b) v(loop_rcm2e) v(loop_rcm2e_b) v(loop_sum1e) v(loop_sum1e_b) v(loop_sum2e) v(loop_sum2e_b) v(rst_q) v(rst_q_b) v(tsel_q) v(tsel_q_b) v(m3) v(m3_b) v(sec_in1) v(sec_in1_b) > gates_{$state}.txt
  foreach latch en_sig_l1 en_loop_l1 rst_l1 tsel_l1 en_sig_l2 en_loop_l2 rst_g tsel_g order3_l1 order3_l2 order3_g
    let keep_{$latch} = @rkeep_{$latch}_h[i] + @rkeep_{$latch}_l[i]
  end
  print keep_en_sig_l1 keep_en_loop_l1 keep_rst_l1 keep_tsel_l1 keep_en_sig_l2 keep_en_loop_l2 keep_rst_g keep_tsel_g keep_order3_l1 keep_order3_l2 keep_order3_g > keepers_{$state}.txt
end

* PHASE 1
* INT1 integrates G and C; A, F and J sample for phase 2
alterparam st_clk = 1
reset
noise v(v1p,v1n) vnoise_ref dec 20 1k 10g
let variance = onoise_total^2
echo "v1 = $&variance" > noise_sampled.txt
foreach cap a f j
  noise v(probe_{$cap}) vnoise_ref dec 20 1k 10g
  let variance = onoise_total^2
  echo "$cap = $&variance" >> noise_sampled.txt
end

* PHASE 2
* INT2 integrates A, F and J; G and C sample for phase 1
alterparam st_clk = 0
reset
noise v(outp,outn) vnoise_ref dec 20 1k 10g
let variance = onoise_total^2
echo "v2 = $&variance" >> noise_sampled.txt
foreach cap g c
  noise v(probe_{$cap}) vnoise_ref dec 20 1k 10g
  let variance = onoise_total^2
  echo "$cap = $&variance" >> noise_sampled.txt
end

* RUN COST
rusage time
.endc
.end
