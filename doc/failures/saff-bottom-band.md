# Sampler decisions go back and forth near a bottom crossing at ss_cold

With all seven phases of a readout held about 0.67 V above ground at ss_cold (0.95 V below VDD, the bottom crossing of a 1 V ring), the offset bench finds a band in which a sampler's decision changes from edge to edge although its input moves steadily. Without mismatch the band is 44 mV wide on samplers 0 to 4, and sampler 1 read INP high once with INP 39 mV below INN. With mismatch the band is 75 to 134 mV in every one of four samples. At tt and ff_hot, and at the top crossing, the band is 12 mV or less where it was measured. The unit bench does not see it, because it only counts bits more than 10% of the swing from their crossing, and it reads 0 errors there.

The sense nodes of sampler 1 at two neighbouring edges, with INN 36 and 39 mV above INP, show how the decision gets lost. Both times DN falls first, and AP, which the lower input charges, leads AN by 30 to 80 mV, so both input pairs push the right way. In the right decision XN is down to 0.19 V 0.4 ns after the edge. In the wrong one the sense nodes start to move about 50 ps later, DP and DN are both below 0.1 V by 0.4 ns, and XP falls instead, although DN stayed below DP all along. At this common mode the PMOS inputs have 0.95 V of gate drive, so AP and AN rise to VDD within about 0.4 ns and the two nfet_01v8_lvt devices they drive pull both drains down hard, while the NMOS input pair is still nearly off. We suspect that this common pull-down leaves the latch too little time to regenerate on the drain difference, but we have not yet shown it.

Run (schematic, no mismatch, 2026-12-22): a copy of `benches/sampler_offset.sp` under build/ that also writes the sense nodes of sampler 1, by `signoff sim build/sampler2/diag/diag.toml diag --corner ss_cold --samples 0 --out build/sampler2/diag_ss` (44 CPU seconds).

## Attempts

Both attempts lengthened the two nfet_01v8_lvt devices that AP and AN drive (0.42/0.15 um in the cell), in a copy of the cell under build/ run by the offset bench without mismatch and by the unit bench, both at ss_cold (2026-12-22).

| Attempt | Band at the bottom crossing, no mismatch | Unit bench at ss_cold, 1 V phases, 1.1-stage edges |
|---|---|---|
| cell as built, L = 0.15 um | 44 mV | 0 errors at 49.4 and 67.8 MHz |
| L = 0.5 um | 16 mV | 1 error at 49.4 MHz (118 mV from the crossing, decided after 0.48 ns), 1 at 67.8 MHz, and 1 at 67.8 MHz with 1.1 V phases |
| L = 0.25 um | 62 to 72 mV | 0 errors at 49.4 MHz, slowest decision 0.36 ns against 0.32 |

The longer devices bring back the late decisions at the bottom crossing that the PMOS pair was added for, and the band does not shrink steadily with their strength, so this is not the mend. The cell was left as built.

## Status

Not fixed yet. The band shifts a state boundary at ss_cold by at most half its width, 0.07 of a 1 V state, and the word stays a valid neighbouring state. What is left to try is a later release of AP and AN, or a stronger NMOS latch, so that the latch regenerates before both drains fall. Any change must keep the 49 MHz bottom crossing of `doc/failures/saff-bottom-crossing.md` right at ss_cold and must be checked with the row, the sweep and the offsets in `doc/readout.md`. The item `saff_bottom_crossing` in `signoff/pending` stays until then.
