# Real-number model

A spectrum of the channel needs 131072 samples, 64 ms of channel time, and the whole channel on transistors costs about half a CPU minute a sample. So the SNDR rows are judged on a real-number SystemVerilog model, `model/trovco_model.sv`, whose curves come from short block simulations at the same corner and which drives the project's own logic (`rtl/trovco_logic.sv`, unchanged). The model replaces the four analog blocks and nothing else: its outputs are the two SAFF words DP and DN and the two ring clocks CKP and CKN, exactly the ports that the logic takes from the channel.

## Equations

The differential input v = INP - INN and an input-referred noise n set the drain current that each ring's mirror takes, and that current sets the ring's frequency:

    I_P = G_P(v + n)    I_N = G_N(v + n)    f_P = F(I_P)    f_N = F(I_N)

G_P and G_N are the DC transfer of the transconductor into the two mirror diodes, with straight lines between the points of a 1 mV sweep. Ring P takes the INN device's drain, so I_P rises with v and OUT = P - N follows INP - INN. F is a least-squares polynomial of degree 4 in the current, fitted to seven ring points, and the model stops if a current leaves the range of the points. Straight lines between the ring points would put a kink at each point and turn the slight bend of F into harmonics of their own.

Each ring's phase, in cycles, is integrated exactly between input steps of a quarter sample period (122 ns):

    phi(t) = phi(t_k) + f_k (t - t_k)

The input and the noise are held over a step, and the input is taken at the middle of the step. CKx is high while the fractional part of phi is below one half, so its rising edge is the D0 rising edge. At each CLKS rising edge the phase state s = floor(14 frac(phi)) is turned into the Johnson word of `doc/logic.md` (s + 1 ones from J0 up for s below 7, else 13 - s ones from J6 down) and the odd bits are inverted, which gives the SAFF word. The word appears 2 ns after the edge and holds until the next one.

The noise is white. Its one-sided density is S = (e_gm^2 + e_ring^2) / 19980 Hz, where e_gm is the transconductor's input-referred noise over 20 Hz to 20 kHz from `.noise` and e_ring the rings' phase-noise estimate referred to the input. Both rings see the same sample, drawn once a step from `$dist_normal` with a fixed seed and a standard deviation of sqrt(S / (2 h)) for a step h. e_ring already counts both rings as uncorrelated, so putting it at the input gives the same noise power in OUT to first order. The flicker part of both figures is spread as white noise over the band, which keeps the band's noise power and so the SNR.

## Parameters

The command bench `model` (`benches/model.tcl`) makes every parameter at its corner through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, writes them to `model_params.txt` in its run folder, builds the model with the logic into a binary with Verilator (`--binary --timing`, one build job, no `-march=native`) and runs it. The block curves are made in `model/curves.tcl`, which the agreement bench uses too.

| Parameter | Deck | How |
|---|---|---|
| G_P, G_N | `benches/model_gm.sp` | bias, input switches, transconductor and both `ring_mirror`s, 1 kOhm on each input, DC sweep of the differential input from -0.3 to 0.3 V in 1 mV steps |
| e_gm | `benches/model_gm.sp` | `.noise` of the same circuit from 20 Hz to 20 kHz, on the default solver because KLU breaks `.noise` |
| F | `benches/model_ring.sp` | the extracted `ring` with its readout and a clocked CLKS, fed from an ideal current at seven evenly spaced points from the lowest to the highest current of either side over the input range |
| Ring voltage | `benches/model_ring.sp` | VDD less the mean of the ring's bottom rail over each point's window, taken between the points at the rest current |
| e_ring | `scripts/ringnoise.tcl` | the impulse-sensitivity estimate of the noise bench at the rest current, on a coarser pulse grid (48 points a cycle, every 12th pulsed, one either side of each PH0 edge), referred to the input through the slope of F at the rest current and the differential gain of G |
| Rest frequencies | | F at G_P(0) and G_N(0) |

The mirror sinks' drains are held at VDD less the ring's own voltage at the rest current, 1.00 V at tt and 1.02 V at ss_cold. The diode currents that G takes do not depend on where the sinks' drains sit, so a first sweep with them at mid-supply places the ring points, and the final sweep and `.noise` run with the ring's voltage. The bench stops if the two sweeps differ by more than 1 nA anywhere, which would mean that a sink had left saturation. The noise bench holds its rails the same way, with the ring's voltage from its own two ring runs at the rest current.

The input range is 1.2 times the tone's amplitude (plus and minus 120 mV) in the `model` bench, so the fit spends its terms on the currents that the tone reaches, and full scale in the `agreement` bench. Each ring point is its own transient from the operating point, on the trapezoidal rule with steps of at most 0.1 ns. The ring settles within 0.25 us of its start, and its frequency is read over four sample periods from 0.3 us, as the phase advance over that window divided by its length, with the phase interpolated between the rising zero crossings of PH0 - PH1 (`sndr::mean_frequency`). Over whole sample periods the samplers' changing load averages out, and over four of them the kick that the samplers give the ring at a moving phase averages down too. Shorter windows, coarser steps, gear and a staircase of currents in one run were all tried and dropped (`doc/failures/model-ring-points.md`). Both rings use the one ring table, so the model has no mismatch between the sides, and the noise figures are estimates for the reasons given in `doc/ring.md`.

The Verilator build gives exactly the Icarus results. On the parameter file of a tt run of 2026-12-23, both wrote the same 131072 samples (`cmp` of the two output files), and the run took 8.5 CPU seconds in Verilator against 77 in Icarus, with about 13 CPU seconds to build.

## SNDR

The bench runs a -6 dBFS tone (100 mV peak differential) at 1 kHz, which falls on bin 64 of 131072 samples at 2.048 MHz, so the record is coherent and needs no window. It drops the first 8 valid samples and takes OUT in the middle of each CLKS period. `scripts/sndr.tcl` takes the FFT with tcllib's `math::fourier` and sums the one-sided bin powers from 31.25 Hz (bin 2) to 20 kHz (bin 1280), both included. Harmonics 2 to 9 are the distortion, and every other bin in the band but the tone's own is noise.

| Figure | Meaning |
|---|---|
| `sndr_db`, `snr_db`, `thd_db` | tone against noise and distortion, noise alone, and harmonics 2 to 9 against the tone |
| `gain_counts_per_mv` | tone amplitude in counts a sample over 100 mV |
| `offset_counts` | mean of OUT |
| `static_thd_db` | THD of the model's own static curve F(G_P(v)) - F(G_N(v)) for the same tone, without noise or sampling |
| `rest_p_mhz`, `rest_n_mhz` | F at zero input, each side |
| `rest_current_ua` | mirror current at zero input |
| `ring_low_ua`, `ring_high_ua` | range of the ring points |
| `ring_slope_khz_per_ua` | slope of F at the rest current |
| `fit_residual_khz`, `fit_rms_khz` | worst and rms distance of the ring points from the fitted F |
| `vring_v` | ring voltage at the rest current, where the sinks' drains are held |
| `irn_uvrms`, `ring_uvrms`, `noise_uvrms` | e_gm, e_ring and the total that the model uses |
| `cpu_s` | CPU seconds of the bench and every simulation it ran |

## Linearity on transistors

The model's THD is the sum of the pair's compression and the bend of F, and the two partly cancel, so it is only as good as the ring points. `make linearity` checks it against the transistors. The print-only bench `linearity` (`benches/linearity.tcl`, in `benches/linearity.toml`, which includes `signoff/trovco.toml`) runs the channel netlist without its logic (`benches/linearity.sp`: bias, switches, transconductor, both extracted rings and both readouts with a clocked CLKS, 1 kOhm on each input) at nine differential inputs from -200 to 200 mV in 50 mV steps at 0.3 V common mode. Each input is its own transient from the operating point on the trapezoidal rule with steps of at most 0.1 ns, and each ring's frequency is read over four sample periods from 0.4 us from the interpolated zero crossings of PH0 - PH1. A least-squares polynomial of degree 5 through the nine frequency differences fP - fN is the static curve, and the harmonics of a 100 mV peak tone through it give `hd3_db` and `thd_db` (harmonics 2 to 9, as in the model). The bench also prints each level's frequencies, the gain at zero, and the fit's rms and worst residual.

`scripts/linearity_sweep.tcl` runs that bench and the `model` bench at each corner of `LINEARITY_CORNERS` (tt, ss_cold and ff_hot by default) through `signoff sim`, two runs at a time, with the output under `build/linearity/`. It prints one table row a corner and fails if the model's THD and the sweep's differ by more than 3 dB at any corner. The bench `linearity_fine` of the same configuration runs the sweep at 0.05 ns steps, to show that 0.1 ns has converged. It costs about 30 CPU minutes at a corner and has not been run yet. What stands for it is a single ring at tt, which at 0.1 ns read 1 kHz above a run at 0.05 ns and held its frequency over four sample periods within 0.3 kHz, and the sweep's own fit, whose residuals stay near 0.1 kHz.

## Results

The figures below come from one `make linearity` on 2026-12-23 (09:56 to 10:33 UTC, two runs at a time on a machine running other simulations), on commit 9c76d65's circuit, with the ring extracted from its layout (capacitance only, fingers joined) and every other block from its schematic. It took 56.3 CPU minutes and 37.1 minutes of wall time.

| Corner | Model SNDR (dB) | Model SNR (dB) | Model THD (dB) | Sweep THD (dB) | Model less sweep (dB) | Model ring fit, rms and worst (kHz) | Sweep fit, rms and worst (kHz) | CPU, model and sweep (min) |
|---|---|---|---|---|---|---|---|---|
| tt | 73.72 | 79.84 | -74.94 | -75.59 | 0.65 | 0.124, 0.222 | 0.112, 0.178 | 4.9, 14.4 |
| ss_cold | 76.59 | 80.11 | -79.15 | -80.25 | 1.10 | 0.076, 0.136 | 0.307, 0.453 | 5.0, 13.8 |
| ff_hot | 72.62 | 78.51 | -73.91 | -73.71 | -0.20 | 0.036, 0.064 | 0.076, 0.120 | 5.0, 13.3 |

The model's THD and the sweep's agree within 1.10 dB at every corner, against the 3 dB allowed. A first `make linearity` earlier the same day, whose sweep and model halves ran on two cuts of the sampler, agreed within 1.75 dB.

The sweep's HD3 equals its THD to within 0.001 dB at every corner, because the even harmonics cancel between the two identical sides. The model's own static curve gives THD within 0.04 dB of its spectrum (`static_thd_db` -74.93, -79.13 and -73.95 dB), so the model adds no distortion of its own and any difference lies in its curves. The model and the sweep agree within 1.75 dB, against 3 dB allowed. The sndr row (at least 56 dB) is met at all three corners and the stretch row (66 dB at tt) at tt.

| Figure of the `model` bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| `gain_counts_per_mv` | 0.5642 | 0.5998 | 0.4684 |
| `rest_p_mhz`, `rest_n_mhz` | 43.212 | 33.866 | 53.437 |
| `rest_current_ua` | 99.24 | 70.66 | 146.64 |
| `ring_low_ua` to `ring_high_ua` | 82.4 to 116.0 | 55.7 to 85.6 | 127.8 to 165.5 |
| `ring_slope_khz_per_ua` | 290.9 | 346.3 | 215.9 |
| `vring_v` | 1.0017 | 1.0158 | 1.0568 |
| `irn_uvrms` | 6.17 | 6.17 | 6.18 |
| `ring_uvrms` (estimate) | 2.24 | 1.79 | 4.04 |
| `noise_uvrms` | 6.56 | 6.43 | 7.38 |

The bench costs about 5 CPU minutes a run, about twice the 2.5 minutes aimed at, so its six runs in a whole sign-off take about 30. Of a run at tt, the seven ring points take 235 s, the phase-noise estimate 55 s, the Verilator build 10 s, and the model run, the two DC sweeps and the FFT a few seconds each. The ring points are what the accuracy costs, since each needs its own start from the operating point, four sample periods and 0.1 ns steps (`doc/failures/model-ring-points.md`).

Before these changes the model's THD read -75.9 dB at tt with ring points over one sample period (`signoff sim signoff/trovco.toml model --corner tt`, 2026-12-23, on the sampler of the commit before, 5.4 CPU minutes), and points read on gear in one staircase run read -90.9 dB, 15.5 dB off the sweep. With the present points the model lands within 1.75 dB of it.

### Coarser pulse grid for the ring noise

The ring-noise share now uses a pulse grid of 48 points a cycle with every 12th pulsed (32 pulses), against the noise bench's 96 points with every 16th (38 pulses). On the same ring at tt (99.24 uA, 43.18 MHz, 2026-12-23) the estimate read 2.43 uVrms in 60 CPU seconds against 2.10 uVrms in 91. Put into the model with the same curves and seed, the two gave SNDR 79.25 and 79.35 dB, a difference of 0.10 dB. The noise bench keeps its own grid, and with its rails at the ring's voltage it read `irn_uvrms` 6.1688, `vring_v` 1.0016, `ring_uvrms` 2.1406 and `irn_total_uvrms` 6.5296 at tt (`signoff sim signoff/trovco.toml noise --corner tt`, 2026-12-23, 1.5 CPU minutes), against 6.17 and 6.52 in the CI run of 2026-12-23, whose rails sat at VDD - 0.8 V.

## SNDR against input level

`make sndr-levels` runs the same bench with `-levels -80,-60,-40,-20,-10,-6,-3,-1,0` as the print-only bench `model_levels` of `model/levels.toml`, which includes `signoff/trovco.toml` and adds that one bench with a 60-minute limit. `scripts/sndr_levels.tcl` runs it through `signoff sim` at each corner of `SNDR_CORNERS` in turn (tt, ss_cold, ff_hot by default) with its output under `build/sndr_levels/`, and prints each corner's table. The bench makes one set of block curves for the largest level and then runs the model once a level from those curves, with the same seed, record and band as the `model` bench. Without `-levels` the bench is unchanged.

A level of L dBFS is a tone of 200 mV x 10^(L/20) peak. The sweep's -6 dBFS tone is therefore 100.2 mV, while the `model` bench's own tone is exactly half full scale (100 mV, -6.02 dBFS). The ring points of the sweep span 1.2 times full scale (plus and minus 240 mV), twice the span of the `model` bench, so the fit and with it the third harmonic at -6 dBFS can differ slightly from that bench's run.

The bench writes `levels.txt` in its run folder, one row a level, and prints it with the peak SNDR and the dynamic range under it.

| Column | Meaning |
|---|---|
| `level_dbfs` | tone level against a 200 mV peak tone |
| `sndr_db`, `snr_db`, `thd_db` | as in the `model` bench |
| `gain_counts_per_mv` | tone amplitude in counts a sample over the tone's peak in mV |

The dynamic range is the level at which SNDR falls to 0 dB, found on a least-squares line through the levels at or below -40 dBFS (`sndr::dynamic_range`). Down there the noise sets SNDR, so the sweep needs two levels at or below -40 dBFS and a line that rises by 0.5 to 1.5 dB a dB, and the bench fails otherwise. Below about -40 dBFS the harmonics lie under the noise, so THD there measures the noise in the harmonics' bins. `make datasheet-plots` draws `doc/sndr_levels.png` from the tables of the last sweep, and fails if a corner's table is missing or its levels differ from those of tt.

The figures below come from the bench as it was before the ring points moved to four sample periods and the model to Verilator, and have not been run again. Then a sweep cost about 5.5 CPU minutes of block curves and 1.5 CPU minutes a level for the model in Icarus and its FFT at each corner. The runs of 2026-12-22 and 23 took 54 CPU minutes for the three corners, from `/usr/bin/time` around `make sndr-levels SNDR_CORNERS=CORNER`, two corners at a time on a machine running other simulations.

| Corner | CPU | Wall |
|---|---|---|
| tt | 18.8 min | 19.6 min |
| ss_cold | 17.0 min | 17.7 min |
| ff_hot | 18.4 min | 18.4 min |

SNDR follows the level with a slope of 0.97 to 0.99 dB a dB up to -20 dBFS, where the noise still sets it. It peaks at -10 dBFS, and above that the third harmonic grows by about 2 dB a dB against the tone and sets SNDR. The ss_cold point at -60 dBFS lies 3 dB below the line through its neighbours. It has nearly three times their noise power between 10 and 20 kHz, where the shaped quantisation noise rises, and about a third more below 10 kHz. Its cause has not been looked into further. The figures are in `doc/datasheet.md`.

## Agreement with the transistors

The `agreement` bench (`benches/agreement.tcl`) runs the levels deck (`benches/levels.sp`, the whole channel with its logic at -0.8, -0.4, 0, 0.4 and 0.8 of full scale, trapezoidal, default reltol, 0.4 ns steps and `xtrtol=7`) with this run's kit and cells, and reads the mean count a sample at each level as the levels bench does. It then builds the model from the same corner's curves as the `model` bench does (ring points over four sample periods, the sinks' drains at the ring's own voltage) and runs it at the same five levels. `error_pct` is the largest difference of the means over the full-scale count, and the datasheet gives it at every corner from the sign-off run.

## Planted fault

`tests/faults/gm_tail_width.patch` gives the INN side's tail MTN a width of 20 um in place of 200 um, so the two sides rest far apart and the even harmonics stop cancelling. It is applied to a copy of the tree and the netlists are rebuilt with `make netlists`. On the present model bench, `signoff sim signoff/trovco.toml model --corner tt,ss_cold,ff_hot` on a clone with the patch applied (2026-12-23) read SNDR 44.1, 37.3 and 53.4 dB and THD -44.2, -37.3 and -54.6 dB, under the 56 dB of the row at every corner. One of its ring points ran at 14.5 uA, where the ring's period (95 ns) was longer than the margin after the window, and the bench first stopped there without a figure; it now runs such a point again for two more periods.

Two other slips were run first and dropped. A degeneration resistor of 2.05 um in place of 20.5 um (0.5 kOhm) read 49.4 and 40.8 dB at tt and ss_cold but 69.7 dB at ff_hot, where the pair runs with more overdrive. An INN device of L = 20 um in place of 2 um read 70.1 dB at ss_cold and 54.7 dB at ff_hot, because there the even harmonics of the two sides still nearly cancel.

## Limits of the model

The model has no mismatch, because both sides use the one ring table and the DC sweep has none. It leaves out the samplers' aperture, offset and kickback, the level shifter's delay (within the alignment budget of `doc/logic.md`), the supply and the input's source impedance above 1 kOhm. The sinks' drains are held at the ring's voltage at the rest current in the DC sweep and `.noise`, so the sinks' noise and output resistance away from rest are those of the rest point. The diode current that the ring points take does not depend on them. Its noise is white, with the band power of the flicker and thermal noise together.
