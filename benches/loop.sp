KELBIQ OTA loop stability, balanced Tian probes in every switch state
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* STATES
* phase1: INT1 and the section integrate, INT2 holds; phase2: the reverse; reset and
* testhold: test mode, held in phase 1 as the sequencer leaves them. Each state runs in
* second-order mode and again in third-order mode (suffix 3), where INT2 takes its other
* units and the section is on. In second-order mode the section's bias is off, so it has no
* loop to judge.
set states = ( phase1 phase2 reset testhold phase1_3 phase2_3 reset_3 testhold_3 )
set clk_level = ( 1 0 1 1 1 0 1 1 )
set en_sig_level = ( 1 1 0 0 1 1 0 0 )
set en_loop_level = ( 1 1 0 0 1 1 0 0 )
set rst_level = ( 0 0 1 0 0 0 1 0 )
set tsel_level = ( 0 0 0 1 0 0 0 1 )
set order3_level = ( 0 0 0 0 1 1 1 1 )
set otas = ( 2 2 2 2 3 3 3 3 )
set modes = ( dm cm )
foreach index 1 2 3 4 5 6 7 8
  set state = $states[$index]
  alterparam st_clk = $clk_level[$index]
  alterparam st_en_sig = $en_sig_level[$index]
  alterparam st_en_loop = $en_loop_level[$index]
  alterparam st_rst = $rst_level[$index]
  alterparam st_tsel = $tsel_level[$index]
  alterparam st_order3 = $order3_level[$index]
  reset

  * OPERATING POINT
  * the measurement checks every switch gate of the state against the rail it needs, and
  * that no latch keeper carries current
  op
  print v(vdd) v(p1) v(p1_b) v(p2) v(p2_b) v(sig_in1) v(sig_in1_b) v(sig_lcm2) v(sig_lcm2_b) v(sig_rcm1e) v(sig_rcm1e_b) v(sig_rcm2e) v(sig_rcm2e_b) v(sig_sum1e) v(sig_sum1e_b) v(sig_sum2e) v(sig_sum2e_b) v(loop_in1) v(loop_in1_b) v(loop_in2) v(loop_in2_b) v(loop_lcm1) v(loop_lcm1_b) v(loop_lcm2) v(loop_lcm2_b) v(loop_rcm1e) v(loop_rcm1e_b) v(loop_rcm2e) v(loop_rcm2e_b) v(loop_sum1e) v(loop_sum1e_b) v(loop_sum2e) v(loop_sum2e_b) v(rst_q) v(rst_q_b) v(tsel_q) v(tsel_q_b) v(m3) v(m3_b) v(sec_in1) v(sec_in1_b) > gates_{$state}.txt
  foreach latch en_sig_l1 en_loop_l1 rst_l1 tsel_l1 en_sig_l2 en_loop_l2 rst_g tsel_g order3_l1 order3_l2 order3_g
    let keep_{$latch} = @rkeep_{$latch}_h[i] + @rkeep_{$latch}_l[i]
  end
  print keep_en_sig_l1 keep_en_loop_l1 keep_rst_l1 keep_tsel_l1 keep_en_sig_l2 keep_en_loop_l2 keep_rst_g keep_tsel_g keep_order3_l1 keep_order3_l2 keep_order3_g > keepers_{$state}.txt
  let cm1_err_mv_{$state} = 1e3 * ((v(v1p) + v(v1n)) / 2 - v(vcm))
  let cm2_err_mv_{$state} = 1e3 * ((v(outp) + v(outn)) / 2 - v(vcm))
  let cm3_err_mv_{$state} = 1e3 * ((v(out3p) + v(out3n)) / 2 - v(vcm))
  print cm1_err_mv_{$state} cm2_err_mv_{$state} cm3_err_mv_{$state}

  * an operating point more than 10 mV off vcm makes the margins meaningless, so this
  * state writes no loop gain and the measurement fails for want of it
  let cm_off = abs(cm1_err_mv_{$state}) gt 10 or abs(cm2_err_mv_{$state}) gt 10 or abs(cm3_err_mv_{$state}) gt 10
  set state_ok = 1
  if cm_off
    echo "loop: the $state operating point is more than 10 mV from vcm"
    set state_ok = 0
  end

  * PROBE RUNS
  * per OTA and mode: voltage injection, then current injection; the port quantities are
  * vd = vp - vn with id = (ip - in)/2, and vc = (vp + vn)/2 with ic = ip + in
  set last_ota = $otas[$index]
  foreach ota 1 2 3
    if $ota gt $last_ota
      continue
    end
    foreach mode 1 2
      if $mode eq 1
        alter @vpr{$ota}p[acmag] = 0.5
        alter @vpr{$ota}n[acmag] = -0.5
      else
        alter @vpr{$ota}p[acmag] = 1
        alter @vpr{$ota}n[acmag] = 1
      end
      ac dec 20 1k 10g
      set injected = $curplot
      alter @vpr{$ota}p[acmag] = 0
      alter @vpr{$ota}n[acmag] = 0
      if $mode eq 1
        alter @ipr{$ota}p[acmag] = 1
        alter @ipr{$ota}n[acmag] = -1
      else
        alter @ipr{$ota}p[acmag] = 0.5
        alter @ipr{$ota}n[acmag] = 0.5
      end
      ac dec 20 1k 10g
      alter @ipr{$ota}p[acmag] = 0
      alter @ipr{$ota}n[acmag] = 0
      let vp1 = {$injected}.v(oa{$ota}p)
      let vn1 = {$injected}.v(oa{$ota}n)
      let vp2 = v(oa{$ota}p)
      let vn2 = v(oa{$ota}n)
      let ip1 = {$injected}.i(vpr{$ota}p)
      let in1 = {$injected}.i(vpr{$ota}n)
      let ip2 = i(vpr{$ota}p)
      let in2 = i(vpr{$ota}n)
      if $mode eq 1
        let v_voltage = vp1 - vn1
        let i_voltage = (ip1 - in1) / 2
        let v_current = vp2 - vn2
        let i_current = (ip2 - in2) / 2
      else
        let v_voltage = (vp1 + vn1) / 2
        let i_voltage = ip1 + in1
        let v_current = (vp2 + vn2) / 2
        let i_current = ip2 + in2
      end
      if $state_ok eq 1
        wrdata loop_{$state}_{$ota}_{$modes[$mode]}.dat v_voltage i_voltage v_current i_current
      end
    end
  end
end

* RUN COST
rusage time
.endc
.end
