KELBIQ OTA open-loop gain, bandwidth and loop margins
.include build/netlist/ota.spice
.include build/netlist/cmfb.spice
.include build/netlist/bias.spice
.options num_threads=1

* SUPPLY AND REFERENCES
vsupply vdd 0 {vdd}
vcmsrc vcm_src 0 {vcm}
rcm vcm_src vcm 50

* DIFFERENTIAL INJECTION
* the three loads share it, each through 1 F to its gates
vinjp injp 0 dc 0 ac 0.5
vinjn injn 0 dc 0 ac -0.5

* RESET, beta 1 into 0.4 pF
* 1 Ohm stands for the closed reset switch
vmeas_reset vdd vdd_reset 0
iref_reset vdd iref_reset {iref}
xbias_reset iref_reset vbn_reset vbp_reset vcn_reset vcp_reset vdd 0 bias
xota_reset gp_reset gn_reset op_reset on_reset cmc_reset vbn_reset vbp_reset vcn_reset vcp_reset
+ vdd_reset 0 ota
xcmfb_reset op_reset on_reset cms_reset vcm vbn_reset 0 vdd vdd 0 vdd 0 cmfb
rfb_reset_p op_reset sn_reset 1
rfb_reset_n on_reset sp_reset 1
cl_reset_p op_reset 0 0.4p
cl_reset_n on_reset 0 0.4p

* INTEGRATE, beta 0.37 into 1.4 pF
vmeas_integrate vdd vdd_integrate 0
vbmeas_integrate vdd vddb_integrate 0
iref_integrate vdd iref_integrate {iref}
xbias_integrate iref_integrate vbn_integrate vbp_integrate vcn_integrate vcp_integrate
+ vddb_integrate 0 bias
xota_integrate gp_integrate gn_integrate op_integrate on_integrate cmc_integrate vbn_integrate
+ vbp_integrate vcn_integrate vcp_integrate vdd_integrate 0 ota
xcmfb_integrate op_integrate on_integrate cms_integrate vcm vbn_integrate 0 vdd vdd 0 vdd 0 cmfb
cfb_integrate_p op_integrate sn_integrate 1p
cfb_integrate_n on_integrate sp_integrate 1p
cin_integrate_p sn_integrate vcm 1.7p
cin_integrate_n sp_integrate vcm 1.7p
rfb_integrate_p op_integrate sn_integrate 1g
rfb_integrate_n on_integrate sp_integrate 1g
cl_integrate_p op_integrate 0 0.77p
cl_integrate_n on_integrate 0 0.77p

* HOLD, beta 0.9 into 1.0 pF
vmeas_hold vdd vdd_hold 0
iref_hold vdd iref_hold {iref}
xbias_hold iref_hold vbn_hold vbp_hold vcn_hold vcp_hold vdd 0 bias
xota_hold gp_hold gn_hold op_hold on_hold cmc_hold vbn_hold vbp_hold vcn_hold vcp_hold
+ vdd_hold 0 ota
xcmfb_hold op_hold on_hold cms_hold vcm vbn_hold 0 vdd vdd 0 vdd 0 cmfb
cfb_hold_p op_hold sn_hold 1p
cfb_hold_n on_hold sp_hold 1p
cin_hold_p sn_hold vcm 0.09p
cin_hold_n sp_hold vcm 0.09p
rfb_hold_p op_hold sn_hold 1g
rfb_hold_n on_hold sp_hold 1g
cl_hold_p op_hold 0 0.92p
cl_hold_n on_hold 0 0.92p

* LOOP BREAKS, CM PATHS AND WIRE LOADS
* The summing node reaches its gate through 1 GOhm at DC, and the gate follows the injection
* above 1 mHz. The CMFB holds its transfer phase, so Cc and Cs close the CM loop, and the
* probe at cmc measures it. A copy of each output, shifted by vbn - vcm, sets cmc through
* 1 GOhm, which puts the DC balance where the switched CMFB puts it.
.subckt break sp sn gp gn injp injn
rdcp sp ospp 1g
vosp gp ospp dc 0
rdcn sn ospn 1g
vosn gn ospn dc 0
cacp gp injp 1
cacn gn injn 1
.ends
.subckt cmpath op on cms cmc vbn vcm
eshp xp op vbn vcm 1
eshn xn on vbn vcm 1
rshp xp cms 1g
rshn xn cms 1g
vprobe cmc cms dc 0 ac 0
iprobe 0 cmc dc 0 ac 0
.ends
.subckt wires op on sp sn
cwop op 0 40f
cwon on 0 40f
cwsp sp 0 20f
cwsn sn 0 20f
.ends
xbreak_reset sp_reset sn_reset gp_reset gn_reset injp injn break
xbreak_integrate sp_integrate sn_integrate gp_integrate gn_integrate injp injn break
xbreak_hold sp_hold sn_hold gp_hold gn_hold injp injn break
xcm_reset op_reset on_reset cms_reset cmc_reset vbn_reset vcm cmpath
xcm_integrate op_integrate on_integrate cms_integrate cmc_integrate vbn_integrate vcm cmpath
xcm_hold op_hold on_hold cms_hold cmc_hold vbn_hold vcm cmpath
xwires_reset op_reset on_reset sp_reset sn_reset wires
xwires_integrate op_integrate on_integrate sp_integrate sn_integrate wires
xwires_hold op_hold on_hold sp_hold sn_hold wires

.control
set num_threads=1

* OPERATING POINT
op
let idd_ma = 1e3 * i(vmeas_integrate)
let bias_ma = 1e3 * i(vbmeas_integrate)
let tail_vds = v(xota_integrate.tail)
let cmc_offset_mv = 1e3 * (v(cmc_integrate) - v(vbn_integrate))
let out_cm_mv = 1e3 * ((v(op_integrate) + v(on_integrate)) / 2 - v(vcm))
echo "idd_ma = $&idd_ma"
echo "bias_ma = $&bias_ma"
echo "tail_vds = $&tail_vds"
echo "cmc_offset_mv = $&cmc_offset_mv"
echo "out_cm_mv = $&out_cm_mv"

* DIFFERENTIAL LOOPS
ac dec 40 10 10g
foreach load reset integrate hold
  let gain = (v(op_{$load}) - v(on_{$load})) / (v(gp_{$load}) - v(gn_{$load}))
  let gain_db = db(gain)
  let loop = -(v(sp_{$load}) - v(sn_{$load})) / (v(gp_{$load}) - v(gn_{$load}))
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  meas ac a0 find gain_db at=10
  meas ac funity when gain_db=0
  meas ac fcross when loop_db=0
  meas ac phase find loop_deg when loop_db=0
  let gbw_mhz = funity / 1e6
  let cross_mhz = fcross / 1e6
  let pm_deg = 180 + phase
  echo "a0_db_{$load} = $&a0"
  echo "gbw_mhz_{$load} = $&gbw_mhz"
  echo "cross_mhz_{$load} = $&cross_mhz"
  echo "pm_deg_{$load} = $&pm_deg"
end

* COMMON-MODE LOOPS
* voltage injection, then current injection at each cmc, combined as
* T = (Tv Ti - 1) / (Tv + Ti + 2)
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
foreach load reset integrate hold
  alter @v.xcm_{$load}.vprobe[acmag] = 1
end
ac dec 40 10 10g
set injected = $curplot
foreach load reset integrate hold
  alter @v.xcm_{$load}.vprobe[acmag] = 0
  alter @i.xcm_{$load}.iprobe[acmag] = 1
end
ac dec 40 10 10g
let cm_pm_least = 180
foreach load reset integrate hold
  let tv = -{$injected}.v(cms_{$load}) / {$injected}.v(cmc_{$load})
  let inet = i(v.xcm_{$load}.vprobe)
  let ti = inet / (1 - inet)
  let cmloop = (tv * ti - 1) / (tv + ti + 2)
  let cmloop_db = db(cmloop)
  let cmloop_deg = 180 / pi * cph(cmloop)
  meas ac fcm when cmloop_db=0
  meas ac phase find cmloop_deg when cmloop_db=0
  let cm_mhz = fcm / 1e6
  let cm_pm = 180 + phase
  echo "cm_cross_mhz_{$load} = $&cm_mhz"
  echo "cm_pm_deg_{$load} = $&cm_pm"
  if cm_pm < cm_pm_least
    let cm_pm_least = cm_pm
  end
end
echo "cm_pm_deg = $&cm_pm_least"

* GAIN AT THE SWING EDGES
* the DC loop of the reset load holds each output 0.35 V from vcm, either way round
foreach load reset integrate hold
  alter @i.xcm_{$load}.iprobe[acmag] = 0
end
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = -0.5
set a0_least = 1000
foreach edge high low
  strcmp other $edge high
  if $other = 0
    alter @v.xbreak_reset.vosp[dc] = 0.35
    alter @v.xbreak_reset.vosn[dc] = -0.35
  else
    alter @v.xbreak_reset.vosp[dc] = -0.35
    alter @v.xbreak_reset.vosn[dc] = 0.35
  end
  op
  let out_mv = 1e3 * (v(op_reset) - v(on_reset))
  echo "out_diff_mv_op_{$edge} = $&out_mv"
  ac dec 5 10 100
  let gain_db = db((v(op_reset) - v(on_reset)) / (v(gp_reset) - v(gn_reset)))
  meas ac a0_edge find gain_db at=10
  echo "a0_db_op_{$edge} = $&a0_edge"
  set a0_now = "$&a0_edge"
  if $a0_now < $a0_least
    set a0_least = $a0_now
  end
end
echo "a0_swing_db = $a0_least"
.endc
.end
