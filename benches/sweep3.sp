KELBIQ third-order sweep, one coherent 200-sample multi-tone record
.include spice/int1.spice
.include spice/int2.spice
.include spice/sec.spice
.include spice/kelbiq_core.spice
.include benches/normal_mode.inc
.include tests/cases/sweep3.sp
.options klu

xstim in_p in_n vcm_src sweep3_stimulus

* third-order mode from power-up
rorder3 vdd order3 1k

.control
set num_threads=1
save v(clk) v(inp) v(inn) v(out3p) v(out3n) v(vcm)
tran 1n 24.5u 3.9u

linearize v(clk) v(inp) v(inn) v(out3p) v(out3n) v(vcm)
set wr_singlescale
set wr_vecnames
wrdata sweep3.dat v(clk) v(inp) v(inn) v(out3p) v(out3n) v(vcm)

* RUN COST
rusage time
.endc
.end
