* supply: a short first-mode supply deck
.include @IDLE@
vdd vdd 0 1.8
xdut vdd 0 inp inn clks test tsel dp0 dn0 ckp ckn channel_idle
.ic v(xdut.xringp.p0)=1.8 v(xdut.xringn.p0)=1.8
.control
let dp = v(xdut.php0)-v(xdut.php1)
let dn = v(xdut.phn0)-v(xdut.phn1)
.endc
.end
