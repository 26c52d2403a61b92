* plain_ff_ring: starving mirror and seven feed-forward stages of plain inverters, the comparison for ring_ff

.subckt plain_ff_ring VDD VSS IIN PHP0 PHP1 PHP2 PHP3 PHP4 PHP5 PHP6 PHN0 PHN1 PHN2 PHN3 PHN4 PHN5 PHN6
* starving mirror, as in ring_ff
xmirror IIN RL VSS ring_mirror

xstage0 VDD VSS RL PHP6 PHN6 PHP5 PHN5 PHP0 PHN0 ff_plain_stage
xstage1 VDD VSS RL PHP0 PHN0 PHP6 PHN6 PHP1 PHN1 ff_plain_stage
xstage2 VDD VSS RL PHP1 PHN1 PHP0 PHN0 PHP2 PHN2 ff_plain_stage
xstage3 VDD VSS RL PHP2 PHN2 PHP1 PHN1 PHP3 PHN3 ff_plain_stage
xstage4 VDD VSS RL PHP3 PHN3 PHP2 PHN2 PHP4 PHN4 ff_plain_stage
xstage5 VDD VSS RL PHP4 PHN4 PHP3 PHN3 PHP5 PHN5 ff_plain_stage
xstage6 VDD VSS RL PHP5 PHN5 PHP4 PHN4 PHP6 PHN6 ff_plain_stage

* bottom rail wire, seven stages long
crl RL VSS 5f
.ends plain_ff_ring
