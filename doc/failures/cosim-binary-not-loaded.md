# A channel run without its logic binary

The first levels run of channel_ff started while `build/rtl/trovco_cosim.so` was still being built. ngspice printed `Cannot open shared library` and d_cosim's `failed to load simulation binary`, then ran the whole 14.1 us with the logic's outputs held at zero. No line of the log matched the voiding rule of `scripts/figures.tcl`, so the run counted, and only the levels post script stopped it, because VALID never rose. A bench whose post does not look at VALID would have printed figures from a channel without its logic.

Fix: both lines are voiding lines in `figures::voiding_line`, so every reader refuses such a log. `tests/scripts/figures.test` puts each of them into a real whole-channel log.
