KELBIQ start-up from a 1 us supply ramp, clocks running
.include spice/int1.spice
.include spice/int2.spice
.include spice/kelbiq_core.spice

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

* MODE NETS
ren_sig vdd en_sig 1k
ren_loop vdd en_loop 1k
rrst rst 0 1k
rtsel tsel 0 1k

* INPUT
* zero differential input at vcm
rinp vcm_src inp 500
rinn vcm_src inn 500

* LOADS
coutp outp 0 0.2p
coutn outn 0 0.2p

xdut inp inn outp outn vcm iref clk en_sig en_loop rst tsel testp testn vdd 0 kelbiq_core

.control
set num_threads=1
save v(clk) v(vdd) v(vcm_src) v(xdut.v1p) v(xdut.v1n) v(outp) v(outn)
tran 1n 8.05u uic
linearize v(clk) v(vdd) v(vcm_src) v(xdut.v1p) v(xdut.v1n) v(outp) v(outn)

* common modes are judged against the reference source, because the switches that take
* plates to vcm kick the pin side by tens of mV for a fraction of a ns at each edge
let vcm_ref = v(vcm_src)
let v1p = v(xdut.v1p)
let v1n = v(xdut.v1n)
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(clk) v(vdd) vcm_ref v1p v1n v(outp) v(outn)
.endc
.end
