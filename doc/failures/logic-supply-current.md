# Logic current over the supply budget

Once the levels bench added the logic's current to the analog one, `supply_current` read 531.7 uA at tt against the specification's 500 uA: 430.9 uA analog and 100.8 uA for the synthesised logic at the measured ring rates (43.3 and 42.4 MHz). Nearly all of the logic's current is the clock pins of registers on the ring clocks. The test mode's two 16-bit counters and their window synchronisers, 38 registers, ran at the ring rate in normal mode although they only count in test mode.

Fix: `rtl/trovco_test_count.sv` stops each test counter's clock outside test mode with a latch and an AND gate that follow TEST. The levels bench at tt then read 64.7 uA of logic current and 495.6 uA in all (`signoff sim signoff/trovco.toml levels --corner tt`, 2026-12-22). The figure is that of the synthesised netlist without clock trees. The routed trees add more, so the channel with its routed logic is still open in `signoff/pending`. The clock gate also cost the flow its alignment slack for a while (`doc/failures/flow-gated-clock-balance.md`).

## With the routed logic

The routed netlist with its SPEF then drew 95.66 uA at the same ring rates, so the channel with its routed logic came to 526.6 uA. The 18 registers on each ring clock drew about 1.8 uW each from their clock pins, and each ring clock's CTS tree 25 uW.

Fix: each ring counter keeps only its two low bits on the ring clock, and its upper six bits and the start synchroniser run on gated copies of it (`rtl/trovco_ring_count.sv`, `doc/logic.md`). CTS builds no tree for the ring clocks, and `flow/post_cts.tcl` puts one clkbuf_2 at each ring clock pin and each gate output (`doc/failures/flow-ring-clock-buffers.md`). At the ring rates of the levels bench at tt the routed logic then drew 50.41 uA and the synthesised 40.46 uA, and the levels bench read 471.4 uA (`tclsh scripts/logicpower.tcl` on both netlists and `signoff sim signoff/trovco.toml levels --corner tt`, 2026-12-22, with the earlier 33-device sampler, `doc/flow.md`). The channel with its routed logic so came to 481.3 uA. The row's present figure is in `doc/datasheet.md`.
