* KELBIQ phase generator with its switch loads
.include build/netlist/clkgen.spice
.include build/netlist/tg_sig.spice
.include build/netlist/tg_lvt.spice
.options num_threads=1

* SUPPLIES
vdut vdd_dut 0 {vdd}
vload vdd 0 {vdd}
vmid vcm 0 {vcm}

* CLOCK THROUGH 50 OHM
vclock clk_source 0 pulse(0 {vdd} 5n 0.3n 0.3n 49.7n 100n)
rclock clk_source clk 50

* MODE INPUTS THROUGH 500 OHM
* Changes come 10 ns after a rising clock edge, or with it as the sequencer's 100 ns delay
* gives at 10 MHz, and en_loop also moves once in phase 2. From 700 ns on, each change sits
* on an edge of the capture window around the falling clock edge at 755, 855 or 955 ns.
.param capture_setup=0
.param capture_hold=0.4n
ven_sig en_sig_source 0 pwl(0 {vdd} 215n {vdd} 215.3n 0 505n 0 505.3n {vdd}
+ {755n - capture_setup} {vdd} {755.3n - capture_setup} 0
+ {855n + capture_hold} 0 {855.3n + capture_hold} {vdd})
ven_loop en_loop_source 0 pwl(0 {vdd} 285n {vdd} 285.3n 0 415n 0 415.3n {vdd}
+ {755n + capture_hold} {vdd} {755.3n + capture_hold} 0
+ {955n - capture_setup} 0 {955.3n - capture_setup} {vdd})
vrst rst_source 0 pwl(0 0 305n 0 305.3n {vdd} 515n {vdd} 515.3n 0
+ {755n - capture_setup} 0 {755.3n - capture_setup} {vdd}
+ {855n + capture_hold} {vdd} {855.3n + capture_hold} 0)
vtsel tsel_source 0 pwl(0 0 315n 0 315.3n {vdd} 605n {vdd} 605.3n 0
+ {755n + capture_hold} 0 {755.3n + capture_hold} {vdd}
+ {955n - capture_setup} {vdd} {955.3n - capture_setup} 0)
ren_sig en_sig_source en_sig 500
ren_loop en_loop_source en_loop 500
rrst rst_source rst 500
rtsel tsel_source tsel 500

* ORDER3
* order3 falls in the middle of phase 1 at 230 ns and of phase 2 at 580 ns, and rises
* order3_lag after the falling clock edges at 355 and 855 ns, inside the capture window.
.param order3_lag=0.3n
vorder3 order3_source 0 pwl(0 {vdd} 229.85n {vdd} 230.15n 0
+ {355n + order3_lag} 0 {355.3n + order3_lag} {vdd} 579.85n {vdd} 580.15n 0
+ {855n + order3_lag} 0 {855.3n + order3_lag} {vdd})
rorder3 order3_source order3 500

xdut clk en_sig en_loop rst tsel order3 p1 p1_b p2 p2_b
+ sig_in1 sig_in1_b sig_lcm2 sig_lcm2_b sig_rcm1e sig_rcm1e_b sig_rcm2e sig_rcm2e_b
+ sig_sum1e sig_sum1e_b sig_sum2e sig_sum2e_b
+ loop_in1 loop_in1_b loop_in2 loop_in2_b loop_lcm1 loop_lcm1_b loop_lcm2 loop_lcm2_b
+ loop_rcm1e loop_rcm1e_b loop_rcm2e loop_rcm2e_b loop_sum1e loop_sum1e_b
+ loop_sum2e loop_sum2e_b
+ rst_q rst_q_b tsel_q tsel_q_b m3 m3_b sec_in1 sec_in1_b
+ vdd_dut 0 clkgen

* SWITCH LOADS, BOTH HALVES
xsig_in1_1 vcm vcm sig_in1 sig_in1_b vdd 0 tg_sig
xsig_in1_2 vcm vcm sig_in1 sig_in1_b vdd 0 tg_sig
xsig_in1_3 vcm vcm sig_in1 sig_in1_b vdd 0 tg_sig
xsig_in1_4 vcm vcm sig_in1 sig_in1_b vdd 0 tg_sig
xsig_lcm2_1 vcm vcm sig_lcm2 sig_lcm2_b vdd 0 tg_lvt
xsig_lcm2_2 vcm vcm sig_lcm2 sig_lcm2_b vdd 0 tg_lvt
xsig_lcm2_3 vcm vcm sig_lcm2 sig_lcm2_b vdd 0 tg_lvt
xsig_lcm2_4 vcm vcm sig_lcm2 sig_lcm2_b vdd 0 tg_lvt
xsig_rcm1e_1 vcm vcm sig_rcm1e sig_rcm1e_b vdd 0 tg_lvt
xsig_rcm1e_2 vcm vcm sig_rcm1e sig_rcm1e_b vdd 0 tg_lvt
xsig_rcm2e_1 vcm vcm sig_rcm2e sig_rcm2e_b vdd 0 tg_lvt
xsig_rcm2e_2 vcm vcm sig_rcm2e sig_rcm2e_b vdd 0 tg_lvt
xsig_sum1e_1 vcm vcm sig_sum1e sig_sum1e_b vdd 0 tg_lvt
xsig_sum1e_2 vcm vcm sig_sum1e sig_sum1e_b vdd 0 tg_lvt
xsig_sum2e_1 vcm vcm sig_sum2e sig_sum2e_b vdd 0 tg_lvt
xsig_sum2e_2 vcm vcm sig_sum2e sig_sum2e_b vdd 0 tg_lvt
xloop_in1_1 vcm vcm loop_in1 loop_in1_b vdd 0 tg_sig
xloop_in1_2 vcm vcm loop_in1 loop_in1_b vdd 0 tg_sig
xloop_in1_3 vcm vcm loop_in1 loop_in1_b vdd 0 tg_sig
xloop_in1_4 vcm vcm loop_in1 loop_in1_b vdd 0 tg_sig
xloop_in2_1 vcm vcm loop_in2 loop_in2_b vdd 0 tg_sig
xloop_in2_2 vcm vcm loop_in2 loop_in2_b vdd 0 tg_sig
xloop_lcm1_1 vcm vcm loop_lcm1 loop_lcm1_b vdd 0 tg_lvt
xloop_lcm1_2 vcm vcm loop_lcm1 loop_lcm1_b vdd 0 tg_lvt
xloop_lcm2_1 vcm vcm loop_lcm2 loop_lcm2_b vdd 0 tg_lvt
xloop_lcm2_2 vcm vcm loop_lcm2 loop_lcm2_b vdd 0 tg_lvt
xloop_lcm2_3 vcm vcm loop_lcm2 loop_lcm2_b vdd 0 tg_lvt
xloop_lcm2_4 vcm vcm loop_lcm2 loop_lcm2_b vdd 0 tg_lvt
xloop_rcm1e_1 vcm vcm loop_rcm1e loop_rcm1e_b vdd 0 tg_lvt
xloop_rcm1e_2 vcm vcm loop_rcm1e loop_rcm1e_b vdd 0 tg_lvt
xloop_rcm1e_3 vcm vcm loop_rcm1e loop_rcm1e_b vdd 0 tg_lvt
xloop_rcm1e_4 vcm vcm loop_rcm1e loop_rcm1e_b vdd 0 tg_lvt
xloop_rcm2e_1 vcm vcm loop_rcm2e loop_rcm2e_b vdd 0 tg_lvt
xloop_rcm2e_2 vcm vcm loop_rcm2e loop_rcm2e_b vdd 0 tg_lvt
xloop_sum1e_1 vcm vcm loop_sum1e loop_sum1e_b vdd 0 tg_lvt
xloop_sum1e_2 vcm vcm loop_sum1e loop_sum1e_b vdd 0 tg_lvt
xloop_sum2e_1 vcm vcm loop_sum2e loop_sum2e_b vdd 0 tg_lvt
xloop_sum2e_2 vcm vcm loop_sum2e loop_sum2e_b vdd 0 tg_lvt
xloop_sum2e_3 vcm vcm loop_sum2e loop_sum2e_b vdd 0 tg_lvt
xloop_sum2e_4 vcm vcm loop_sum2e loop_sum2e_b vdd 0 tg_lvt
xrst_q_1 vcm vcm rst_q rst_q_b vdd 0 tg_sig
xrst_q_2 vcm vcm rst_q rst_q_b vdd 0 tg_sig
xrst_q_3 vcm vcm rst_q rst_q_b vdd 0 tg_sig
xrst_q_4 vcm vcm rst_q rst_q_b vdd 0 tg_sig
xtsel_q_1 vcm vcm tsel_q tsel_q_b vdd 0 tg_sig
xtsel_q_2 vcm vcm tsel_q tsel_q_b vdd 0 tg_sig
xsec_in1_1 vcm vcm sec_in1 sec_in1_b vdd 0 tg_sig
xsec_in1_2 vcm vcm sec_in1 sec_in1_b vdd 0 tg_sig

* CMFB SWITCH GATES
* One device stands for the eight small switches of each CMFB cell (1 um NMOS, 2 um PMOS).
xcmfb1_p1 vcm p1 vcm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcmfb2_p1 vcm p1 vcm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcmfb1_p2 vcm p2 vcm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcmfb2_p2 vcm p2 vcm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcmfb1_p1_b vcm p1_b vcm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcmfb2_p1_b vcm p1_b vcm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcmfb1_p2_b vcm p2_b vcm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcmfb2_p2_b vcm p2_b vcm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* WIRE ESTIMATES, 100 FF PER OUTPUT
cw_p1 p1 0 100f
cw_p1_b p1_b 0 100f
cw_p2 p2 0 100f
cw_p2_b p2_b 0 100f
cw_sig_in1 sig_in1 0 100f
cw_sig_in1_b sig_in1_b 0 100f
cw_sig_lcm2 sig_lcm2 0 100f
cw_sig_lcm2_b sig_lcm2_b 0 100f
cw_sig_rcm1e sig_rcm1e 0 100f
cw_sig_rcm1e_b sig_rcm1e_b 0 100f
cw_sig_rcm2e sig_rcm2e 0 100f
cw_sig_rcm2e_b sig_rcm2e_b 0 100f
cw_sig_sum1e sig_sum1e 0 100f
cw_sig_sum1e_b sig_sum1e_b 0 100f
cw_sig_sum2e sig_sum2e 0 100f
cw_sig_sum2e_b sig_sum2e_b 0 100f
cw_loop_in1 loop_in1 0 100f
cw_loop_in1_b loop_in1_b 0 100f
cw_loop_in2 loop_in2 0 100f
cw_loop_in2_b loop_in2_b 0 100f
cw_loop_lcm1 loop_lcm1 0 100f
cw_loop_lcm1_b loop_lcm1_b 0 100f
cw_loop_lcm2 loop_lcm2 0 100f
cw_loop_lcm2_b loop_lcm2_b 0 100f
cw_loop_rcm1e loop_rcm1e 0 100f
cw_loop_rcm1e_b loop_rcm1e_b 0 100f
cw_loop_rcm2e loop_rcm2e 0 100f
cw_loop_rcm2e_b loop_rcm2e_b 0 100f
cw_loop_sum1e loop_sum1e 0 100f
cw_loop_sum1e_b loop_sum1e_b 0 100f
cw_loop_sum2e loop_sum2e 0 100f
cw_loop_sum2e_b loop_sum2e_b 0 100f
cw_rst_q rst_q 0 100f
cw_rst_q_b rst_q_b 0 100f
cw_tsel_q tsel_q 0 100f
cw_tsel_q_b tsel_q_b 0 100f
cw_sec_in1 sec_in1 0 100f
cw_sec_in1_b sec_in1_b 0 100f

* MODE LINE LOADS
* the budget for about 24 static switch gates and their wire
cw_m3 m3 0 150f
cw_m3_b m3_b 0 150f

.control
set num_threads=1

* RUN
save clk i(vdut) p1 p1_b p2 p2_b sig_in1 sig_in1_b sig_lcm2 sig_lcm2_b sig_rcm1e sig_rcm1e_b
+ sig_rcm2e sig_rcm2e_b sig_sum1e sig_sum1e_b sig_sum2e sig_sum2e_b loop_in1 loop_in1_b
+ loop_in2 loop_in2_b loop_lcm1 loop_lcm1_b loop_lcm2 loop_lcm2_b loop_rcm1e loop_rcm1e_b
+ loop_rcm2e loop_rcm2e_b loop_sum1e loop_sum1e_b loop_sum2e loop_sum2e_b
+ rst_q rst_q_b tsel_q tsel_q_b order3 m3 m3_b sec_in1 sec_in1_b
tran 20p 1112n 0 50p

* LINES
let supply = @vdut[dc]
let half = supply / 2
* Lines 1 to 5 are late phase 1, 6 to 9 early phase 1, 10 to 13 late phase 2, 14 to 17 early
* phase 2. Each line and its complement drive one gate pair.
set lines = ( p1 sig_in1 loop_in1 loop_lcm1 sec_in1 sig_rcm1e sig_sum1e loop_rcm1e loop_sum1e
+ p2 sig_lcm2 loop_in2 loop_lcm2 sig_rcm2e sig_sum2e loop_rcm2e loop_sum2e )
set complements = ( p1_b sig_in1_b loop_in1_b loop_lcm1_b sec_in1_b sig_rcm1e_b sig_sum1e_b
+ loop_rcm1e_b loop_sum1e_b p2_b sig_lcm2_b loop_in2_b loop_lcm2_b sig_rcm2e_b sig_sum2e_b
+ loop_rcm2e_b loop_sum2e_b )
set others = ( rst_q rst_q_b tsel_q tsel_q_b )
set modes = ( m3 m3_b )

* TIMING IN TWO ALL-ENABLED CYCLES
* order3 is high in both, so sec_in1 is timed with the other lines.
* A gate pair conducts from the earlier to the later of its two lines' crossings of vdd/2.
* Each cycle is read at phase 1 start, phase 2 start and the next phase 1 start.
let nonoverlap = 1
let phase_width = 1
let lead_min = 1
let lead_max = -1
let rise_lag = -1
let p2_fall = -1
foreach cycle 100 1000
  let start1 = $cycle * 1n
  let start2 = start1 + 50n
  let start3 = start1 + 100n
  meas tran clock_rise when v(clk)=$&half rise=1 td=$&start1
  let on1_min = 1
  let off1_max = -1
  let on2_min = 1
  let off2_max = -1
  let late_on_min = vector(2) + 1
  let early_on_max = vector(2) * 0 - 1
  let late_off_min = vector(2) + 1
  let late_off_max = vector(2) * 0 - 1
  let early_off_min = vector(2) + 1
  let early_off_max = vector(2) * 0 - 1
  let k = 1
  while k <= 17
    meas tran true_a when v($lines[$&k])=$&half cross=1 td=$&start1
    meas tran true_b when v($lines[$&k])=$&half cross=1 td=$&start2
    meas tran true_c when v($lines[$&k])=$&half cross=1 td=$&start3
    meas tran comp_a when v($complements[$&k])=$&half cross=1 td=$&start1
    meas tran comp_b when v($complements[$&k])=$&half cross=1 td=$&start2
    meas tran comp_c when v($complements[$&k])=$&half cross=1 td=$&start3
    if k <= 9
      let phase = 0
      let pair_on = true_a
      if comp_a < pair_on
        let pair_on = comp_a
      end
      let pair_off = true_b
      if comp_b > pair_off
        let pair_off = comp_b
      end
      let true_width = true_b - true_a
      let comp_width = comp_b - comp_a
      if pair_on < on1_min
        let on1_min = pair_on
      end
      if pair_off > off1_max
        let off1_max = pair_off
      end
    else
      let phase = 1
      let pair_off = true_a
      if comp_a > pair_off
        let pair_off = comp_a
      end
      let pair_on = true_b
      if comp_b < pair_on
        let pair_on = comp_b
      end
      let true_width = true_c - true_b
      let comp_width = comp_c - comp_b
      if pair_off > off2_max
        let off2_max = pair_off
      end
      if pair_on < on2_min
        let on2_min = pair_on
      end
      if pair_off - clock_rise > p2_fall
        let p2_fall = pair_off - clock_rise
      end
    end
    if true_width < phase_width
      let phase_width = true_width
    end
    if comp_width < phase_width
      let phase_width = comp_width
    end
    let early = 0
    if k > 5
      if k <= 9
        let early = 1
      end
    end
    if k > 13
      let early = 1
    end
    if early > 0
      if pair_on > early_on_max[phase]
        let early_on_max[phase] = pair_on
      end
      if pair_off < early_off_min[phase]
        let early_off_min[phase] = pair_off
      end
      if pair_off > early_off_max[phase]
        let early_off_max[phase] = pair_off
      end
    else
      if pair_on < late_on_min[phase]
        let late_on_min[phase] = pair_on
      end
      if pair_off < late_off_min[phase]
        let late_off_min[phase] = pair_off
      end
      if pair_off > late_off_max[phase]
        let late_off_max[phase] = pair_off
      end
    end
    let k = k + 1
  end

  if on1_min - off2_max < nonoverlap
    let nonoverlap = on1_min - off2_max
  end
  if on2_min - off1_max < nonoverlap
    let nonoverlap = on2_min - off1_max
  end
  let phase = 0
  while phase <= 1
    if late_off_min[phase] - early_off_max[phase] < lead_min
      let lead_min = late_off_min[phase] - early_off_max[phase]
    end
    if late_off_max[phase] - early_off_min[phase] > lead_max
      let lead_max = late_off_max[phase] - early_off_min[phase]
    end
    if early_on_max[phase] - late_on_min[phase] > rise_lag
      let rise_lag = early_on_max[phase] - late_on_min[phase]
    end
    let phase = phase + 1
  end
end

* EDGES, 10 TO 90 %
let low = 0.1 * supply
let high = 0.9 * supply
let edge = -1
foreach line $lines $complements
  meas tran edge_rise trig v($line) val=$&low rise=1 td=100n targ v($line) val=$&high rise=1 td=100n
  meas tran edge_fall trig v($line) val=$&high fall=1 td=100n targ v($line) val=$&low fall=1 td=100n
  if edge_rise > edge
    let edge = edge_rise
  end
  if edge_fall > edge
    let edge = edge_fall
  end
end
foreach line $others
  meas tran edge_rise trig v($line) val=$&low rise=1 td=300n targ v($line) val=$&high rise=1 td=300n
  meas tran edge_fall trig v($line) val=$&high fall=1 td=300n targ v($line) val=$&low fall=1 td=300n
  if edge_rise > edge
    let edge = edge_rise
  end
  if edge_fall > edge
    let edge = edge_fall
  end
end

* CAPTURE EDGE
* Each check reads one line 25 ns into a phase. A mode captured at the falling edge of cycle k
* reaches phase 2 of cycle k but not phase 1, which tells this capture from a rising-edge one.
set checked = ( sig_lcm2 sig_lcm2 sig_sum1e sig_sum1e sig_in1
+ loop_lcm1 loop_lcm2 loop_lcm1 rst_q rst_q tsel_q tsel_q
+ loop_lcm2 loop_lcm1 sig_lcm2 sig_lcm2 sig_sum1e sig_sum1e rst_q rst_q tsel_q tsel_q
+ sig_lcm2 sig_lcm2 sig_lcm2 sig_lcm2 rst_q rst_q rst_q rst_q
+ loop_lcm2 loop_lcm2 loop_lcm2 tsel_q tsel_q tsel_q )
compose check_time values 180 280 230 330 280
+ 330 380 430 330 380 330 380
+ 480 530 480 580 530 630 530 580 630 680
+ 680 780 880 980 730 780 880 980
+ 780 880 980 780 880 980
compose check_level values 1 0 1 0 1
+ 1 0 0 0 1 0 1
+ 1 1 0 1 0 1 1 0 1 0
+ 1 0 0 1 0 1 1 0
+ 1 0 1 0 1 0
let checks = length(check_time)
let wrong_phase = 0
let k = 1
while k <= checks
  let moment = check_time[k - 1] * 1n
  meas tran level find v($checked[$&k]) at=$&moment
  let expected = check_level[k - 1]
  if (level gt half) ne expected
    let wrong_phase = wrong_phase + 1
    echo "wrong level on $checked[$&k] at $&moment s"
  end
  let k = k + 1
end

* RST_Q AND TSEL_Q IN THE GAP BEFORE PHASE 2
* Every change of the two levels must cross vdd/2 after phase 1 ends and before phase 2 starts.
let mode_changes = 0
let after_p1 = 1
let before_p2 = 1
foreach cycle 305 505 605 705 805 905
  let begin = $cycle * 1n + 45n
  let finish = $cycle * 1n + 60n
  meas tran p1_fall when v(p1)=$&half fall=1 td=$&begin
  meas tran p1_b_rise when v(p1_b)=$&half rise=1 td=$&begin
  meas tran p2_rise when v(p2)=$&half rise=1 td=$&begin
  meas tran p2_b_fall when v(p2_b)=$&half fall=1 td=$&begin
  let p1_off = p1_fall
  if p1_b_rise > p1_off
    let p1_off = p1_b_rise
  end
  let p2_on = p2_rise
  if p2_b_fall < p2_on
    let p2_on = p2_b_fall
  end
  foreach line $others
    meas tran level_before find v($line) at=$&begin
    meas tran level_after find v($line) at=$&finish
    if abs(level_after - level_before) > half
      meas tran change when v($line)=$&half cross=1 td=$&begin
      let mode_changes = mode_changes + 1
      if change - p1_off < after_p1
        let after_p1 = change - p1_off
      end
      if p2_on - change < before_p2
        let before_p2 = p2_on - change
      end
    end
  end
end
if mode_changes ne 16
  echo "ERROR: $&mode_changes changes of rst_q and tsel_q seen where 16 are driven"
  let after_p1 = -1
  let before_p2 = -1
end

* ORDER3 MODE LINES
* m3 and m3_b may cross vdd/2 only after phase 1 ends and before phase 2 starts, and
* must stay flat from there to the next cycle's gap. Their level in phase 2 is checked
* against order3 wherever the capture is not in doubt (2 below: the edge came inside the
* capture window, so either cycle may take it).
compose m3_expected values 1 0 2 1 1 0 0 2 1 1
let m3_edge = -1
foreach line $modes
  meas tran edge_rise trig v($line) val=$&low rise=1 td=200n targ v($line) val=$&high rise=1 td=200n
  meas tran edge_fall trig v($line) val=$&high fall=1 td=200n targ v($line) val=$&low fall=1 td=200n
  if edge_rise > m3_edge
    let m3_edge = edge_rise
  end
  if edge_fall > m3_edge
    let m3_edge = edge_fall
  end
end
let m3_changes = 0
let m3_outside = 0
let m3_wrong = 0
let m3_after_p1 = 1
let m3_before_p2 = 1
let m3_high = vector(11) * 0
meas tran m3_first find v(m3) at=65n
let m3_high[0] = m3_first gt half
let index = 0
foreach cycle 105 205 305 405 505 605 705 805 905 1005
  let begin = $cycle * 1n + 45n
  let finish = $cycle * 1n + 60n
  let next_gap = begin + 100n
  if next_gap > 1110n
    let next_gap = 1110n
  end
  meas tran p1_fall when v(p1)=$&half fall=1 td=$&begin
  meas tran p1_b_rise when v(p1_b)=$&half rise=1 td=$&begin
  meas tran p2_rise when v(p2)=$&half rise=1 td=$&begin
  meas tran p2_b_fall when v(p2_b)=$&half fall=1 td=$&begin
  let p1_off = p1_fall
  if p1_b_rise > p1_off
    let p1_off = p1_b_rise
  end
  let p2_on = p2_rise
  if p2_b_fall < p2_on
    let p2_on = p2_b_fall
  end
  foreach line $modes
    meas tran level_before find v($line) at=$&begin
    meas tran level_after find v($line) at=$&finish
    if abs(level_after - level_before) > half
      meas tran change when v($line)=$&half cross=1 td=$&begin
      let m3_changes = m3_changes + 1
      if change - p1_off < m3_after_p1
        let m3_after_p1 = change - p1_off
      end
      if p2_on - change < m3_before_p2
        let m3_before_p2 = p2_on - change
      end
    end
    meas tran swing_high max v($line) from=$&finish to=$&next_gap
    meas tran swing_low min v($line) from=$&finish to=$&next_gap
    if swing_high - swing_low > 0.1 * supply
      let m3_outside = m3_outside + 1
      echo "$line moves between $&finish and $&next_gap s"
    end
  end
  meas tran m3_level find v(m3) at=$&finish
  meas tran m3_b_level find v(m3_b) at=$&finish
  let slot = index + 1
  let m3_high[slot] = m3_level gt half
  if (m3_b_level gt half) eq (m3_level gt half)
    let m3_wrong = m3_wrong + 1
    echo "m3 and m3_b agree at $&finish s"
  end
  if m3_expected[index] lt 2
    if (m3_level gt half) ne m3_expected[index]
      let m3_wrong = m3_wrong + 1
      echo "wrong level on m3 at $&finish s"
    end
  else
    echo "order3 edge in the capture window: m3 at $&m3_level V at $&finish s"
  end
  let index = index + 1
end

* SEC_IN1 PULSES
* Every phase 1 holds either a whole pulse, as wide as p1's within 1 ns and reaching 90 %
* of vdd, or none below 10 % of vdd. A pulse is due exactly where m3 was high in the phase
* 2 before.
let sec_pulses = 0
let sec_runts = 0
let sec_wrong = 0
let sec_width_error = 0
let index = 0
foreach cycle 105 205 305 405 505 605 705 805 905 1005
  let begin = $cycle * 1n
  let finish = begin + 100n
  if finish > 1110n
    let finish = 1110n
  end
  meas tran sec_peak max v(sec_in1) from=$&begin to=$&finish
  meas tran sec_b_low min v(sec_in1_b) from=$&begin to=$&finish
  let present = 0
  if sec_peak > 0.9 * supply
    let present = 1
    meas tran sec_rise when v(sec_in1)=$&half rise=1 td=$&begin
    meas tran sec_fall when v(sec_in1)=$&half fall=1 td=$&begin
    meas tran p1_rise when v(p1)=$&half rise=1 td=$&begin
    meas tran p1_fall when v(p1)=$&half fall=1 td=$&begin
    let width_error = abs((sec_fall - sec_rise) - (p1_fall - p1_rise))
    if width_error > sec_width_error
      let sec_width_error = width_error
    end
    if width_error > 1n
      let sec_runts = sec_runts + 1
      echo "sec_in1 pulse of the wrong width after $&begin s"
    else
      let sec_pulses = sec_pulses + 1
    end
    if sec_b_low > 0.1 * supply
      let sec_runts = sec_runts + 1
      echo "sec_in1_b does not follow after $&begin s"
    end
  else
    if sec_peak > 0.1 * supply
      let sec_runts = sec_runts + 1
      echo "sec_in1 runt after $&begin s"
    end
    if sec_b_low < 0.9 * supply
      let sec_runts = sec_runts + 1
      echo "sec_in1_b runt after $&begin s"
    end
  end
  if present ne m3_high[index]
    let sec_wrong = sec_wrong + 1
    echo "sec_in1 pulse $&present after $&begin s against m3 high in the phase 2 before"
  end
  let index = index + 1
end

* QUIET LINES
* No line may move in the 10 ns after order3 changes in the middle of a phase.
let quiet_move = 0
foreach moment 230n 580n
  let from_time = $moment - 1n
  let to_time = $moment + 10n
  foreach line $lines $complements $others $modes
    meas tran swing_high max v($line) from=$&from_time to=$&to_time
    meas tran swing_low min v($line) from=$&from_time to=$&to_time
    if swing_high - swing_low > quiet_move
      let quiet_move = swing_high - swing_low
    end
  end
end

* SUPPLY CURRENT OVER ONE ENABLED CYCLE
meas tran supply_current avg i(vdut) from=105n to=205n

* GLITCHES AROUND THE MODE CHANGES
* Every interval between successive crossings of 25, 50 or 75 % of vdd from 200 ns on is a
* pulse, and one shorter than 40 ns is counted.
let window = time ge 200n
let first = length(time) - mean(window) * length(time)
let last = length(time) - 1
let glitches = 0
foreach fraction 0.25 0.5 0.75
  let level = $fraction * supply
  foreach line $lines $complements $others $modes
    let above = v($line) gt level
    let part = above[first,last]
    let points = length(part)
    let steps = abs(part[1,points-1] - part[0,points-2])
    let crossings = mean(steps) * length(steps)
    let k = 1
    let previous = 0
    while k <= crossings
      meas tran crossing when v($line)=$&level cross=$&k td=200n
      if k > 1
        if crossing - previous < 40n
          let glitches = glitches + 1
        end
      end
      let previous = crossing
      let k = k + 1
    end
  end
end

* FIGURES
let nonoverlap_ns = nonoverlap * 1e9
let early_lead_min_ns = lead_min * 1e9
let early_lead_max_ns = lead_max * 1e9
let early_rise_lag_ns = rise_lag * 1e9
let phase_width_ns = phase_width * 1e9
let edge_ns = edge * 1e9
let p2_fall_after_clk_ns = p2_fall * 1e9
let idd_ua = -supply_current * 1e6
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "early_lead_min_ns = $&early_lead_min_ns"
echo "early_lead_max_ns = $&early_lead_max_ns"
echo "early_rise_lag_ns = $&early_rise_lag_ns"
echo "phase_width_ns = $&phase_width_ns"
echo "edge_ns = $&edge_ns"
echo "p2_fall_after_clk_ns = $&p2_fall_after_clk_ns"
echo "idd_ua = $&idd_ua"
let mode_after_p1_ns = after_p1 * 1e9
let mode_before_p2_ns = before_p2 * 1e9
echo "glitches = $&glitches"
echo "wrong_phase = $&wrong_phase of $&checks"
echo "mode_changes = $&mode_changes"
echo "mode_after_p1_ns = $&mode_after_p1_ns"
echo "mode_before_p2_ns = $&mode_before_p2_ns"
let m3_edge_ns = m3_edge * 1e9
let m3_after_p1_ns = m3_after_p1 * 1e9
let m3_before_p2_ns = m3_before_p2 * 1e9
let sec_width_error_ns = sec_width_error * 1e9
let quiet_move_mv = quiet_move * 1e3
echo "m3_changes = $&m3_changes"
echo "m3_after_p1_ns = $&m3_after_p1_ns"
echo "m3_before_p2_ns = $&m3_before_p2_ns"
echo "m3_edge_ns = $&m3_edge_ns"
echo "m3_outside = $&m3_outside"
echo "m3_wrong = $&m3_wrong"
echo "sec_pulses = $&sec_pulses"
echo "sec_runts = $&sec_runts"
echo "sec_wrong = $&sec_wrong"
echo "sec_width_error_ns = $&sec_width_error_ns"
echo "quiet_move_mv = $&quiet_move_mv"
.endc
.end
