* plain_ring: starving mirror and seven plain inverters, the comparison for ring

.subckt plain_ring VDD VSS IIN PH0 PH1 PH2 PH3 PH4 PH5 PH6
* starving mirror, as in ring
xmirror IIN RL VSS ring_mirror

xstage0 VDD VSS RL PH6 PH0 plain_stage
xstage1 VDD VSS RL PH0 PH1 plain_stage
xstage2 VDD VSS RL PH1 PH2 plain_stage
xstage3 VDD VSS RL PH2 PH3 plain_stage
xstage4 VDD VSS RL PH3 PH4 plain_stage
xstage5 VDD VSS RL PH4 PH5 plain_stage
xstage6 VDD VSS RL PH5 PH6 plain_stage

* bottom rail wire, seven stages long
crl RL VSS 5f
.ends plain_ring
