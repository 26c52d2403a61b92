* headroom: saturation margins of tails, inputs and mirrors from -FS to +FS

.include ../build/xschem/bias.spice
.include ../build/xschem/tgate.spice
.include ../build/xschem/gm.spice
.include ../build/xschem/ring_mirror.spice

vdd vdd 0 {vdd}

* differential drive at 0.3 V common mode
vcm cm 0 0.3
vin in 0 0
ep srcp cm in 0 0.5
en srcn cm in 0 -0.5
rsp srcp inp 1k
rsn srcn inn 1k

* series switches closed, shunt switches open
xtgp inp gp vdd 0 vdd 0 tgate
xtgn inn gn vdd 0 vdd 0 tgate
xshp_high gp vdd 0 vdd vdd 0 tgate
xshp_low gp vdd 0 vdd vdd 0 tgate
xshn_high gn vdd 0 vdd vdd 0 tgate
xshn_low gn vdd 0 vdd vdd 0 tgate

xbias vdd 0 vbp bias
xgm vdd 0 vbp gp gn drp drn gm

* ring P takes the INN drain
xmirp drn railp 0 ring_mirror
xmirn drp railn 0 ring_mirror

* bottom rails where the rings run them at their largest swing, VDD - 1.1 V
vrailp railp 0 {vdd-1.1}
vrailn railn 0 {vdd-1.1}

* wire loads as in the channel
cgp gp 0 8f
cgn gn 0 8f
cdrp drp 0 12f
cdrn drn 0 12f
cvbp vbp 0 15f

.save v(vdd) v(drp) v(drn) v(railp) v(railn) v(xgm.sp) v(xgm.sn) i(vrailp)
.save @m.xgm.xmtp.msky130_fd_pr__pfet_01v8[vdsat] @m.xgm.xmtn.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xgm.xmip.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xmin.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save i(vdd) @m.xgm.xmtp.msky130_fd_pr__pfet_01v8[id] @m.xgm.xmtn.msky130_fd_pr__pfet_01v8[id]
.save @m.xgm.xmin.msky130_fd_pr__pfet_01v8_lvt[id]

.control
* -FS, -6 dBFS, zero, +6 dBFS peak and +FS, differential
dc vin -0.2 0.2 0.1

* VSD - VDSsat of each tail and input device
let tailp = v(vdd) - v(xgm.sp) - abs(@m.xgm.xmtp.msky130_fd_pr__pfet_01v8[vdsat])
let tailn = v(vdd) - v(xgm.sn) - abs(@m.xgm.xmtn.msky130_fd_pr__pfet_01v8[vdsat])
let inp = v(xgm.sp) - v(drp) - abs(@m.xgm.xmip.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let inn = v(xgm.sn) - v(drn) - abs(@m.xgm.xmin.msky130_fd_pr__pfet_01v8_lvt[vdsat])

* each mirror diode against the drain voltage its input device allows
let diodep_vgs = v(drn)
let dioden_vgs = v(drp)
let diodep = v(xgm.sn) - abs(@m.xgm.xmin.msky130_fd_pr__pfet_01v8_lvt[vdsat]) - v(drn)
let dioden = v(xgm.sp) - abs(@m.xgm.xmip.msky130_fd_pr__pfet_01v8_lvt[vdsat]) - v(drp)


* tail and bias currents at zero input, and the INN drain's move at +FS
let tails = abs(@m.xgm.xmtp.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xgm.xmtn.msky130_fd_pr__pfet_01v8[id])
let drain = abs(@m.xgm.xmin.msky130_fd_pr__pfet_01v8_lvt[id])
let tail_ua_zero = tails[2]*0.5e6
let bias_ua_zero = (abs(i(vdd)[2]) - tails[2])*1e6
let steer_pct_pfs = (drain[4] - drain[2])/drain[2]*100
echo "tail_ua_zero = $&tail_ua_zero"
echo "bias_ua_zero = $&bias_ua_zero"
echo "steer_pct_pfs = $&steer_pct_pfs"

let index = 0
foreach point mfs m6db zero p6db pfs
  let value = tailp[index]
  echo "tailp_margin_$point = $&value"
  let value = tailn[index]
  echo "tailn_margin_$point = $&value"
  let value = inp[index]
  echo "inp_margin_$point = $&value"
  let value = inn[index]
  echo "inn_margin_$point = $&value"
  let value = diodep[index]
  echo "diodep_margin_$point = $&value"
  let value = dioden[index]
  echo "dioden_margin_$point = $&value"
  let value = diodep_vgs[index]
  echo "diodep_vgs_$point = $&value"
  let value = dioden_vgs[index]
  echo "dioden_vgs_$point = $&value"
  let index = index + 1
end

* smallest margin of tails, inputs and diodes over the sweep
let min_margin = vecmin(tailp)
set min_at = tailp
foreach name tailn inp inn diodep dioden
  let value = vecmin($name)
  if value < min_margin
    let min_margin = value
    set min_at = $name
  end
end
set margin_value = $&min_margin

* Knee of ring P's sink at +FS: the rail voltage at which its current falls 1% under the
* straight line through its current at the running rail and 0.1 V above. The model's vdsat
* of the native sink reads half a volt in weak inversion, so we measure the knee instead.
let rail = v(railp)[4]
set railvalue = $&rail
let railabove = rail + 0.1
set abovevalue = $&railabove
alter vin dc=0.2
dc vrailp 0.02 1.5 0.01
let isinkp = -i(vrailp)
meas dc inow find isinkp at=$railvalue
meas dc iabove find isinkp at=$abovevalue
let slope = (iabove - inow)/0.1
let shortfall = isinkp - 0.99*(inow + slope*(v(railp) - $railvalue))
meas dc knee when shortfall=0 cross=1
let sinkp_margin_pfs = $railvalue - knee
echo "sinkp_knee_pfs = $&knee"
echo "sinkp_margin_pfs = $&sinkp_margin_pfs"

* the sink joins the smallest margin, in mV for the row
let min_margin = $margin_value
if sinkp_margin_pfs < min_margin
  let min_margin = sinkp_margin_pfs
  set min_at = sinkp_pfs
end
let min_margin_mv = min_margin * 1e3
echo "min_margin_mv = $&min_margin_mv"
echo "smallest margin: $min_at"
.endc
.end
