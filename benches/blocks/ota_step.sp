KELBIQ OTA step settling and output common mode with the switched CMFB
.param cin_um=29.0
.param cfb_um=22.3
.param step={0.3 * 1.0 / 1.7}
.param tstep=300.5n
.include build/netlist/ota.spice
.include build/netlist/cmfb.spice
.include build/netlist/bias.spice
.options num_threads=1

* SUPPLY AND REFERENCES
vsupply vdd 0 {vdd}
vcmsrc vcm_src 0 {vcm}
rcm vcm_src vcm 50
iref vdd iref {iref}
xbias iref vbn vbp vcn vcp vdd 0 bias

* PHASES
* 10 MHz, 0.3 ns edges, 2 ns apart, through 50 Ohm. p1 is high at the operating point,
* so the sampling capacitors have a DC path.
vp1 p1_src 0 pulse({vdd} 0 47.4n 0.3n 0.3n 52n 100n)
vp1b p1b_src 0 pulse(0 {vdd} 47.4n 0.3n 0.3n 52n 100n)
vp2 p2_src 0 pulse(0 {vdd} 49.7n 0.3n 0.3n 47.4n 100n)
vp2b p2b_src 0 pulse({vdd} 0 49.7n 0.3n 0.3n 47.4n 100n)
rp1 p1_src p1 50
rp1b p1b_src p1b 50
rp2 p2_src p2 50
rp2b p2b_src p2b 50

* INPUT
* each output moves 0.3 V, starting just after p1 rises
vinp inp_src 0 pwl(0 {vcm} {tstep} {vcm} {tstep + 1n} {vcm + step})
vinn inn_src 0 pwl(0 {vcm} {tstep} {vcm} {tstep + 1n} {vcm - step})
rinp inp_src inp 500
rinn inn_src inn 500

* AMPLIFIER
* sump feeds the OTA's inverting input and collects op through Cf
xota sumn sump op on cmc vbn vbp vcn vcp vdd 0 ota
xcmfb op on cmc vcm vbn p1 p2 p1b p2b vdd 0 cmfb
xcinp sump inp sky130_fd_pr__cap_mim_m3_1 w={cin_um} l={cin_um}
xcinn sumn inn sky130_fd_pr__cap_mim_m3_1 w={cin_um} l={cin_um}
xcfbp sump op sky130_fd_pr__cap_mim_m3_1 w={cfb_um} l={cfb_um}
xcfbn sumn on sky130_fd_pr__cap_mim_m3_1 w={cfb_um} l={cfb_um}

* LOADS AND WIRES
* with Cin 1.7 pF and Cf 1 pF this is the integrating state, beta 0.37 into 1.4 pF
clp op 0 0.77p
cln on 0 0.77p
cwop op 0 40f
cwon on 0 40f
cwsp sump 0 20f
cwsn sumn 0 20f

* OPERATING-POINT PATHS
* 1 GOhm across each Cf, and from each output shifted by vbn - vcm to cmc, start the run
* at the balance that the CMFB holds. Over 400 ns they carry nothing.
rdcp op sump 1g
rdcn on sumn 1g
eshp xp op vbn vcm 1
eshn xn on vbn vcm 1
rshp xp cmc 1g
rshn xn cmc 1g

.control
set num_threads=1
tran 0.05n 400n 0 0.1n

* SETTLING
* 0.1 % of the differential step, against the value at the end of the phase
let vdiff = v(op) - v(on)
meas tran vstart find vdiff at=299n
meas tran vfinal find vdiff at=347n
let band = 1e-3 * abs(vfinal - vstart)
let excess = abs(vdiff - vfinal) - band
meas tran tsettled when excess=0 cross=last from=300n to=347n
let settle_ns = (tsettled - 300.5e-9) * 1e9
let step_mv = 1e3 * (vfinal - vstart)
echo "step_mv = $&step_mv"
echo "settle_ns = $&settle_ns"

* COMMON MODE
* at the end of each phase of the last period
let cm_mv = 1e3 * ((v(op) + v(on)) / 2 - v(vcm))
meas tran cm_start find cm_mv at=0
meas tran cm_end1 find cm_mv at=347n
meas tran cm_end2 find cm_mv at=397n
let cm_err_mv = max(abs(cm_end1), abs(cm_end2))
echo "cm_start_mv = $&cm_start"
echo "cm_end_p1_mv = $&cm_end1"
echo "cm_end_p2_mv = $&cm_end2"
echo "cm_err_mv = $&cm_err_mv"
.endc
.end
