# Logic current over the supply budget

Once the levels bench added the logic's current to the analog one, `supply_current` read 531.7 uA at tt against the specification's 500 uA: 430.9 uA analog and 100.8 uA for the synthesised logic at the measured ring rates (43.3 and 42.4 MHz). Nearly all of the logic's current is the clock pins of registers on the ring clocks. The test mode's two 16-bit counters and their window synchronisers, 38 registers, ran at the ring rate in normal mode although they only count in test mode.

Fix: `rtl/trovco_test_count.sv` stops each test counter's clock outside test mode with a latch and an AND gate that follow TEST. The levels bench at tt then read 64.7 uA of logic current and 495.6 uA in all (`signoff sim signoff/trovco.toml levels --corner tt`, 2026-12-22). The figure is that of the synthesised netlist without clock trees. The routed trees add more, so the channel with its routed logic is still open in `signoff/pending`. The clock gate also cost the flow its alignment slack for a while (`doc/failures/flow-gated-clock-balance.md`).
