KELBIQ test-mode capacitor ratios through the sequencer, two DC levels
.include spice/int1.spice
.include spice/int2.spice
.include spice/sec.spice
.include spice/kelbiq_core.spice
.include build/sequencer/sequencer.spice
.include spice/kelbiq.spice
.include tests/cases/ratio.sp
.options klu

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vcm vcm_src 0 {vcm}
rcm vcm_src vcm 50
iref vdd iref {iref}

* TESTER
* slow clock, tmode and the levels, each through a source resistance
xstim clk_src in_p in_n vcm_src tmode_src ratio_stimulus
rclk clk_src clk 50
rtmode tmode_src tmode 1k
vorder3 order3_src 0 0
rorder3 order3_src order3 1k
rinp in_p inp 500
rinn in_n inn 500

* LOADS
* tester probes on the test pins, the next stage on both outputs and the logic pins
ctestp testp 0 2p
ctestn testn 0 2p
coutp outp 0 0.2p
coutn outn 0 0.2p
cout3p out3p 0 0.2p
cout3n out3n 0 0.2p
ctlvl tlvl 0 50f
ctdone tdone 0 50f

* START
* The switched-capacitor CMFB leaves the operating point no DC path, and from the rail
* it needs about 17 cycles of this clock to recover. The run therefore starts from the
* state that normal mode settles to with no input: integrator nodes at vcm and both CMFB
* controls at vbn, read from a first operating point.
.param cmc_start=0
.ic v(xdut.xcore.v1p)={vcm} v(xdut.xcore.v1n)={vcm} v(outp)={vcm} v(outn)={vcm}
.ic v(xdut.xcore.sum1p)={vcm} v(xdut.xcore.sum1n)={vcm} v(xdut.xcore.sum2p)={vcm} v(xdut.xcore.sum2n)={vcm}
.ic v(xdut.xcore.cmc1)={cmc_start} v(xdut.xcore.cmc2)={cmc_start}

xdut inp inn outp outn out3p out3n vcm iref clk tmode order3 testp testn tlvl tdone vdd 0 kelbiq

.control
set num_threads=1
save v(clk) v(vdd) v(vcm) v(testp) v(testn) v(outp) v(outn) v(tlvl) v(tdone) v(xdut.xcore.vbn)
op
let bias = v(xdut.xcore.vbn)
alterparam cmc_start = $&bias
reset
tran 1n 13.85u
linearize v(clk) v(vdd) v(vcm) v(testp) v(testn) v(outp) v(outn) v(tlvl) v(tdone)
set wr_singlescale
set wr_vecnames
wrdata ratio.dat v(clk) v(vdd) v(vcm) v(testp) v(testn) v(outp) v(outn) v(tlvl) v(tdone)

* RUN COST
rusage time
.endc
.end
