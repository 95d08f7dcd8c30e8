KELBIQ core start-up in third-order mode from a 1 us supply ramp, clocks and a tone running
.include spice/int1.spice
.include spice/int2.spice
.include spice/sec.spice
.include spice/kelbiq_core.spice
.include tests/cases/startup.sp
.include benches/startup_core.inc
.options klu

* third-order mode, order3 following the ramping supply
rorder3 vdd order3 1k

.control
set num_threads=1
save v(clk) v(vdd) i(vdd) v(vcm_src) v(inp) v(inn) v(xdut.v1p) v(xdut.v1n) v(outp) v(outn) v(out3p) v(out3n)
tran 1n 7.35u uic

* RECORD WINDOW
* periods 40 to 71 after the first rising edge at 50 ns
meas tran vdd_avg avg v(vdd) from=4.05u to=7.25u
meas tran idd_avg avg i(vdd) from=4.05u to=7.25u
let power_mw = -1e3 * vdd_avg * idd_avg
print power_mw

linearize v(clk) v(vdd) v(vcm_src) v(inp) v(inn) v(xdut.v1p) v(xdut.v1n) v(outp) v(outn) v(out3p) v(out3n)

* common modes are judged against the reference source, because the switches that take
* plates to vcm kick the pin side by tens of mV for a fraction of a ns at each edge
let vcm_ref = v(vcm_src)
let v1p = v(xdut.v1p)
let v1n = v(xdut.v1n)
set wr_singlescale
set wr_vecnames
wrdata startup3.dat v(clk) v(vdd) vcm_ref v(inp) v(inn) v1p v1n v(outp) v(outn) v(out3p) v(out3n)

* RUN COST
rusage time
.endc
.end
