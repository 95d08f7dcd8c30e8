KELBIQ test-mode capacitor ratios, two DC levels, the bench in place of the sequencer
.include spice/int1.spice
.include spice/int2.spice
.include spice/kelbiq_core.spice
.include tests/cases/ratio.sp

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vcm vcm_src 0 {vcm}
rcm vcm_src vcm 50
iref vdd iref {iref}

* TESTER
* slow clock, levels and mode controls, each through a source resistance
xstim clk_src in_p in_n vcm_src en_sig_src en_loop_src rst_src tsel_src ratio_stimulus
rclk clk_src clk 50
rinp in_p inp 500
rinn in_n inn 500
ren_sig en_sig_src en_sig 1k
ren_loop en_loop_src en_loop 1k
rrst rst_src rst 1k
rtsel tsel_src tsel 1k

* LOADS
* tester probes on the test pins, the next stage on the outputs
ctestp testp 0 2p
ctestn testn 0 2p
coutp outp 0 0.2p
coutn outn 0 0.2p

xdut inp inn outp outn vcm iref clk en_sig en_loop rst tsel testp testn vdd 0 kelbiq_core

.control
set num_threads=1
save v(clk) v(testp) v(testn) v(outp) v(outn)
tran 1n 18.85u
linearize v(clk) v(testp) v(testn) v(outp) v(outn)
set wr_singlescale
set wr_vecnames
wrdata ratio.dat v(clk) v(testp) v(testn) v(outp) v(outn)
.endc
.end
