KELBIQ model bench: both integrators accumulate with the loop branches parked
* python3 -m kelbiq.model_bench runs this deck with the corner, the cells, the SPICE levels
* above them and the generated stimulus included after the title line
.options klu

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vcm vcm_src 0 {vcm}
rcm vcm_src vcm 50
iref vdd iref {iref}

* CLOCK
* 10 MHz through 50 ohm, rising edges at 50 ns + k 100 ns
vclk clk_src 0 pulse(0 {vdd} 50n 0.3n 0.3n 49.7n 100n)
rclk clk_src clk 50

* MODE NETS
* A, C and F stay parked, so INT1 takes G x and INT2 takes J x every cycle. rst holds both
* integrators at zero for the first 2.5 us, while the CMFB brings both output common modes
* from the operating point, near vdd, to vcm.
ren_sig vdd en_sig 1k
ren_loop en_loop 0 1k
xreset rst_src reset_stimulus
rrst rst_src rst 1k
rtsel tsel 0 1k

* INPUT
* held staircase, 500 ohm a side
xstim in_p in_n vcm_src block_stimulus
rinp in_p inp 500
rinn in_n inn 500

* LOADS
coutp outp 0 0.2p
coutn outn 0 0.2p
cout3p out3p 0 0.2p
cout3n out3n 0 0.2p

* second-order mode
rorder3 order3 0 1k
xdut inp inn outp outn out3p out3n vcm iref clk en_sig en_loop rst tsel order3 testp testn
+ vdd 0 kelbiq_core

.control
set num_threads=1
save v(clk) v(inp) v(inn) v(outp) v(outn) v(vcm) v(xdut.v1p) v(xdut.v1n) v(xdut.sum1p) v(xdut.sum1n) v(xdut.sum2p) v(xdut.sum2n)
tran 1n 5.85u 2.45u
set wr_singlescale
set wr_vecnames
wrdata blocks.dat v(clk) v(inp) v(inn) v(outp) v(outn) v(vcm) v(xdut.v1p) v(xdut.v1n) v(xdut.sum1p) v(xdut.sum1n) v(xdut.sum2p) v(xdut.sum2n)

* RUN COST
rusage time
.endc
.end
