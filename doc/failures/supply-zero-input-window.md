# Supply bench: zero-input window too short at ss_cold

In the clean-clone `.ci/run` of 2026-12-22 (20:42 to 21:40 UTC), sample 5 of `supply_sensitivity` at ss_cold gave no value: `meas tran tp_low ... rise=17` found nothing. The zero-input transients had just been cut to 0.8 us, 16 periods after 0.3 us, on the strength of a check at tt, where the rings idle near 43 MHz at 1.62 V. At ss_cold and 1.62 V they idle near 34 MHz, so the 16 periods end at 0.79 us in most samples and after 0.8 us in sample 5.

Fix: the zero-input transients run to 1.0 us, which leaves room for 16 periods down to about 23 MHz. `signoff sim signoff/trovco.toml supply --corner ss_cold --samples 8` (2026-12-22) then gave a value in all eight samples, shift_pct 0.002% to 0.041%, at 2.2 CPU minutes a sample. The window of a deck must be sized at the slowest corner and supply, not at tt.
