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

The ring is drawn in Magic, and every bench that holds it simulates the extracted layout (capacitance only). The channel has a second mode, `channel_ff`, with the differential feed-forward cascode ring `ring_ff` on both sides (`doc/ring_ff.md`), which is drawn and extracted too and has its own configurations, `signoff/ring_ff.toml` and `signoff/trovco_ff.toml`. Every other analog block is simulated from its xschem schematic, and the SNDR rows run on a real-number SystemVerilog model whose curves come from block simulations at the same corner (`doc/model.md`). The figures of every row at every corner are in the datasheet (`doc/datasheet.md`), the first mode's from the clean-clone `.ci/run` of commit 8a95a23 on 2026-12-23 and the second mode's from the clean-clone `.ci/run` of commit 0661629 on the same day (the figures of `make ff-records` from their own runs, named there). "Channel" below is the whole channel with the ring extracted from its layout and every other block from its schematic.

| Row | Limit | Corners | Bench | Simulated as |
|---|---|---|---|---|
| Ring rest frequency at 100 uA (`ring_rest_frequency`) | at least 12 MHz (stretch 24 MHz at tt) | all three | ring | extracted ring |
| Drawn ring alone (`ring_f0`, `signoff/ring.toml`, with DRC, LVS and two planted faults) | at least 12 MHz | all three | ring | extracted ring |
| Transconductor input-referred noise, 20 Hz to 20 kHz (`input_noise`) | at most 10 uVrms | all three | noise | schematic .noise; ring share an estimate on the extracted ring |
| The same with the rings' phase-noise estimate (`input_noise_with_ring`, stretch) | at most 10 uVrms | all three | noise | schematic .noise; ring share an estimate on the extracted ring |
| SNDR, -6 dBFS 1 kHz tone (`sndr`) | at least 56 dB (stretch 66 dB at tt) | all three | model | model |
| Model against transistors at five levels (`model_agreement`) | at most 2% of the full-scale count | all three | agreement | model against the channel |
| Zero-input shift from 1.62 to 1.98 V with mismatch (`supply_sensitivity`) | at most 1% of the full-scale deviation | all three, 8 samples | supply | channel, samplers held in reset |
| Supply current at 1.8 V, analog and logic (`supply_current`) | at most 500 uA | tt | levels | channel |
| Five DC levels (`dc_levels`) | 0 errors | all three | levels | channel |
| 100-sample full-scale ramp (`ramp_monotonic`) | 0 steps | tt | ramp | channel |
| Two DC levels with 1 ns clock edges through 2 kOhm (`dc_levels_slow_clock`) | 0 errors | tt | slowclock | channel |
| Rings' frequency difference at 0.1% and 0.5% of full scale against the reference (`small_input`) | at most 2 counts in 36 samples | all three | smallinput | channel |
| The same at zero input with mismatch (`small_input_mismatch`) | at most 2 counts in 36 samples | all three, 2 samples | smallinput | channel |
| Start-up to bias settled and both rings running (`startup`) | at most 10 us | all three | startup | channel |
| Operating-point margins of tails, inputs and mirrors (`headroom_margin`) | at least 50 mV | all three | headroom | schematic |
| Sampler code, 1 V phases at 24.125 cycles a sample (`sampler_code`) | 0 errors | all three | sampler | schematic readout |
| Test-mode scan count against the ring edges (`test_mode_count`) | at most 1 count | all three | testmode | channel |
| Logic bench and reset test (`logic_bench`, `logic_reset`) | 0 failures, 0 unknown outputs | one run | logic | logic in Icarus |
| Route violations, setup and hold slack (`flow_violations`, `flow_setup_slack`, `flow_hold_slack`) | 0, at least 0 ns, at least 0 ns | one run, slow and fast Liberty | flow | routed logic |
| Routed logic with its slow and fast SDF (`flow_gate_level`) | 0 words that differ | one run | flow | routed logic |
| Second mode: drawn ring_ff alone (`ring_ff_f0`, `signoff/ring_ff.toml`, with DRC, LVS and a planted layout fault) | at least 12 MHz | all three | ring_ff | extracted ring_ff |
| Second mode: five DC levels (`dc_levels`, `signoff/trovco_ff.toml`) | 0 errors | tt (ss_cold and ff_hot by `make ff-records`) | levels | channel_ff |
| Second mode: supply current at 1.8 V, analog and logic (`supply_current`, `signoff/trovco_ff.toml`) | at most 500 uA | tt | levels | channel_ff |
| Second mode: start-up to bias settled and both rings running differentially (`startup`, `signoff/trovco_ff.toml`) | at most 10 us | all three | startup | channel_ff |

Quick start, with the tools of Getting started on PATH:

```
make channel    # builds everything, then runs the whole channel at tt over five DC levels
make test       # tests of the measurement scripts and the logic
```

The supply current row holds the analog current of the running channel and the current of the synthesised logic at the ring rates of the same run (`scripts/logicpower.tcl`). The routed logic, with its clock buffers and wires, draws more, and `doc/flow.md` gives both.

Only `SIGNOFF PASS` from `signoff run` is signed off. Until then the last line of a run is `SIGNOFF OPEN`, and `signoff/pending` lists every row, cell and fault that is not met or not built yet, with its reason.

## Getting started

The project needs the machine's EDA tools on PATH (xschem, ngspice with XSPICE and d_cosim, Icarus Verilog, Verilator with g++ for the logic inside ngspice, Yosys, OpenROAD and OpenSTA with the OpenROAD flow scripts under `$FLOW_HOME`, Magic, Tcl 8.6 with tcllib, make, KLayout's Python module in `$PYTHON_EXE` for the layout picture, and gnuplot from Debian's `gnuplot-nox` for the datasheet curves) and the SKY130 kit under `$PDK_ROOT`. It also needs `signoff`, the sign-off command installed on this machine, which judges every figure against the specification's locked rows.

| Command | What it does |
|---|---|
| `make layout` | draws the ring and ring_ff in Magic (`layout/ring.tcl`, `layout/ring_ff.tcl`) into `build/layout/` with a GDS beside each |
| `make layout-png` | renders `doc/ring_layout.png` and `doc/ring_ff_layout.png` from those GDS files with KLayout |
| `make extract` | extracts the drawn ring with `signoff extract` and joins each mirror device's fingers into one instance (`scripts/fingers.tcl`) into `build/extracted/ring_merged.spice`, the netlist that the channel's benches simulate, and the same for ring_ff with its couplings under 1 fF moved to ground (`build/extracted/ring_ff_merged.spice`) |
| `make channel` | builds the netlists and the logic, then runs the whole channel with its logic at typical over five DC levels and prints its counts and figures |
| `make test` | runs the tests of the measurement scripts and the Icarus benches of the logic; the last line is `N passed, N failed` |
| `make flow` | runs the stock OpenROAD flow on the logic (sky130hd, slow and fast Liberty, `flow/`) into `build/flow` |
| `make datasheet-plots` | runs the gain-against-supply, model and agreement benches and draws `doc/gain_supply.png`, `doc/spectrum.png` and `doc/transfer.png` with gnuplot, and `doc/sndr_levels.png` from the last `make sndr-levels` |
| `make sndr-levels` | runs the model at nine input levels from one set of block curves a corner (`model/levels.toml`), outside CI, and prints SNDR, SNR and THD against level with the peak SNDR and the extrapolated dynamic range (`doc/model.md`) |
| `make gatelevel-faults` | runs the gate-level bench of the routed logic in `build/flow` with two planted timing faults, which it must catch |
| `make headroom` | prints the operating-point margins of bias, transconductor and mirrors at typical |
| `make crossings` | runs headroom, ring, sampler, start-up and noise at the ten crossings of `signoff/crossings/trovco_crossings.toml`, and the second mode's start-up at the same crossings, outside CI (`doc/crossings.md`) |
| `make ff-records` | runs the second mode's five DC levels at ss_cold and ff_hot and its supply shift with two mismatch samples at every corner, outside CI, and prints them (`doc/datasheet.md`) |
| `make linearity` | runs a converged DC sweep of transconductor and rings on transistors beside the model at tt, ss_cold and ff_hot, outside CI, and fails if their THD differ by more than 3 dB (`doc/model.md`) |
| `make signoff` | runs `signoff run signoff/trovco.toml`, every bench at every corner (its CPU time is in `doc/runtime.md`) |

CI (`.ci/run`) builds everything from source, runs `make test`, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`.

## Layout of the repository

| Folder | Holds |
|---|---|
| `xschem/` | leaf cells: bias, gm, tgate, testref, ring_mirror, ring_stage, ff_stage, saff, lvlshift, and plain_stage and ff_plain_stage for the comparison rings |
| `layout/` | the Magic scripts of the two rings and the script of their pictures |
| `spice/` | the levels above them: ring, plain_ring, readout, channel, their second-mode counterparts ring_ff, plain_ff_ring, readout_ff and channel_ff, and the logic as an XSPICE block |
| `rtl/` | the logic in SystemVerilog, with its test mode |
| `model/` | the real-number SystemVerilog model of the analog channel and the script of its block curves |
| `flow/` | the OpenROAD flow configuration, SDC and the script that runs it |
| `benches/` | one ngspice deck a bench, with its Tcl post script |
| `scripts/` | measurement scripts (counts, levels, ramp, edges, settling, run cost, SNDR, test-mode scan, flow reports, gate-level simulation, logic power, datasheet curves, the idle-sampler view of the supply bench) |
| `signoff/` | the configurations of the channel, of each drawn ring and of the second mode, the copy of the locked limits, and `pending` |
| `tests/` | tests of the scripts and the logic, with their inputs in `tests/cases/` |
| `doc/` | the datasheet, design notes, the design review table, headroom, logic, model and flow notes, the datasheet curves and their gnuplot scripts (`doc/plots/`), and one note for each design failure in `doc/failures/` |
