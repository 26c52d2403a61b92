# Ring impulse sensitivity lost in the simulator's own phase error

The first impulse-sensitivity runs compared one transient with 1 fC pulses against a reference transient without them, with 12 cycle fractions a device. The phase shifts they read were about 1e-3 rad, and a run with 0.3 fC pulses gave shifts of the same size and random sign, so most of what was measured was the phase error of ngspice between two runs with different time steps (about 1.5 ps). The noise density was also sampled only where a pulse landed, so the narrow stretch at each edge where a device is both noisy and sensitive was caught or missed by chance. Between the odd and even halves of a 48-point grid the 1 MHz frequency noise of the cascode ring moved by 40%.

We fixed both. The PH, P and N nodes each carry 150 to 700 fF of gate, so a 10 fC pulse moves them by at most 60 mV. The two perturbed runs now carry the same pulses with opposite signs, so they share their time-step breakpoints, and half their difference cancels the even-order terms. Points where a device should be insensitive now read under 5e10 rad/C against peaks of 2e12. The noise density is taken on a grid of 96 points a cycle, which costs seconds, and the pulses go where they matter (a coarse grid, both PH0 edges and the ends of each stretch where a device is off), with the sensitivity interpolated between them. On the schematic at tt this grid of 60 pulses gives 0.40 Hz2/Hz at 1 MHz and 128 Hz rms over 20 Hz to 20 kHz, and a grid of 192 points with 154 pulses gives 0.41 and 125, for 104 s of CPU against 607 s.
