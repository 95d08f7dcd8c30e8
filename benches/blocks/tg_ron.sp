* KELBIQ transmission gate on-resistance
.include build/netlist/tg_sig.spice
.include build/netlist/tg_lvt.spice
.options num_threads=1
* gmin is cut to 1e-15 S, because the default 1e-12 S adds about 1 pA at each junction and
* would mask the off-state current.
.options gmin=1e-15

* SUPPLIES AND GATE DRIVE
vsupply vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0

* GATES UNDER TEST
* Each gate sees 1 mV across it, so R_on is 1 mV over the current.
vlevel a 0 {vcm}
vbsig bsig a 1m
xsig a bsig en enb vdd 0 tg_sig
vblvt blvt a 1m
xlvt a blvt en enb vdd 0 tg_lvt

* GATES HELD OFF
* One side sits at vcm and the other at vcm +/- 0.33 V, and the current is read at the far side.
voff en_off 0 0
voffb enb_off 0 {vdd}
vnear_sig near_sig 0 {vcm}
vfar_sig far_sig 0 {vcm}
xsig_off near_sig far_sig en_off enb_off vdd 0 tg_sig
vnear_lvt near_lvt 0 {vcm}
vfar_lvt far_lvt 0 {vcm}
xlvt_off near_lvt far_lvt en_off enb_off vdd 0 tg_lvt

.control
set num_threads=1

* ON-RESISTANCE ACROSS THE SWING
* The sweep runs from vcm - 0.33 V to vcm + 0.33 V in 66 steps, so point 33 is vcm.
let vmid = @vsupply[dc] / 2
let low = vmid - 0.33
let high = vmid + 0.33
dc vlevel $&low $&high 0.01
let rsig = 1m / abs(i(vbsig))
let rlvt = 1m / abs(i(vblvt))
let points = length(rsig)
if points ne 67
  echo "ERROR: the swing sweep gave $&points points, not 67"
  quit 1
end
let rsiglow = rsig[0]
let rsigmid = rsig[33]
let rsighigh = rsig[66]
let rsigmax = vecmax(rsig)
let rlvtlow = rlvt[0]
let rlvtmid = rlvt[33]
let rlvthigh = rlvt[66]

* RC AT MID-RAIL AND OVER THE SWING
* 0.9 pF is the largest branch, 18 units. The vcm-side gate only ever sees vcm, and the
* signal-side gate passes the whole swing.
let rworst = rsigmid
if rlvtmid > rworst
  let rworst = rlvtmid
end
let rc = 0.9e-12 * rworst * 1e9
let rcswing = 0.9e-12 * rsigmax * 1e9

* ON FIGURES
echo "ron_sig_low_ohm = $&rsiglow"
echo "ron_sig_ohm = $&rsigmid"
echo "ron_sig_high_ohm = $&rsighigh"
echo "ron_sig_swing_max_ohm = $&rsigmax"
echo "ron_lvt_low_ohm = $&rlvtlow"
echo "ron_lvt_ohm = $&rlvtmid"
echo "ron_lvt_high_ohm = $&rlvthigh"
echo "rc_ns = $&rc"
echo "rc_sig_swing_ns = $&rcswing"

* OFF-STATE CURRENT
* Each op run opens a new plot, so the loop returns to const, where its vectors live.
setplot const
let leak = vector(4)
let k = 0
foreach offset -0.33 0.33
  let vfar = vmid + $offset
  alter vfar_sig dc = vfar
  alter vfar_lvt dc = vfar
  op
  let leak[k] = abs(i(vfar_sig)) * 1e9
  let leak[k + 2] = abs(i(vfar_lvt)) * 1e9
  setplot const
  let k = k + 1
end
let leaksiglow = leak[0]
let leaksighigh = leak[1]
let leaklvtlow = leak[2]
let leaklvthigh = leak[3]
echo "off_sig_low_na = $&leaksiglow"
echo "off_sig_high_na = $&leaksighigh"
echo "off_lvt_low_na = $&leaklvtlow"
echo "off_lvt_high_na = $&leaklvthigh"
.endc
.end
