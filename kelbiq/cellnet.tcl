# yosys -c kelbiq/cellnet.tcl, called by python3 -m kelbiq.cellnet with KELBIQ_RTL and KELBIQ_JSON set
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set avoid {-dont_use *lpflow* -dont_use *probe*}

# READ
yosys read_slang $::env(KELBIQ_RTL) --top sequencer
yosys hierarchy -check -top sequencer

# MAP
# -nofsm keeps the state codes as written, so the unused codes still return to IDLE
yosys synth -top sequencer -flatten -nofsm
yosys dfflibmap -liberty $liberty {*}$avoid
yosys abc -liberty $liberty {*}$avoid
yosys hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge
yosys stat -liberty $liberty

# CHECK AND WRITE
# the Liberty cells are read last, as blackboxes, so that the JSON gives every pin its direction
yosys read_liberty -lib -ignore_miss_func $liberty
yosys check -assert
yosys write_json $::env(KELBIQ_JSON)
