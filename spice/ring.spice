* ring: starving mirror and seven cascode stages, the drawn block

.subckt ring VDD VSS IIN PH0 PH1 PH2 PH3 PH4 PH5 PH6
* starving mirror, sinks the ring current from its bottom rail RL
xmirror IIN RL VSS ring_mirror

* stage k takes PH(k-1) and the internal nodes P(k-1), N(k-1)
xstage0 VDD VSS RL PH6 P6 N6 PH0 P0 N0 ring_stage
xstage1 VDD VSS RL PH0 P0 N0 PH1 P1 N1 ring_stage
xstage2 VDD VSS RL PH1 P1 N1 PH2 P2 N2 ring_stage
xstage3 VDD VSS RL PH2 P2 N2 PH3 P3 N3 ring_stage
xstage4 VDD VSS RL PH3 P3 N3 PH4 P4 N4 ring_stage
xstage5 VDD VSS RL PH4 P4 N4 PH5 P5 N5 ring_stage
xstage6 VDD VSS RL PH5 P5 N5 PH6 P6 N6 ring_stage
.ends ring
