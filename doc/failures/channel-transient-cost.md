# Channel transients cost four times the timepoints of the bare circuit

The first whole-channel run at tt took 5.7 ms a timepoint and 34 CPU seconds a sample clock, so the 105 sample clocks of the ramp would need about an hour, past the 30 minutes a run may take. Two causes were measured on a 2 us slice of the levels deck. The seven samplers of each ring triple the device count and so the cost of each timepoint. The XSPICE bridges to the logic multiply the number of timepoints by four: one `adc_bridge` on CLKS alone, with no logic behind it, gave 18,000 timepoints against 4,600 without it, whether the bridge input was the clock net or the ideal source, and with or without hysteresis, a longer time step or `irreversible=0` on the d_cosim model. The cause lies in how ngspice steps a circuit that has event-driven instances, and it is not removed here. We took the one setting that kept accuracy: `reltol=2e-3` with a 1 ns print step on the channel benches, which halves the timepoints of the ring bench and moves its period by 0.2% against a 0.2 ns, default-tolerance run. `bypass=1` and a larger `trtol` saved more but moved the period by 1 to 4%, and were dropped. The ramp now takes 15 CPU seconds a sample clock in a whole sign-off run, and 27 minutes in all.
