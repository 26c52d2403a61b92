# Model THD set by the scatter of its ring points

The model's THD hangs on the cubic term of its ring curve F, and that term partly cancels the pair's own compression. The ring points were read over one sample period from 0.35 us, each from its own trapezoidal run at 0.2 ns steps, and they scattered by 7 to 13 kHz about their fit. The model's THD moved by up to 15 dB with the choice of points, so SNDR was good to about 6 dB.

## Cause

Two effects added up. The samplers kick the ring once a sample, at a ring phase that moves from sample to sample, so the mean frequency over one sample period depends on where the window falls. At 0.2 ns steps the trapezoidal rule also lets the ring's frequency creep up with time. A ring held at 99.24 uA at tt read these offsets from 43 MHz over windows starting every 0.25 us from 0.35 us to 3.35 us (2026-12-23, old sampler, one ring with its clocked readout):

| Setting | One sample period | Four sample periods | CPU a us |
|---|---|---|---|
| trapezoidal, 0.2 ns | 38.2 to 40.7 kHz | 38.5 to 39.2 kHz | 14 s |
| trapezoidal, 0.1 ns | 35.8 to 37.3 kHz | 36.1 to 36.4 kHz | 20 s |
| trapezoidal, 0.05 ns | 34.7 to 35.7 kHz | 34.9 to 35.2 kHz | 43 s |
| trapezoidal, 0.05 ns, `reltol=1e-4` | 34.7 to 35.7 kHz | 34.9 to 35.1 kHz | 41 s |
| gear, 0.2 ns | 9.3 to 10.2 kHz | 9.6 to 9.8 kHz | 11 s |

Two cheaper schemes were tried on the current sampler at tt and dropped, because the linearity sweep of `make linearity` showed them wrong:

1. All points in one run on gear at 0.2 ns, the current stepped up a staircase with 0.1 us between windows. The points fell 13 to 51 kHz below the sweep's ring curve, steeply with frequency, and the model read THD -90.9 dB against -75.4 dB from the sweep.
2. The same staircase on the trapezoidal rule at 0.1 ns. The first point, read after the start, lay 0.5 kHz above the sweep's curve, and every point after a step about 5 kHz below it. The ring remembers a current step for longer than 0.1 us, while a 1 kHz tone moves the current slowly, so the model needs the curve from the operating point.

## Fix

Each ring point is its own run from the operating point on the trapezoidal rule at 0.1 ns, read over four sample periods from 0.3 us (the frequency settles within 0.25 us of the start), as in the linearity sweep. Seven points span the input range, and the bench prints the rms and worst residual of the model's fit. `make linearity` compares the model's THD with the sweep's at tt, ss_cold and ff_hot (`doc/model.md`).

## A ring point slower than the margin

In the clean-clone run of commit 9c76d65 the planted fault `gm_tail_width` went uncaught. With the faulty tail one ring point sat at 14.5 uA, where the ring runs at 10.5 MHz. Its period of 95 ns was longer than the 60 ns that each ring point runs past its window, so no crossing followed the window, and the model bench stopped without a figure instead of printing a failing SNDR. `curves::ring_points` now runs such a point again, two of its own periods longer. On a copy with the fault applied the bench then read 44.1, 37.3 and 53.4 dB at tt, ss_cold and ff_hot, and the next clean-clone run caught the fault.
