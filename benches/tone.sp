KELBIQ tone at 546.875 kHz, 128-sample coherent record
.include spice/int1.spice
.include spice/int2.spice
.include spice/sec.spice
.include spice/kelbiq_core.spice
.include benches/normal_mode.inc
.include tests/cases/tone.sp
.options klu

* second-order mode
rorder3 order3 0 1k

xstim in_p in_n vcm_src tone_stimulus

.control
set num_threads=1
save v(clk) v(inp) v(inn) v(outp) v(outn) v(vcm) v(vdd) i(vdd)
tran 1n 17.3u 3.9u

* RECORD WINDOW
* periods 40 to 167 after the first rising edge at 50 ns
meas tran vdd_avg avg v(vdd) from=4.05u to=16.85u
meas tran idd_avg avg i(vdd) from=4.05u to=16.85u
let power_mw = -1e3 * vdd_avg * idd_avg
print power_mw

linearize v(clk) v(inp) v(inn) v(outp) v(outn) v(vcm)
set wr_singlescale
set wr_vecnames
wrdata tone.dat v(clk) v(inp) v(inn) v(outp) v(outn) v(vcm)

* RUN COST
rusage time
.endc
.end
