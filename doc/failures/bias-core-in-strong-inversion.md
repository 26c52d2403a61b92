# Bias core with its current set in strong inversion

The first bias core set its current with the PMOS pair (MP3 four times MP4, with the resistor at MP3's source) in strong inversion, and an NMOS mirror below. Its current goes as 1/(mu R^2), so it rose to about 1.45x at ff_hot and fell to about 0.6x at ss_cold. Once the tails got a 0.35 V overdrive for noise, MP4's VSG reached 1.5 V, leaving the NMOS mirror below 0.15 V at 1.62 V. It then fell out of saturation, and the tail current at ff and 125 C moved from 120 uA at 1.62 V to 167 uA at 1.98 V. We swapped roles: an NMOS pair near weak inversion (MN2 sixteen times MN1 with RB at its source) now sets the current, and the PMOS side is the 4:1 mirror that feeds the tails. Lengthening the NMOS pair to 4 um cut the supply dependence further. The tail current at tt now moves from 97.0 uA at 1.62 V to 100.7 uA at 1.98 V, and the spread over corners is 0.71x to 1.48x.
