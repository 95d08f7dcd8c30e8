KELBIQ sweep, one coherent 200-sample multi-tone record
.include spice/int1.spice
.include spice/int2.spice
.include spice/sec.spice
.include spice/kelbiq_core.spice
.include benches/normal_mode.inc
.include tests/cases/sweep.sp
.options klu

* second-order mode
rorder3 order3 0 1k

xstim in_p in_n vcm_src sweep_stimulus

.control
set num_threads=1
save v(clk) v(inp) v(inn) v(outp) v(outn) v(vcm)
tran 1n 24.5u 3.9u

linearize v(clk) v(inp) v(inn) v(outp) v(outn) v(vcm)
set wr_singlescale
set wr_vecnames
wrdata sweep.dat v(clk) v(inp) v(inn) v(outp) v(outn) v(vcm)

* RUN COST
rusage time
.endc
.end
