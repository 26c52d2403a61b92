* channel_ff: the channel with the feed-forward cascode ring and its readout on both sides

.include readout_ff.spice

.subckt channel_ff VDD VSS INP INN CLKS TEST TSEL DP0 DP1 DP2 DP3 DP4 DP5 DP6 DN0 DN1 DN2 DN3 DN4 DN5 DN6 CKP CKN

* bias and test levels
xbias VDD VSS VBP bias
xref VDD VSS TEST VTL VTH testref

* switch enables from TEST and TSEL
xtestb TEST VSS VSS VDD VDD RUN sky130_fd_sc_hd__inv_1
xtselb TSEL VSS VSS VDD VDD TSELB sky130_fd_sc_hd__inv_1
xhighb TEST TSEL VSS VSS VDD VDD HIGHB sky130_fd_sc_hd__nand2_1
xhigh HIGHB VSS VSS VDD VDD HIGH sky130_fd_sc_hd__inv_1
xlowb TEST TSELB VSS VSS VDD VDD LOWB sky130_fd_sc_hd__nand2_1
xlow LOWB VSS VSS VDD VDD LOW sky130_fd_sc_hd__inv_1

* series switches, closed in normal mode
xtgp INP GP RUN TEST VDD VSS tgate
xtgn INN GN RUN TEST VDD VSS tgate

* shunt switches: TSEL high puts VTH on GP and VTL on GN
xshp_high GP VTH HIGH HIGHB VDD VSS tgate
xshn_high GN VTL HIGH HIGHB VDD VSS tgate
xshp_low GP VTL LOW LOWB VDD VSS tgate
xshn_low GN VTH LOW LOWB VDD VSS tgate

* transconductor; ring P takes the INN device's drain
xgm VDD VSS VBP GP GN DRP DRN gm
* ring P's two sides are PP and PN, ring N's NP and NN
xringp VDD VSS DRN PP0 PP1 PP2 PP3 PP4 PP5 PP6 PN0 PN1 PN2 PN3 PN4 PN5 PN6 ring_ff
xringn VDD VSS DRP NP0 NP1 NP2 NP3 NP4 NP5 NP6 NN0 NN1 NN2 NN3 NN4 NN5 NN6 ring_ff

* readout
xreadp VDD VSS CLKS PP0 PP1 PP2 PP3 PP4 PP5 PP6 PN0 PN1 PN2 PN3 PN4 PN5 PN6 DP0 DP1 DP2 DP3 DP4 DP5 DP6 CKP readout_ff
xreadn VDD VSS CLKS NP0 NP1 NP2 NP3 NP4 NP5 NP6 NN0 NN1 NN2 NN3 NN4 NN5 NN6 DN0 DN1 DN2 DN3 DN4 DN5 DN6 CKN readout_ff

* wire loads, estimated: gate lines about 60 um, drain lines about 100 um to the rings
cgp GP VSS 8f
cgn GN VSS 8f
cdrp DRP VSS 12f
cdrn DRN VSS 12f
cvbp VBP VSS 15f
.ends channel_ff
