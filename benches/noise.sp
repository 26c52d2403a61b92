* noise: transconductor input-referred noise, 20 Hz to 20 kHz

.include ../build/xschem/bias.spice
.include ../build/xschem/tgate.spice
.include ../build/xschem/gm.spice
.include ../build/xschem/ring_mirror.spice

* KLU has no .noise, so the default solver is put back here
.options sparse

vdd vdd 0 {vdd}

* differential drive at 0.3 V common mode
vcm cm 0 0.3
vin in 0 dc 0 ac 1
ep srcp cm in 0 0.5
en srcn cm in 0 -0.5

* 1 kOhm source on each pin; noisy=0 keeps the source's own noise out of the figure
rsp srcp inp 1k noisy=0
rsn srcn inn 1k noisy=0

* series switches closed
xtgp inp gp vdd 0 vdd 0 tgate
xtgn inn gn vdd 0 vdd 0 tgate

* shunt switches open, test levels off (testref parks them at VDD)
xshp_high gp vdd 0 vdd vdd 0 tgate
xshp_low gp vdd 0 vdd vdd 0 tgate
xshn_high gn vdd 0 vdd vdd 0 tgate
xshn_low gn vdd 0 vdd vdd 0 tgate

xbias vdd 0 vbp bias
xgm vdd 0 vbp gp gn drp drn gm

* ring P takes the INN drain; the 0 V sources read each diode's current
vdiodep drn diodep 0
vdioden drp dioden 0
xmirp diodep railp 0 ring_mirror
xmirn dioden railn 0 ring_mirror

* bottom rails held where the rings run them, at the ring's own voltage
vrailp railp 0 {vdd-@VRING@}
vrailn railn 0 {vdd-@VRING@}

* wire loads as in the channel
cgp gp 0 8f
cgn gn 0 8f
cdrp drp 0 12f
cdrn drn 0 12f
cvbp vbp 0 15f

* differential sink current, 1 V per A
hp outp 0 vrailp 1
hn outn 0 vrailn 1

.control
noise v(outp,outn) vin dec 20 20 20k
setplot noise2
let irn = inoise_total*1e6
echo "irn_uvrms = $&irn"

* rest current of each ring's mirror diode and their differential gain
op
let diode_p_ua = i(vdiodep)*1e6
let diode_n_ua = i(vdioden)*1e6
echo "diode_p_ua = $&diode_p_ua"
echo "diode_n_ua = $&diode_n_ua"
ac lin 1 1k 1k
let gm_diff = mag(i(vdiodep) - i(vdioden))*1e6
echo "gm_diff_ua_per_v = $&gm_diff"
.endc
