* Normal-mode fixture: the core with its mode nets tied, driven and loaded as in a receiver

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
ren_sig vdd en_sig 1k
ren_loop vdd en_loop 1k
rrst rst 0 1k
rtsel tsel 0 1k

* INPUT
* held staircase from the stimulus subcircuit, 500 ohm a side
rinp in_p inp 500
rinn in_n inn 500

* LOADS
coutp outp 0 0.2p
coutn outn 0 0.2p
cout3p out3p 0 0.2p
cout3n out3n 0 0.2p

* the deck drives order3
xdut inp inn outp outn out3p out3n vcm iref clk en_sig en_loop rst tsel order3 testp testn
+ vdd 0 kelbiq_core
