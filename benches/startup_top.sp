KELBIQ top start-up from a 1 us supply ramp with tmode and order3 open, clocks and a tone running
.include spice/int1.spice
.include spice/int2.spice
.include spice/sec.spice
.include spice/kelbiq_core.spice
.include build/sequencer/sequencer.spice
.include spice/kelbiq.spice
.include tests/cases/startup.sp
.options klu

* SUPPLY AND REFERENCES
* every node starts at 0 V; supply, vcm and iref ramp together over 1 us
vdd vdd 0 pwl(0 0 1u {vdd})
vcm vcm_src 0 pwl(0 0 1u {vcm})
rcm vcm_src vcm 50
iref vdd iref pwl(0 0 1u {iref})

* CLOCK
* the driver's swing follows the ramping supply
vclk_ideal clk_level 0 pulse(0 1 50n 0.3n 0.3n 49.7n 100n)
bclk clk_src 0 v = v(vdd) * v(clk_level)
rclk clk_src clk 50

* INPUT
* held tone about the ramping vcm from the first rising edge, 500 ohm a side
xstim in_p in_n vcm_src startup_stimulus
rinp in_p inp 500
rinn in_n inn 500

* LOADS
coutp outp 0 0.2p
coutn outn 0 0.2p
cout3p out3p 0 0.2p
cout3n out3n 0 0.2p
ctlvl tlvl 0 50f
ctdone tdone 0 50f

* OPEN TMODE AND ORDER3
* Only the top's pull-downs hold tmode and order3 low. An open pin still leaks, so the
* bench draws 10 nA into each from vdd, the direction that would arm the sequencer or
* select third-order mode.
ileak vdd tmode 10n
ileak_order3 vdd order3 10n

xdut inp inn outp outn out3p out3n vcm iref clk tmode order3 testp testn tlvl tdone vdd 0 kelbiq

.control
set num_threads=1
save v(clk) v(vdd) i(vdd) v(vcm_src) v(inp) v(inn) v(xdut.xcore.v1p) v(xdut.xcore.v1n) v(outp) v(outn) v(tmode)
+ v(order3)
tran 1n 7.35u uic

* RECORD WINDOW
* periods 40 to 71 after the first rising edge at 50 ns
meas tran vdd_avg avg v(vdd) from=4.05u to=7.25u
meas tran idd_avg avg i(vdd) from=4.05u to=7.25u
let power_mw = -1e3 * vdd_avg * idd_avg
print power_mw

* the open tmode and order3 once the supply is up
meas tran tmode_max max v(tmode) from=1u to=7.35u
meas tran order3_max max v(order3) from=1u to=7.35u
let tmode_max_mv = 1e3 * tmode_max
let order3_max_mv = 1e3 * order3_max
print tmode_max_mv order3_max_mv

linearize v(clk) v(vdd) v(vcm_src) v(inp) v(inn) v(xdut.xcore.v1p) v(xdut.xcore.v1n) v(outp) v(outn)

* common modes are judged against the reference source, because the switches that take
* plates to vcm kick the pin side by tens of mV for a fraction of a ns at each edge
let vcm_ref = v(vcm_src)
let v1p = v(xdut.xcore.v1p)
let v1n = v(xdut.xcore.v1n)
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(clk) v(vdd) vcm_ref v(inp) v(inn) v1p v1n v(outp) v(outn)

* RUN COST
rusage time
.endc
.end
