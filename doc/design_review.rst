Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan, again for three more cases (11 to 13), and once more after the whole channel first converted at typical (14 to 18). The plan for a lighter readout and a sign-off on two cores was reviewed the same way before that work began (19 and 20), and cases 21 to 24 came up while that work was done. The table keeps each finding with its failing case, how severe it was, the fix now in the design, and the test or run that covers it. Where the covering run has not been made yet, the table says so, and a row or part that is not met stands in ``signoff/pending``. The figures of the rows named here are in ``doc/datasheet.md``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A pfet_01v8 input pair has \|Vt\| of about 1.17 V at ss_cold, so at 1.62 V and +FS both tails fall into triode, steering doubles and HD3 reaches about -50 dB.
     - High
     - pfet_01v8_lvt pair with its n-wells on VDD, 1600/2 um, under 200/10 um pfet_01v8 tails.
     - ``benches/headroom.sp`` (``make headroom``) prints VSD - VDSsat of every tail and input device at -FS, -6 dBFS, 0, +6 dBFS and +FS (``doc/headroom.md``, and the ten crossings in ``doc/crossings.md``). The project row ``headroom_margin`` holds the smallest of them to at least 50 mV at every corner, and ``sndr`` at ss_cold covers the distortion.
   * - 2
     - A ring fed straight from an lvt pair's drain needs its drain below about 0.5 V at ff_hot and +FS, which two thresholds of ring cannot give.
     - High
     - Each drain feeds a mirror diode whose 1:1 sink starves the ring, which hangs from VDD. The mirror is native thick-oxide NMOS, since an nfet_01v8_lvt diode left too little at the crossings (case 16).
     - ``headroom_margin`` at every corner, where an input device's margin is its diode's, the headroom bench at the ten crossings (``doc/crossings.md``), ``supply_current`` at tt and ``input_noise`` at every corner.
   * - 3
     - The outer devices of a cascode stage set no current, so the drawn ring held no starving device.
     - Medium
     - The ring's starving device is the mirror sink, and the block ``ring`` holds mirror and seven stages.
     - The ring bench prints the sink current (``isink_ua``). LVS of the drawn ring in ``signoff/ring.toml`` holds the mirror, and the planted fault ``ring_feedback_wrong_phase`` must fail it.
   * - 4
     - The frequency plan was 3 to 5 times too low, so 6-bit counters wrapped.
     - High
     - 8-bit cycle counters, 16-bit test counters, CKx in the flow at the fastest overload frequency.
     - The ring bench prints ``f_over_mhz`` at 200 uA. The logic bench (``tests/logic``) runs a 250 MHz ring for 200 samples.
   * - 5
     - The combined count 14 c + p with a 6-bit c wrapped modulo 896 before it was differenced.
     - High
     - y = 14 (c[n] - c[n-1] mod 256) + (p[n] - p[n-1]), with a signed phase difference.
     - The logic bench checks every y against the ring model over 200 samples at 250 and 30 MHz.
   * - 6
     - INP drove the device that fed ring P, so OUT = P - N had the wrong sign.
     - High
     - Ring P is fed from the INN device's drain.
     - ``dc_levels`` (a level step that fails to rise is an error).
   * - 7
     - The main-function rows could not see a one-cycle slip of the coarse count or a dead ring.
     - High
     - ``levels.errors`` counts steps under 8 counts and samples more than 6 counts from their level's mean. The ramp's moving sum is K samples long, with K the least that lifts the mean step above 5 counts.
     - ``dc_levels`` and ``ramp_monotonic``. The logic bench plants a half-period count slip and a swap of sides and must fail. The planted fault ``tests/faults/count_one_edge_late.patch`` makes the alignment read one cycle high in three of the fourteen states and must fail ``dc_levels``; at tt it gave 11 errors (``signoff sim`` on a patched copy).
   * - 8
     - CI time missed 30 minutes, and single runs would pass the 30-minute run limit.
     - Medium
     - KLU for transients, the supply bench in one run a sample, 4 measured samples a level, the start-up bench bounded, faults on short benches.
     - Each channel bench prints ``ms_per_timepoint`` and ``cpu_s_per_sample``; the CPU minutes of a whole ``signoff run`` are recorded in ``doc/runtime.md``.
   * - 9
     - The current budget left out the level shifters at the ring rate and the logic.
     - Medium
     - Both lines are in the budget.
     - ``supply_current`` at tt, whose ``levels.idd_ua`` holds the analog part, level shifters included, and the logic's current (case 12).
   * - 10
     - A regular-threshold PMOS sampler input is off above about 0.30 V at 1.62 V, while adjacent phases cross mid-swing near VDD.
     - High
     - StrongARM inputs are nfet_01v8_lvt and the level shifter's inputs pfet_01v8_lvt, both suited to phases that swing below VDD.
     - The ring bench with its samplers at every corner, and ``benches/sampler.sp`` at the corners with Vring of 0.5 and 1.0 V.
   * - 11
     - The count reaches the logic through the level shifter, the CKx tree and the counter flops, while the SAFFs sample the phases directly. Alignment tolerates about a quarter ring period each way, 1.14 ns late or 0.86 ns early at 250 MHz. No bench sees the routed delay, and the flow's slack rows time each clock alone.
     - High
     - The alignment budget is written into ``rtl/trovco_ring_count.sv`` and ``doc/logic.md``, and the logic bench shows that 1.1 ns late and 0.85 ns early pass while 1.2 ns and 0.9 ns fail.
     - The SDC constrains the CKx-to-capture paths with both clock latencies against that budget (``flow_setup_slack``, ``flow_hold_slack``), and the flow bench simulates the routed netlist with its slow and fast SDF at 80 MHz over all 14 phase states (``flow_gate_level``, ``doc/flow.md``). The levels bench runs the RTL, not the routed delays, because the cosimulation takes no SDF.
   * - 12
     - The supply-current row takes the analog current alone, while the counters share the supply and 20 uA for them is doubtful.
     - Medium
     - ``levels.idd_ua`` adds the synthesised logic's current at the ring rates of the same run. The counters' upper bits run on gated ring clocks and the ring clocks have no CTS tree (``doc/logic.md``).
     - ``supply_current`` at tt. ``doc/flow.md`` gives the routed netlist's current with its SPEF beside the synthesised one at the same ring rates.
   * - 13
     - The start-up bench stopped once both rings ran, before the bias was shown to settle, so a bias that stuck after the start-up leg let go would pass.
     - Medium
     - The bench runs to 14 us and reports the later of both rings running and both tail currents entering and staying within 3% of their operating-point value. It fails if either never happens.
     - ``startup`` at every corner, with ``scripts/settle.tcl`` and its tests.
   * - 14
     - The ring's share of the input noise was a typed 4 uVrms with no simulation behind it, so the stretch row judged a guess.
     - Medium
     - The noise bench now estimates the ring's phase noise at each corner from an impulse-sensitivity run of the extracted ring and each device's ``.noise`` density, and refers it to the input through the channel's measured frequency gain (``doc/ring.md``).
     - ``input_noise_with_ring`` at every corner (``benches/noise.tcl``), with ``scripts/isf.tcl``, ``scripts/spectrum.tcl`` and their tests.
   * - 15
     - Near the bottom crossing at ss_cold both sampler inputs sit near VDD - Vring, where the NMOS input pair is almost off, so a bit was decided as if sampled late (1 error in 56 bits at 49 MHz, 1 V phases, 1.1-stage edges).
     - Medium
     - A PMOS input pair in parallel with the NMOS pair decides the bottom crossings (``doc/readout.md``).
     - The project row ``sampler_code`` at every corner, the sweep over every rate the drawn ring reaches and the ten crossings in ``doc/readout.md``. A 44 mV decision band that the offset bench once showed near the bottom crossing at ss_cold came from its 200 ps time step (``doc/failures/saff-bottom-band.md``).
   * - 16
     - The headroom table covered tt, ss_cold, ff_hot and ff_hot at 1.62 V only. At the crossing fs_hot (fs, 125 C, 1.62 V) the lvt mirror diode's VGS of 0.54 V put the INN device 36 mV into triode at +FS.
     - High
     - The ring mirror is a native thick-oxide NMOS pair, whose diode sits near 0.35 V (``doc/failures/gm-bottom-margin-fs-hot.md``).
     - ``make crossings`` (``doc/crossings.md``), which runs headroom, ring, sampler, start-up and noise at ten crossings.
   * - 17
     - The whole-channel decks locked the two rings through the simulator's time grid, so 0.1% and 0.5% of full scale read 1 and 17 counts over 36 samples instead of 4.4 and 22.2, hiding offsets, mismatch and small inputs.
     - High
     - The small-input decks and the zero-input runs of the supply bench take steps of at most 0.2 ns at the default ``reltol``, with ``xtrtol=7`` where bridges force trtol (``doc/failures/rings-locked-by-the-simulator.md``). Decks whose figures do not hang on the rings' relative phase take the loosest steps that keep those figures within a tenth of their row's margin.
     - The project rows ``small_input`` (0.1% and 0.5%, every corner) and ``small_input_mismatch`` (zero input, two mismatch samples, every corner), which compare the rings' frequency difference inside the channel deck with a converged reference run (case 20).
   * - 18
     - A levels run whose sample clock had 1 ns edges through 2 kOhm stopped with a time reversal in the Icarus shim, because d_cosim cut an analog step back to the logic's time and a rejected step then fed the logic an event from its past.
     - Medium
     - The d_cosim output delay is 1 ns, so the logic's outputs land inside the step that ngspice is taking (``doc/failures/cosim-time-reversal.md``).
     - The project row ``dc_levels_slow_clock``, two levels of three samples at tt on the short deck ``benches/slowclock.sp`` with 1 ns clock edges through 2 kOhm.
   * - 19
     - The two-core sign-off could not be reached with the levers first planned. The 0.2 ns steps fix the time points, so only the cost of a point can fall, and the samplers take three quarters of it. Four whole-channel benches within 65 CPU minutes would need samplers of at most 10 devices, the supply bench already held its samplers as their 9 input devices, and the model's ring-noise share took 2.5 minutes a run. The levers summed to about 220 CPU minutes, about 110 minutes on 2 cores.
     - High
     - A sampler of 27 devices (a 21-device first cut remembered its last input), timed on a slice of the channel deck before the benches changed (``doc/failures/ci-cpu-time.md``). The levels, agreement and ramp decks take 0.4 ns steps, where every figure stays within a tenth of its row's margin of the 0.2 ns run, and only the small-input decks keep 0.2 ns. The supply bench keeps its idle samplers and reads 8 periods from 0.15 us, the simulated ring joins each mirror device's fingers (``make extract``), and the model's ring-noise share takes a coarser pulse grid. The aim is 120 CPU minutes for a whole ``.ci/run``, 150 with the next two modes.
     - The CPU minutes of a whole clean-clone ``.ci/run``, measured around the run, with each bench's share in ``doc/runtime.md``. Until the aim is met, ``ci_cpu_time`` stays in ``signoff/pending``.
   * - 20
     - A small-input reference of the rings alone draws other mismatch values than the channel deck, because a sample draws by device order, and it leaves out the transconductor, whose offset sets most of the zero-input difference (1 mV is 80.7 kHz, 19.9 counts over 36 samples). One supply sample at tt rests 54 kHz apart, 13.3 counts, so a correct circuit would fail the 2-count tolerance.
     - High
     - The reference is the channel netlist without its logic, in the same instance order, at converged tolerances, and both runs are read from interpolated crossings over the same three sample periods (``benches/smallinput.tcl``).
     - ``small_input_mismatch`` at every corner with two samples, and ``small_input`` at every corner, with ``scripts/drift.tcl`` and ``tests/scripts/drift.test``.
   * - 21
     - The supply row is judged with the samplers held in reset, where each shows the rings only its input devices. A clocked sampler kicks its phases once a sample by an amount that scales with VDD, which the row cannot see.
     - Medium
     - The idle view stays, because clocking the samplers would cost the supply bench its whole saving. The row's figure is compared once with clocked samplers.
     - One run of the supply bench with clocked samplers at tt on two mismatch samples against the row's own run (``doc/readout.md``): shift_pct 0.0050% and 0.0133% clocked against 0.0037% and 0.0202% held in reset, a hundredth of the row's margin apart.
   * - 22
     - The model's third harmonic is the sum of the pair's compression and the ring's bend, which partly cancel. The ring points scattered by 7 to 13 kHz about their fit, so the printed SNDR was good to about 6 dB.
     - Medium
     - Each ring point is its own run from the operating point at 0.1 ns steps, read over four sample periods (``doc/failures/model-ring-points.md``). A converged DC sweep of transconductor and rings on transistors gives the static third harmonic at -6 dBFS, which the model's THD must match within 3 dB at every corner.
     - ``make linearity`` at tt, ss_cold and ff_hot against the model's THD, recorded in ``doc/model.md``, and ``sndr`` at every corner.
   * - 23
     - Three readers of ngspice logs kept three rules, so ``timestep too small`` voided a supply run but not a noise, model or agreement run, which could then print figures from a run that ngspice gave up on. The levels bench also stopped at any fs or sf corner, because the logic's power had no Liberty for a mixed process.
     - High
     - One reader with one rule, ``figures::voiding_line`` in ``scripts/figures.tcl`` (``doc/failures/log-readers-three-rules.md``), and the nearest Liberty for fs and sf corners in ``scripts/logicpower.tcl`` (``doc/failures/logic-liberty-mixed-process.md``).
     - ``tests/scripts/figures.test`` and ``tests/scripts/logicpower.test`` (``make test``), and the levels runs at the ten crossings, which finished at every sf and fs crossing (``doc/crossings.md``).
   * - 24
     - On a busy machine the testmode deck passed its time limit at two corners and the clean-clone run failed. A bench's ``minutes`` is wall time, and the same deck runs several times slower when the machine is loaded.
     - Medium
     - Every bench's ``minutes`` is at least eight times a quiet run, and the CPU cost itself is kept down (``doc/runtime.md``).
     - The whole ``signoff run`` of both configurations, where a time-out fails its row.
   * - 25
     - The budgets of the second mode were short. ring_ff holds 112 stage devices a ring instead of 28, so a channel deck's devices other than the samplers go from 238 to 406 and a point costs about 1.4 times as much, and the mode's rows came to about 28.5 CPU minutes against the 25 planned.
     - Medium
     - The mode runs only its shortest rows in CI (five DC levels and supply current at tt, start-up at every corner, and the drawn ring alone), with the levels at ss_cold and ff_hot and the supply shift as ``make ff-records``. The start-up deck of both modes ends at 11 us. The drawn ring_ff's couplings under 1 fF go to ground (``scripts/fingers.tcl -lump``), which cut a ring run's CPU by 31% and moved its frequency by 0.4%, and the floorplan of ``doc/failures/ring-ff-wiring.md`` took a phase net's wiring from 77 to 23 fF. The first full runs of the mode's decks on the first drawing took 13 CPU minutes for the levels and 10 for three start-ups.
     - The CPU minutes of the mode's CI rows and of the whole clean-clone ``.ci/run`` in ``doc/runtime.md``.
   * - 26
     - A symmetric supply ramp seeds the differential mode of ring_ff only through the asymmetry of its two sides, and a common mode can grow as well, so the mode could start late or run with both sides in phase, where its samplers would read nothing.
     - Medium
     - Start-up is a row of the mode at every corner, judged on the difference of the two sides of each ring's stage 0, so a ring running in its common mode does not count as running.
     - ``startup`` of ``signoff/trovco_ff.toml`` at tt, ss_cold and ff_hot (2.23, 3.62 and 3.73 us, the rings running differentially by 1.95 us), and the same bench at the ten crossings (at most 6.21 us, ``doc/crossings.md``). The ring bench prints the common-mode swing of stage 0 beside its differential swing (``doc/ring_ff.md``).
