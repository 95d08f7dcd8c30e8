KELBIQ model bench: short multi-tone record of the whole core
* python3 -m kelbiq.model_bench runs this deck with the corner, the cells, the SPICE levels
* above them and the generated stimulus included after the title line
.include benches/normal_mode.inc
.options klu

* second-order mode
rorder3 order3 0 1k

xstim in_p in_n vcm_src record_stimulus

.control
set num_threads=1
save v(clk) v(inp) v(inn) v(outp) v(outn) v(vcm)
tran 1n 8.25u 2.9u
set wr_singlescale
set wr_vecnames
wrdata record.dat v(clk) v(inp) v(inn) v(outp) v(outn) v(vcm)

* RUN COST
rusage time
.endc
.end
