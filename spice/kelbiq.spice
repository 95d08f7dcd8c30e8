* KELBIQ top: core, test sequencer and the tmode and order3 pull-downs

.subckt kelbiq inp inn outp outn out3p out3n vcm iref clk tmode order3 testp testn tlvl tdone
+ vdd vss

* CORE
xcore inp inn outp outn out3p out3n vcm iref clk en_sig en_loop rst tsel mode3 testp testn
+ vdd vss kelbiq_core

* TEST CONTROL
xctl clk tmode order3 en_sig en_loop rst tsel mode3 tlvl tdone vdd vss test_control

* WIRE LOADS
cw_tmode tmode vss 20f
cw_order3 order3 vss 20f
cw_tlvl tlvl vss 20f
cw_tdone tdone vss 20f
cw_en_sig en_sig vss 100f
cw_en_loop en_loop vss 100f
cw_rst rst vss 100f
cw_tsel tsel vss 100f
cw_mode3 mode3 vss 100f
.ends kelbiq

.subckt test_control clk tmode order3 en_sig en_loop rst tsel mode3 tlvl tdone vdd vss

* SEQUENCER
* kit cells from rtl/sequencer.sv (make sequencer)
xseq clk tmode order3 en_sig en_loop rst tsel mode3 tlvl tdone vdd vss sequencer

* PULL-DOWNS
* W 0.42 L 15 sinks 2.3 to 4.2 uA with tmode high at the locked corners, so a tester
* drives the pin through kilohms. Once the supply passes about 0.5 V it holds an open
* pin within millivolts of vss against nanoamps of leakage. L stays at 15 because the
* kit's ss models stop this width's longest bin with a negative pclm from about L 19.
* order3 is held low by the same device, so an open pin selects second-order mode.
xmpd tmode vdd vss vss sky130_fd_pr__nfet_01v8 L=15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd_order3 order3 vdd vss vss sky130_fd_pr__nfet_01v8 L=15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends test_control
