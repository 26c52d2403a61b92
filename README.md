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

Every figure below is from the transistor schematics (xschem netlists with estimated wire loads, no layout yet), simulated by `signoff sim signoff/trovco.toml BENCH --corner CORNER` on 2026-12-21 with ngspice 45 and the kit's combined models. The model rows are not built yet. The whole set is re-run by `signoff run` in CI, whose report lands in `build/signoff/trovco/`.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Ring rest frequency at 100 uA (`ring_rest_frequency`) | at least 12 MHz (stretch 24 at tt) | 50.1 MHz | 50.4 MHz | 46.5 MHz | ring |
| Input-referred noise, 20 Hz to 20 kHz (`input_noise`) | at most 10 uVrms | 7.70 | 6.99 | 8.78 | noise |
| The same with the ring estimate of 4 uVrms (stretch) | at most 10 uVrms | 8.68 | 8.05 | 9.65 | noise |
| Supply sensitivity, worst of 8 mismatch samples (`supply_sensitivity`) | at most 1% of FS deviation | 0.046% | 0.074% | 0.026% | supply |
| Supply current at 1.8 V (`supply_current`) | at most 500 uA, tt | 432.6 uA, analog only | | | levels |
| Five DC levels (`dc_levels`) | 0 errors | 0 | 0 | 0 | levels |
| 100-sample full-scale ramp (`ramp_monotonic`) | 0 steps | 0 (K = 3) | | | ramp |
| Start-up to bias settled and both rings running (`startup`) | at most 10 us | 2.23 us | 3.62 us | 3.73 us | startup |
| Logic bench and reset test (`logic_bench`, `logic_reset`) | 0 failures, 0 unknown outputs | 0, 0 | | | logic (Icarus) |
| Test-mode count, SNDR, model agreement, flow | | not built yet | | | |

At tt the five levels, from -0.8 to +0.8 of full scale, read -98.75, -49.25, 0.0, 49.25 and 98.75 counts a sample, so the gain is about 0.62 counts per mV of differential input, and the analog blocks take 432.6 uA (levels, tt). Over the 100-sample ramp at tt the output runs from -122 to +122 counts and the 3-sample moving sum rises at every step (ramp, tt). The supply current does not yet include the logic, whose routed current comes with the flow.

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
| `make signoff` | runs `signoff run signoff/trovco.toml`, every bench at every corner (32 minutes for the rows and 9 more for the planted fault on 8 cores, see `doc/runtime.md`) |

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
