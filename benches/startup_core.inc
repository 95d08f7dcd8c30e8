* Start-up fixture: the core from a 1 us supply ramp with clocks and a tone running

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
* The sequencer holds still in normal mode with tmode low, so its outputs are ties here
* that follow the ramping supply. The top's own start-up with tmode open is startup_top.
ren_sig vdd en_sig 1k
ren_loop vdd en_loop 1k
rrst rst 0 1k
rtsel tsel 0 1k

* INPUT
* held tone about the ramping vcm from the first rising edge, 500 ohm a side
xstim in_p in_n vcm_src startup_stimulus
rinp in_p inp 500
rinn in_n inn 500

* LOADS
coutp outp 0 0.2p
coutn outn 0 0.2p
cout3p out3p 0 0.2p
cout3n out3n 0 0.2p

* the deck ties order3
xdut inp inn outp outn out3p out3n vcm iref clk en_sig en_loop rst tsel order3 testp testn
+ vdd 0 kelbiq_core
