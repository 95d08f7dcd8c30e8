KELBIQ test control alone in normal mode, supply power at 10 MHz
.include build/sequencer/sequencer.spice
.include spice/kelbiq.spice

* SUPPLY
vdd vdd 0 {vdd}

* CLOCK
vclk clk_src 0 pulse(0 {vdd} 50n 0.3n 0.3n 49.7n 100n)
rclk clk_src clk 50

* LOADS
* each mode line carries its wire and the phase generator's input, about 4 fF while its
* first latch is open (charge drawn by a step of the input in a scratch run of clkgen)
cw_clk clk 0 20f
cw_tmode tmode 0 20f
cw_order3 order3 0 20f
cw_en_sig en_sig 0 104f
cw_en_loop en_loop 0 104f
cw_rst rst 0 104f
cw_tsel tsel 0 104f
cw_mode3 mode3 0 104f
cw_tlvl tlvl 0 20f
cw_tdone tdone 0 20f

* tmode and order3 are left open, held low by their pull-downs, which are counted here
xdut clk tmode order3 en_sig en_loop rst tsel mode3 tlvl tdone vdd 0 test_control

.control
set num_threads=1
save v(clk) v(vdd) i(vdd) v(tmode) v(order3) v(en_sig) v(en_loop) v(rst) v(tsel) v(mode3) v(tlvl)
+ v(tdone)
tran 1n 2.05u

* 15 clock periods after the first ones
meas tran vdd_avg avg v(vdd) from=0.55u to=2.05u
meas tran idd_avg avg i(vdd) from=0.55u to=2.05u
meas tran tmode_max max v(tmode) from=0.55u to=2.05u
meas tran order3_max max v(order3) from=0.55u to=2.05u
let power_uw = -1e6 * vdd_avg * idd_avg
let tmode_mv = 1e3 * tmode_max
let order3_mv = 1e3 * order3_max
print power_uw tmode_mv order3_mv

* normal mode holds en_sig and en_loop high, the others low, and mode3 follows the open order3
meas tran en_sig_min min v(en_sig) from=0.55u to=2.05u
meas tran en_loop_min min v(en_loop) from=0.55u to=2.05u
meas tran rst_max max v(rst) from=0.55u to=2.05u
meas tran tsel_max max v(tsel) from=0.55u to=2.05u
meas tran mode3_max max v(mode3) from=0.55u to=2.05u
meas tran tlvl_max max v(tlvl) from=0.55u to=2.05u
meas tran tdone_max max v(tdone) from=0.55u to=2.05u
let en_sig_low = vdd_avg - en_sig_min
let en_loop_low = vdd_avg - en_loop_min
compose mode_errors values en_sig_low en_loop_low rst_max tsel_max mode3_max tlvl_max tdone_max
let mode_error_mv = 1e3 * vecmax(mode_errors)
print mode_error_mv

* RUN COST
rusage time
.endc
.end
