# Supply bench: full-scale window too short at ss_cold

In the clean-clone `signoff run` of 2026-12-22 (2810 s wall, stopped by the failure), all eight mismatch samples of `supply_sensitivity` at ss_cold gave no value: `meas tran tp_neg ... rise=21` found nothing. At -FS the slower ring runs near 26 MHz at ss_cold, so its 20 periods after the 0.4 us settling take about 0.78 us and end after the transient's 1.1 us stop. tt and ff_hot passed because their slow ring is faster.

Fix: the two full-scale transients (gear, 1 ns steps) now run to 1.4 us, which leaves room for 20 periods down to about 20 MHz. The zero-input runs keep their 1.1 us at 0.2 ns steps, since their rings run at f0 (43 MHz at ss_cold). After the fix `signoff sim signoff/trovco.toml supply --corner ss_cold --samples 2` (2026-12-22) gave shift_pct 0.030% and 0.008%, deviation 17.2 to 17.3 MHz, offset -0.20 and -0.41 count a sample, side gains 58.8 to 59.3 counts, 3.0 CPU minutes a sample.

## The same fault at the shorter windows

When the windows were cut to eight periods from 0.15 us, the full-scale transients ended at 0.5 us. In the clean-clone run of 2026-12-23 on commit 9c76d65, mismatch sample 5 at ss_cold gave no value: at +FS the fast ring's eight periods took 189 ns, but the slow ring's ninth crossing came after 0.5 us (`meas tran tn_pos ... rise=9` failed). Eight periods of a 26 MHz ring take 0.31 us, and the first crossing after 0.15 us can come one period late, so 0.5 us left no room. The full-scale transients now run to 0.65 us, which leaves room down to about 16 MHz. They run on gear at 1 ns steps, so the longer stop costs little.
