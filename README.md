# trovco

trovco is a differential open-loop VCO-ADC channel for audio and biopotential signals in SKY130. It converts 20 Hz to 20 kHz, from a 400 mVpp differential full scale at 0.3 V common mode, into first-order noise-shaped counts at a 2.048 MHz sample clock, from one 1.62 to 1.98 V supply over -40 to 125 C. Its core is the cascode ring delay cell: each inverter of a current-starved 7-stage ring sits between an outer PMOS and NMOS gated from the previous stage's internal nodes, which halves the load each stage drives at equal gate area.

```
                 TEST, TSEL
INP --TG--+                         INN drain --> ring P (native mirror sink, 7 cascode stages from VDD)
          | gm: lvt PMOS pair,      INP drain --> ring N (the same)
INN --TG--+ n-wells on VDD,
          | 2 x 100 uA tails,       ring P phases --> 7 SAFF --> DP[6:0] --+
testref --TG (test mode)            PH0/PH1 --> level shifter --> CKP ---+--> logic --> OUT[11:0]
          | 5 kOhm between sources  ring N alike --> DN[6:0], CKN -------+    (SystemVerilog)
bias (beta multiplier, start-up) --> VBP           CLKS samples all 14 SAFFs
```

The transconductor's drains steer the two rings in opposite directions. Each ring's phase is read by seven StrongARM samplers with NMOS and PMOS input pairs at every sample clock, and the logic adds the ring's cycle count to that phase, differences it once per sample and subtracts the two sides, so OUT = P - N follows INP - INN.

## Results

The ring is drawn in Magic and every bench that holds it simulates the extracted layout (capacitance only). Every other block is simulated from its xschem schematic. The figures were made on 2026-12-22 with ngspice 45 and the kit's combined models, by `signoff sim signoff/trovco.toml BENCH --corner CORNER` or by a `signoff run` of a clean clone (marked CI), as the last column says. The CI run was stopped after about 40 minutes, once the supply bench showed that the gear settings it carried then locked the two rings, and the whole-channel decks were moved to 0.2 ns steps after it. A later clean-clone CI run on those decks took 2810 s and failed only on the supply bench's full-scale window at ss_cold, since lengthened (`doc/failures/supply-full-scale-window.md`); the ss_cold supply figure is from the lengthened deck. A blank cell was not run on the present decks in this round. The model rows are not built yet. CI re-runs every row with `signoff run`, whose report lands in `build/signoff/trovco/`.

| Row | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| Ring rest frequency at 100 uA (`ring_rest_frequency`) | at least 12 MHz (stretch 24 at tt) | 43.24 MHz | 43.39 MHz | 42.05 MHz | ring, CI |
| Drawn ring alone (`ring_f0`, `signoff/ring.toml`) | at least 12 MHz | 43.16 MHz | 43.32 MHz | 41.95 MHz | CI, SIGNOFF PASS with DRC, LVS and both ring faults |
| Transconductor input-referred noise, 20 Hz to 20 kHz (`input_noise`) | at most 10 uVrms | 6.17 | 6.18 | 6.18 | noise, CI |
| The same with the ring's phase-noise estimate (stretch) | at most 10 uVrms | 6.52 (ring 2.10) | 6.53 (ring 2.10) | 6.96 (ring 3.19) | noise, CI |
| Supply sensitivity with mismatch (`supply_sensitivity`) | at most 1% of FS deviation | 0.037% worst of 8 samples | 0.030% worst of 8 | 0.021% worst of 8 | supply, CI |
| Supply current at 1.8 V (`supply_current`) | at most 500 uA, tt | 430.9 uA, analog only | | | levels |
| Five DC levels (`dc_levels`) | 0 errors | 0 | 0 | 0 | levels |
| 100-sample full-scale ramp (`ramp_monotonic`) | 0 steps | 0 (K = 3) | | | ramp |
| Five DC levels, clock edges 1 ns through 2 kOhm (`dc_levels_slow_clock`) | 0 errors | 0 | 0 | 0 | levels |
| Small inputs, 0.1% and 0.5% of FS, count against the rings (`small_input`) | at most 2 counts in 36 samples | 0.11, 0.11 | 0.48, 0.23 | 0.41, 0.23 | smallinput |
| Zero input with mismatch, the same comparison (`small_input_mismatch`) | at most 2 counts in 36 samples | 0.67, 0.65 (2 samples) | | | smallinput |
| Start-up to bias settled and both rings running (`startup`) | at most 10 us | 2.23 us | 3.62 us | 3.73 us | startup, CI |
| Sampler code, 1 V phases at 24 cycles a sample (`sampler_code`) | 0 errors | 0 | 0 | 0 | sampler |
| Logic bench and reset test (`logic_bench`, `logic_reset`) | 0 failures, 0 unknown outputs | 0, 0 | | | logic (Icarus), CI |
| Test-mode count, SNDR, model agreement, flow | | not built yet | | | |

At tt the five levels, from -0.8 to +0.8 of full scale, read -90.0, -45.0, -0.25, 44.75 and 90.25 counts a sample, so the gain is about 0.56 counts per mV of differential input, and the analog blocks take 430.9 uA (levels, tt). At 0.1% and 0.5% of full scale the channel counted 4 and 20 over 36 samples, against 4.11 and 19.89 from a run of the rings alone (smallinput, tt). With mismatch the second sample at tt has a zero-input offset of -0.37 count a sample (-54 kHz, -0.34% of the full-scale deviation) in the supply bench, and the whole channel counted -14 over 36 samples against -13.35 from the rings alone, so the offset reaches the output before any correction. The two sides' full-scale gains agree within 0.15% in both samples. The supply current does not yet include the logic, whose routed current comes with the flow. The crossings of the supply, temperature and process ranges are in `doc/crossings.md`, and the ring's layout, its schematic against extracted figures and the phase noise against a plain ring are in `doc/ring.md`.

Only `SIGNOFF PASS` from `signoff run` is signed off. Until then the last line of a run is `SIGNOFF OPEN`, and `signoff/pending` lists every row, cell and fault that is not met or not built yet, with its reason.

## Getting started

The project needs the machine's EDA tools on PATH (xschem, ngspice with XSPICE and d_cosim, Icarus Verilog, Magic, Tcl 8.6 with tcllib, make, and KLayout's Python module in `$PYTHON_EXE` for the layout picture) and the SKY130 kit under `$PDK_ROOT`. It also needs `signoff`, the sign-off command installed on this machine, which judges every figure against the specification's locked rows.

| Command | What it does |
|---|---|
| `make layout` | draws the ring in Magic (`layout/ring.tcl`) into `build/layout/ring.mag` and a GDS beside it |
| `make layout-png` | renders `doc/ring_layout.png` from that GDS with KLayout |
| `make channel` | builds the netlists and the logic, then runs the whole channel with its logic at typical over five DC levels and prints its counts and figures |
| `make test` | runs the tests of the measurement scripts and the Icarus benches of the logic; the last line is `N passed, N failed` |
| `make headroom` | prints the operating-point margins of bias, transconductor and mirrors at typical |
| `make crossings` | runs headroom, ring, sampler, start-up and noise at the ten crossings of `signoff/crossings/trovco_crossings.toml`, outside CI (`doc/crossings.md`) |
| `make signoff` | runs `signoff run signoff/trovco.toml`, every bench at every corner (about 500 CPU minutes, see `doc/runtime.md`) |

CI (`.ci/run`) builds everything from source, runs `make test`, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`.

## Layout of the repository

| Folder | Holds |
|---|---|
| `xschem/` | leaf cells: bias, gm, tgate, testref, ring_mirror, ring_stage, saff, lvlshift, and plain_stage for the comparison ring |
| `layout/` | the Magic script of the ring and the script of its picture |
| `spice/` | the levels above them: ring, plain_ring, readout, channel, and the logic as an XSPICE block |
| `rtl/` | the logic in SystemVerilog |
| `benches/` | one ngspice deck a bench, with its Tcl post script |
| `scripts/` | measurement scripts (counts, levels, ramp, edges, settling, run cost) |
| `signoff/` | the configuration, the copy of the locked limits, and `pending` |
| `tests/` | tests of the scripts and the logic, with their inputs in `tests/cases/` |
| `doc/` | design notes, the design review table, headroom and logic notes, and one note for each design failure in `doc/failures/` |
