* supply: zero-input differential rest frequency at 1.62 and 1.98 V against the full-scale deviation at 1.8 V

.include @HEADER@
.include @NETLIST@
.include @IDLE@

vdd vdd 0 1.8
vinp srcp 0 0.3
vinn srcn 0 0.3
rsp srcp inp 1k
rsn srcn inn 1k

* Samplers unclocked, test mode off. Held in reset, a sampler shows the rings only its
* tail, its two input pairs and the resets of the NMOS pair's drains, so the channel
* here has samplers of those devices alone (channel_idle, written by benches/supply.tcl).
vclk clks 0 0
vtest test 0 0
vtsel tsel 0 0

xdut vdd 0 inp inn clks test tsel dp0 dp1 dp2 dp3 dp4 dp5 dp6 dn0 dn1 dn2 dn3 dn4 dn5 dn6 ckp ckn channel_idle

* logic inputs on the ring clocks, a gate and some wire each
cckp ckp 0 5f
cckn ckn 0 5f

.ic v(xdut.xringp.p0)=1.8 v(xdut.xringn.p0)=1.8

* The zero-input runs need the channel decks' 0.2 ns steps. Gear at reltol=2e-3 with 1 ns
* steps locked the two rings of every mismatch sample at tt (offsets under 0.01 count).
* Eight periods from 0.15 us: at 1.62 V and ss_cold the rings idle near 34 MHz, so they
* end by 0.39 us, and 0.45 us leaves room down to about 27 MHz.
.options klu
.tran 0.2n 0.45u

.control
set num_threads=1

* zero input at 1.62 V
alter vdd dc=1.62
run
let dp = v(xdut.php0)-v(xdut.php1)
let dn = v(xdut.phn0)-v(xdut.phn1)
meas tran tp_low trig dp val=0 td=0.15u rise=1 targ dp val=0 td=0.15u rise=9
meas tran tn_low trig dn val=0 td=0.15u rise=1 targ dn val=0 td=0.15u rise=9
let fdiff_mhz = 8 / tp_low / 1e6 - 8 / tn_low / 1e6

* zero input at 1.98 V
alter vdd dc=1.98
tran 0.2n 0.45u
let dp = v(xdut.php0)-v(xdut.php1)
let dn = v(xdut.phn0)-v(xdut.phn1)
meas tran tp_high trig dp val=0 td=0.15u rise=1 targ dp val=0 td=0.15u rise=9
meas tran tn_high trig dn val=0 td=0.15u rise=1 targ dn val=0 td=0.15u rise=9
let fdiff_mhz = 8 / tp_high / 1e6 - 8 / tn_high / 1e6

* +FS at 1.8 V; the full-scale deviation is far from any lock, so gear with 1 ns steps serves.
* The slow ring runs near 26 MHz at ss_cold, so eight periods from 0.15 us end near 0.46 us,
* and 0.65 us leaves room down to about 16 MHz (doc/failures/supply-full-scale-window.md)
option method=gear reltol=2e-3
alter vdd dc=1.8
alter vinp dc=0.4
alter vinn dc=0.2
tran 1n 0.65u
let dp = v(xdut.php0)-v(xdut.php1)
let dn = v(xdut.phn0)-v(xdut.phn1)
meas tran tp_pos trig dp val=0 td=0.15u rise=1 targ dp val=0 td=0.15u rise=9
meas tran tn_pos trig dn val=0 td=0.15u rise=1 targ dn val=0 td=0.15u rise=9
let fdiff_mhz = 8 / tp_pos / 1e6 - 8 / tn_pos / 1e6
let fp_mhz = 8 / tp_pos / 1e6
let fn_mhz = 8 / tn_pos / 1e6

* -FS at 1.8 V
alter vinp dc=0.2
alter vinn dc=0.4
tran 1n 0.65u
let dp = v(xdut.php0)-v(xdut.php1)
let dn = v(xdut.phn0)-v(xdut.phn1)
meas tran tp_neg trig dp val=0 td=0.15u rise=1 targ dp val=0 td=0.15u rise=9
meas tran tn_neg trig dn val=0 td=0.15u rise=1 targ dn val=0 td=0.15u rise=9
let fdiff_mhz = 8 / tp_neg / 1e6 - 8 / tn_neg / 1e6
let fp_mhz = 8 / tp_neg / 1e6
let fn_mhz = 8 / tn_neg / 1e6

* differential frequencies, MHz, from the four transients in order
let fdiff_low_mhz = tran1.fdiff_mhz
let fdiff_high_mhz = tran2.fdiff_mhz
let deviation_mhz = (tran3.fdiff_mhz - tran4.fdiff_mhz) / 2
let shift_pct = 100 * abs(fdiff_high_mhz - fdiff_low_mhz) / deviation_mhz
print fdiff_low_mhz fdiff_high_mhz deviation_mhz shift_pct

* offset before correction, in counts a 2.048 MHz sample and in % of the full-scale deviation
let offset_low_counts = 14 * fdiff_low_mhz / 2.048
let offset_high_counts = 14 * fdiff_high_mhz / 2.048
let offset_low_pct = 100 * fdiff_low_mhz / deviation_mhz
let offset_high_pct = 100 * fdiff_high_mhz / deviation_mhz
print offset_low_counts offset_high_counts offset_low_pct offset_high_pct

* full-scale gain of each side in counts a sample, ring P rising with the input
let gain_p_counts = 14 * (tran3.fp_mhz - tran4.fp_mhz) / 2 / 2.048
let gain_n_counts = 14 * (tran4.fn_mhz - tran3.fn_mhz) / 2 / 2.048
let gain_mismatch_pct = 200 * (gain_p_counts - gain_n_counts) / (gain_p_counts + gain_n_counts)
print gain_p_counts gain_n_counts gain_mismatch_pct
.endc
.end
