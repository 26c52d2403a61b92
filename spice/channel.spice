* channel: bias, input switches, transconductor, two rings and their readout

.include readout.spice

.subckt channel VDD VSS INP INN CLKS TEST TSEL DP0 DP1 DP2 DP3 DP4 DP5 DP6 DN0 DN1 DN2 DN3 DN4 DN5 DN6 CKP CKN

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
xringp VDD VSS DRN PHP0 PHP1 PHP2 PHP3 PHP4 PHP5 PHP6 ring
xringn VDD VSS DRP PHN0 PHN1 PHN2 PHN3 PHN4 PHN5 PHN6 ring

* readout
xreadp VDD VSS CLKS PHP0 PHP1 PHP2 PHP3 PHP4 PHP5 PHP6 DP0 DP1 DP2 DP3 DP4 DP5 DP6 CKP readout
xreadn VDD VSS CLKS PHN0 PHN1 PHN2 PHN3 PHN4 PHN5 PHN6 DN0 DN1 DN2 DN3 DN4 DN5 DN6 CKN readout

* wire loads, estimated: gate lines about 60 um, drain lines about 100 um to the rings
cgp GP VSS 8f
cgn GN VSS 8f
cdrp DRP VSS 12f
cdrn DRN VSS 12f
cvbp VBP VSS 15f
.ends channel
