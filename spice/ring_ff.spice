* ring_ff: starving mirror and seven feed-forward cascode stages, the drawn block

.subckt ring_ff VDD VSS IIN PHP0 PHP1 PHP2 PHP3 PHP4 PHP5 PHP6 PHN0 PHN1 PHN2 PHN3 PHN4 PHN5 PHN6
* starving mirror, sinks both sides' current from the bottom rail RL
xmirror IIN RL VSS ring_mirror

* stage k takes stage k-1's outputs and main internal nodes, and stage k-2's outputs
* and auxiliary internal nodes; UP and LP are a side's upper and lower internal nodes
xstage0 VDD VSS RL PHP6 PHN6 MUP6 MLP6 MUN6 MLN6 PHP5 PHN5 AUP5 ALP5 AUN5 ALN5 PHP0 PHN0 MUP0 MLP0 MUN0 MLN0 AUP0 ALP0 AUN0 ALN0 ff_stage
xstage1 VDD VSS RL PHP0 PHN0 MUP0 MLP0 MUN0 MLN0 PHP6 PHN6 AUP6 ALP6 AUN6 ALN6 PHP1 PHN1 MUP1 MLP1 MUN1 MLN1 AUP1 ALP1 AUN1 ALN1 ff_stage
xstage2 VDD VSS RL PHP1 PHN1 MUP1 MLP1 MUN1 MLN1 PHP0 PHN0 AUP0 ALP0 AUN0 ALN0 PHP2 PHN2 MUP2 MLP2 MUN2 MLN2 AUP2 ALP2 AUN2 ALN2 ff_stage
xstage3 VDD VSS RL PHP2 PHN2 MUP2 MLP2 MUN2 MLN2 PHP1 PHN1 AUP1 ALP1 AUN1 ALN1 PHP3 PHN3 MUP3 MLP3 MUN3 MLN3 AUP3 ALP3 AUN3 ALN3 ff_stage
xstage4 VDD VSS RL PHP3 PHN3 MUP3 MLP3 MUN3 MLN3 PHP2 PHN2 AUP2 ALP2 AUN2 ALN2 PHP4 PHN4 MUP4 MLP4 MUN4 MLN4 AUP4 ALP4 AUN4 ALN4 ff_stage
xstage5 VDD VSS RL PHP4 PHN4 MUP4 MLP4 MUN4 MLN4 PHP3 PHN3 AUP3 ALP3 AUN3 ALN3 PHP5 PHN5 MUP5 MLP5 MUN5 MLN5 AUP5 ALP5 AUN5 ALN5 ff_stage
xstage6 VDD VSS RL PHP5 PHN5 MUP5 MLP5 MUN5 MLN5 PHP4 PHN4 AUP4 ALP4 AUN4 ALN4 PHP6 PHN6 MUP6 MLP6 MUN6 MLN6 AUP6 ALP6 AUN6 ALN6 ff_stage
.ends ring_ff
