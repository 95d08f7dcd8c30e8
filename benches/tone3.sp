KELBIQ third-order tone at 546.875 kHz after an order3 edge, 128-sample coherent record
.include spice/int1.spice
.include spice/int2.spice
.include spice/sec.spice
.include spice/kelbiq_core.spice
.include benches/normal_mode.inc
.include tests/cases/tone3.sp
.options klu

xstim in_p in_n vcm_src tone3_stimulus

* MODE EDGE
* order3 rises 2 ns after the rising edge that starts period 20, as the sequencer hands it on
xorder3 order3_src order3_stimulus
rorder3 order3_src order3 1k

.control
set num_threads=1
save v(clk) v(inp) v(inn) v(out3p) v(out3n) v(vcm) v(vdd) i(vdd)
tran 1n 19.05u 2u

* RECORD WINDOW
* periods 60 to 187 after the first rising edge at 50 ns
meas tran vdd_avg avg v(vdd) from=6.05u to=18.85u
meas tran idd_avg avg i(vdd) from=6.05u to=18.85u
let power_mw = -1e3 * vdd_avg * idd_avg
print power_mw

linearize v(clk) v(inp) v(inn) v(out3p) v(out3n) v(vcm)
set wr_singlescale
set wr_vecnames
wrdata tone3.dat v(clk) v(inp) v(inn) v(out3p) v(out3n) v(vcm)

* RUN COST
rusage time
.endc
.end
