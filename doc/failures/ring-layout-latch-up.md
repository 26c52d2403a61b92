# Ring layout beyond the latch-up distance

The first drawn ring had taps only in the mirror's guard ring, on the VDD rail above the P row and on the guard ring side under the N row. It was LVS clean, but Magic's full rules in `signoff run signoff/ring.toml --only drawn` found 223 places where n-diffusion was more than 15 um from a p-tap (LU.2) and 28 where p-diffusion was more than 15 um from an n-tap (LU.3). The cause was the size of the devices. A mirror row is 228 um long, so its middle fingers were over 100 um from the ring's sides, and the 25 um stage fingers had their far ends 26 um from the only tap of their row. We added an li p-tap between neighbouring mirror rows and a tap column between neighbouring stages in both rows, which cleared every LU error. The mirror grew from 12 to 13 um a row for the taps.

The mirror has since moved to 8 rows of 20 um fingers, with the same li tap between neighbouring rows, so the middle of every finger is 10 um from a tap.
