* channel_ff
.include readout_ff.spice
.subckt channel_ff VDD VSS IIN CLKS D0 CK
xringp VDD VSS IIN PP0 PN0 ring_ff
xreadp VDD VSS CLKS PP0 PN0 D0 CK readout_ff
.ends channel_ff
