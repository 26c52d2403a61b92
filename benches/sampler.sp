* sampler: readout driven by seven ring-like phases and the 2.048 MHz sample clock

.include ../spice/readout.spice

* ring swing, ring cycles per sample clock, edge time in stage delays and the ring's drive
* 48.125 cycles (98.56 MHz) moves the sampling instant 1.75 phase states a sample,
* so eight samples see eight states at four positions within a state
* rring and cring stand for the drive and the own node capacitance of a drawn ring phase. They are
* set so that a sample edge kicks a flat phase about as far, and for as long, as on the drawn ring.
.param vring=0.8 cycles=48.125 edgestages=2 fs=2.048e6 rring=2.5k cring=140f tmax=200p
.param tring={1/(cycles*fs)} tedge={tring*edgestages/14} tfirst=40n nsample=8
.csparam tring={tring}
.csparam tclk={1/fs}
.csparam tfirst={tfirst}
.csparam nsample={nsample}
.csparam rsrc={rring}
.csparam cown={cring}

vdd vdd 0 {vdd}
vsense vdd vddread 0

* phase k is phase k-1 inverted one stage (T/14) later
vph0 s0 0 pulse({vdd-vring} {vdd} 0 {tedge} {tedge} {tring/2-tedge} {tring})
vph1 s1 0 pulse({vdd-vring} {vdd} {tring*(1/14+1/2)} {tedge} {tedge} {tring/2-tedge} {tring})
vph2 s2 0 pulse({vdd-vring} {vdd} {tring*2/14} {tedge} {tedge} {tring/2-tedge} {tring})
vph3 s3 0 pulse({vdd-vring} {vdd} {tring*(3/14+1/2)} {tedge} {tedge} {tring/2-tedge} {tring})
vph4 s4 0 pulse({vdd-vring} {vdd} {tring*4/14} {tedge} {tedge} {tring/2-tedge} {tring})
vph5 s5 0 pulse({vdd-vring} {vdd} {tring*(5/14+1/2)} {tedge} {tedge} {tring/2-tedge} {tring})
vph6 s6 0 pulse({vdd-vring} {vdd} {tring*6/14} {tedge} {tedge} {tring/2-tedge} {tring})
r0 s0 ph0 {rring}
r1 s1 ph1 {rring}
r2 s2 ph2 {rring}
r3 s3 ph3 {rring}
r4 s4 ph4 {rring}
r5 s5 ph5 {rring}
r6 s6 ph6 {rring}
cr0 ph0 0 {cring}
cr1 ph1 0 {cring}
cr2 ph2 0 {cring}
cr3 ph3 0 {cring}
cr4 ph4 0 {cring}
cr5 ph5 0 {cring}
cr6 ph6 0 {cring}

* sample clock from the logic domain, 100 ps edges through its driver
vclk clkgen 0 pulse(0 {vdd} {tfirst} 100p 100p {1/(2*fs)-100p} {1/fs})
rclk clkgen clks 50

xdut vddread 0 clks ph0 ph1 ph2 ph3 ph4 ph5 ph6 d0 d1 d2 d3 d4 d5 d6 ck readout

* logic inputs and their wires
cd0 d0 0 3f
cd1 d1 0 3f
cd2 d2 0 3f
cd3 d3 0 3f
cd4 d4 0 3f
cd5 d5 0 3f
cd6 d6 0 3f
cck ck 0 5f

.options klu
.save v(vdd) v(clks) v(ck) i(vsense)
.save v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6)
.save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6)
.save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
.save v(xdut.xs0.xp) v(xdut.xs0.xn) v(xdut.xs1.xp) v(xdut.xs1.xn) v(xdut.xs2.xp) v(xdut.xs2.xn)
.save v(xdut.xs3.xp) v(xdut.xs3.xn) v(xdut.xs4.xp) v(xdut.xs4.xn) v(xdut.xs5.xp) v(xdut.xs5.xn)
.save v(xdut.xs6.xp) v(xdut.xs6.xn)
.tran 50p {tfirst+(nsample-1)/fs+450n} 0 {tmax}

.control
set num_threads=1
run
rusage tranpoints trantime

* waveforms for the code check in benches/sampler.tcl
let xp0 = v(xdut.xs0.xp)
let xp1 = v(xdut.xs1.xp)
let xp2 = v(xdut.xs2.xp)
let xp3 = v(xdut.xs3.xp)
let xp4 = v(xdut.xs4.xp)
let xp5 = v(xdut.xs5.xp)
let xp6 = v(xdut.xs6.xp)
let xn0 = v(xdut.xs0.xn)
let xn1 = v(xdut.xs1.xn)
let xn2 = v(xdut.xs2.xn)
let xn3 = v(xdut.xs3.xn)
let xn4 = v(xdut.xs4.xn)
let xn5 = v(xdut.xs5.xn)
let xn6 = v(xdut.xs6.xn)
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(vdd) v(clks) v(s0) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) xp0 xp1 xp2 xp3 xp4 xp5 xp6 xn0 xn1 xn2 xn3 xn4 xn5 xn6

let half = v(vdd)[0]/2
let swing = vecmax(v(s0)) - vecmin(v(s0))
let npoint = length(time)
let dv0 = v(ph0) - v(ph1)

* level shifter over 20 ring cycles while CLKS is high
let tq0 = tfirst + tclk + 20n
let tq1 = tq0 + 20*tring
let ckhigh = v(ck) gt half
meas tran ckduty avg ckhigh from=$&tq0 to=$&tq1 > /dev/null
meas tran cklow min v(ck) from=$&tq0 to=$&tq1 > /dev/null
meas tran ckhighest max v(ck) from=$&tq0 to=$&tq1 > /dev/null
let inside = (time ge tq0)*(time le tq1)
let toggles = abs(ckhigh[1,npoint-1] - ckhigh[0,npoint-2])*inside[1,npoint-1]
let ckedges = mean(toggles)*(npoint-1)

let xrise = -1
let xfall = -1
let ckrise = -1
let ckfall = -1
meas tran xrise when dv0=0 rise=1 td=$&tq0 > /dev/null
meas tran xfall when dv0=0 fall=1 td=$&tq0 > /dev/null
if xrise > 0
  meas tran ckrise when v(ck)=$&half rise=1 td=$&xrise > /dev/null
end
if xfall > 0
  meas tran ckfall when v(ck)=$&half fall=1 td=$&xfall > /dev/null
end

* supply: the whole run, and between sample edges where only the level shifter switches
let tall0 = tfirst
let tall1 = tfirst + (nsample-1)*tclk
let tquiet0 = tfirst + tclk + 20n
let tquiet1 = tfirst + tclk + 220n
meas tran iall avg i(vsense) from=$&tall0 to=$&tall1 > /dev/null
meas tran iquiet avg i(vsense) from=$&tquiet0 to=$&tquiet1 > /dev/null

* phase load: charge through the source impedance over a rising edge and the flat top after it,
* once with CLKS high and once with CLKS low, less the ring's own part
compose offset values 0 0.5 0 0.5 0 0.5 0
let cmin = 1
let cmax = 0
let creset_min = 1
let creset_max = 0
foreach k 0 1 2 3 4 5 6
  let idrive$k = (v(s$k) - v(ph$k))/rsrc
  let start = tring*($k/14 + offset[$k])
  let ta = start + tring*(floor((tquiet0 - start)/tring) + 1)
  let tb = ta + tring/2
  meas tran charge integ idrive$k from=$&ta to=$&tb > /dev/null
  let cload = charge/swing - cown
  if cload < cmin
    let cmin = cload
  end
  if cload > cmax
    let cmax = cload
  end
  let ta = start + tring*(floor((tquiet0 + tclk/2 - start)/tring) + 1)
  let tb = ta + tring/2
  meas tran charge integ idrive$k from=$&ta to=$&tb > /dev/null
  let cload = charge/swing - cown
  if cload < creset_min
    let creset_min = cload
  end
  if cload > creset_max
    let creset_max = cload
  end
end

* kickback: phases that are flat around a sample edge, against their source
* The source must be flat from 4 ns before the edge, so that the phase has settled on cring.
let kick = 0
let nflat = 0
let n = 0
while n < nsample
  let tk0 = tfirst + n*tclk - 200p
  let tk1 = tk0 + 1.2n
  let tsettle = tk0 - 3.8n
  foreach k 0 1 2 3 4 5 6
    meas tran slow min v(s$k) from=$&tsettle to=$&tk1 > /dev/null
    meas tran shigh max v(s$k) from=$&tsettle to=$&tk1 > /dev/null
    if shigh - slow < 1m
      let nflat = nflat + 1
      let deviation = abs(v(ph$k) - v(s$k))
      meas tran dmax max deviation from=$&tk0 to=$&tk1 > /dev/null
      if dmax > kick
        let kick = dmax
      end
    end
  end
  let n = n + 1
end

let ck_duty_pct = ckduty*100
let ck_swing_pct = (ckhighest - cklow)/v(vdd)[0]*100
let ck_edge_errors = abs(ckedges - 40)
let idd_ua = iall*1e6
let idd_between_edges_ua = iquiet*1e6
let idd_saff_ua = idd_ua - idd_between_edges_ua
let c_phase_min_ff = cmin*1e15
let c_phase_max_ff = cmax*1e15
let c_phase_reset_min_ff = creset_min*1e15
let c_phase_reset_max_ff = creset_max*1e15
let kick_mv = kick*1e3
print ck_duty_pct ck_swing_pct ck_edge_errors
if ckrise > 0
  let ck_rise_delay_ns = (ckrise - xrise)*1e9
  print ck_rise_delay_ns
else
  echo "no CK rising edge after the PH0/PH1 crossing"
end
if ckfall > 0
  let ck_fall_delay_ns = (ckfall - xfall)*1e9
  print ck_fall_delay_ns
else
  echo "no CK falling edge after the PH0/PH1 crossing"
end
print idd_ua idd_between_edges_ua idd_saff_ua
print c_phase_min_ff c_phase_max_ff c_phase_reset_min_ff c_phase_reset_max_ff
if nflat > 0
  print kick_mv
else
  echo "no phase flat around a sample edge, kickback not measured"
end
.endc
.end
