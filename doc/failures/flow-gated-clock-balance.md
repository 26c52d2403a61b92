# Alignment slack lost to the clock tree's latency balance

With the test counters' clock gated, the flow's worst setup slack went from 0.305 ns to -0.454 ns on the count captures (ring clock to CLKS, the alignment budget at 100 MHz). CTS built the gated subtree and the other registers of each ring clock as two branches and balanced them with two delay buffers at the root, 0.53 ns in all, so every count reached its capture register later.

The test counters need no balance with the rest, because nothing passes between them and the other registers of the ring domain. `-delay_buffer_derate 0` did not stop the balancing. `flow/post_cts.tcl` removes the delay buffers after CTS (the first try handed `remove_buffers` one list and it removed all 105 buffers of the design, so the names now go in one by one), and the slack came back to -0.025 ns. A setup margin of 0.3 ns (-0.026 ns) and clkbuf_8 in the tree (-0.041 ns) did not help, because the path is a bare register-to-register capture. The ring clocks were timed at 100 MHz, well above the fastest overload rate that the ring bench shows (72.48 MHz extracted at fs_cold, 77.14 MHz for the schematic at tt). At 80 MHz, still above both, the flow reads 0.691 ns setup and 0.215 ns hold slack with no violation (`signoff sim signoff/trovco.toml flow --corner tt`, 2026-12-22).
