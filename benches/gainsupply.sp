* gainsupply: full-scale gain of the channel at 1.62, 1.8 and 1.98 V, for the datasheet

.include ../spice/channel.spice

vdd vdd 0 1.8
vinp srcp 0 0.4
vinn srcn 0 0.2
rsp srcp inp 1k
rsn srcn inn 1k

* samplers unclocked, test mode off
vclk clks 0 0
vtest test 0 0
vtsel tsel 0 0

xdut vdd 0 inp inn clks test tsel dp0 dp1 dp2 dp3 dp4 dp5 dp6 dn0 dn1 dn2 dn3 dn4 dn5 dn6 ckp ckn channel

cckp ckp 0 5f
cckn ckn 0 5f

.ic v(xdut.xringp.p0)=1.8 v(xdut.xringn.p0)=1.8

* The full-scale difference is far from any lock, so gear with 1 ns steps serves, as in
* the supply bench. Both signs at each supply, 16 periods after 0.3 us.
.options klu method=gear reltol=2e-3
.tran 1n 1.05u

.control
set num_threads=1

* +FS at 1.62 V
alter vdd dc=1.62
alter vinp dc=0.4
alter vinn dc=0.2
tran 1n 1.05u
let dp = v(xdut.php0)-v(xdut.php1)
let dn = v(xdut.phn0)-v(xdut.phn1)
meas tran tp trig dp val=0 td=0.3u rise=1 targ dp val=0 td=0.3u rise=17
meas tran tn trig dn val=0 td=0.3u rise=1 targ dn val=0 td=0.3u rise=17
let fdiff = 16 / tp - 16 / tn

* -FS at 1.62 V
alter vdd dc=1.62
alter vinp dc=0.2
alter vinn dc=0.4
tran 1n 1.05u
let dp = v(xdut.php0)-v(xdut.php1)
let dn = v(xdut.phn0)-v(xdut.phn1)
meas tran tp trig dp val=0 td=0.3u rise=1 targ dp val=0 td=0.3u rise=17
meas tran tn trig dn val=0 td=0.3u rise=1 targ dn val=0 td=0.3u rise=17
let fdiff = 16 / tp - 16 / tn

* +FS at 1.8 V
alter vdd dc=1.8
alter vinp dc=0.4
alter vinn dc=0.2
tran 1n 1.05u
let dp = v(xdut.php0)-v(xdut.php1)
let dn = v(xdut.phn0)-v(xdut.phn1)
meas tran tp trig dp val=0 td=0.3u rise=1 targ dp val=0 td=0.3u rise=17
meas tran tn trig dn val=0 td=0.3u rise=1 targ dn val=0 td=0.3u rise=17
let fdiff = 16 / tp - 16 / tn

* -FS at 1.8 V
alter vdd dc=1.8
alter vinp dc=0.2
alter vinn dc=0.4
tran 1n 1.05u
let dp = v(xdut.php0)-v(xdut.php1)
let dn = v(xdut.phn0)-v(xdut.phn1)
meas tran tp trig dp val=0 td=0.3u rise=1 targ dp val=0 td=0.3u rise=17
meas tran tn trig dn val=0 td=0.3u rise=1 targ dn val=0 td=0.3u rise=17
let fdiff = 16 / tp - 16 / tn

* +FS at 1.98 V
alter vdd dc=1.98
alter vinp dc=0.4
alter vinn dc=0.2
tran 1n 1.05u
let dp = v(xdut.php0)-v(xdut.php1)
let dn = v(xdut.phn0)-v(xdut.phn1)
meas tran tp trig dp val=0 td=0.3u rise=1 targ dp val=0 td=0.3u rise=17
meas tran tn trig dn val=0 td=0.3u rise=1 targ dn val=0 td=0.3u rise=17
let fdiff = 16 / tp - 16 / tn

* -FS at 1.98 V
alter vdd dc=1.98
alter vinp dc=0.2
alter vinn dc=0.4
tran 1n 1.05u
let dp = v(xdut.php0)-v(xdut.php1)
let dn = v(xdut.phn0)-v(xdut.phn1)
meas tran tp trig dp val=0 td=0.3u rise=1 targ dp val=0 td=0.3u rise=17
meas tran tn trig dn val=0 td=0.3u rise=1 targ dn val=0 td=0.3u rise=17
let fdiff = 16 / tp - 16 / tn

* counts a 2.048 MHz sample at full scale, half the swing from -FS to +FS
let gain_162_counts = 14 * (tran1.fdiff - tran2.fdiff) / 2 / 2.048e6
let gain_180_counts = 14 * (tran3.fdiff - tran4.fdiff) / 2 / 2.048e6
let gain_198_counts = 14 * (tran5.fdiff - tran6.fdiff) / 2 / 2.048e6
let gain_shift_pct = 100 * (gain_198_counts - gain_162_counts) / gain_180_counts
print gain_162_counts gain_180_counts gain_198_counts gain_shift_pct
.endc
.end
