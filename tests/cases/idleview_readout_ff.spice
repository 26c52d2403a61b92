* readout_ff
.subckt readout_ff VDD VSS CLKS PHP0 PHN0 D0 CK
xs0 VDD VSS CLKS PHP0 PHN0 D0 DB0 saff
xlvl VDD VSS PHP0 PHN0 CK lvlshift
cwp0 PHP0 VSS 10f
cwn0 PHN0 VSS 10f
.ends readout_ff
