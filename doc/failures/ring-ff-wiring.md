# Wiring of the drawn feed-forward ring

The first drawing of ring_ff (`layout/ring_ff.tcl` of commit e9748b9) passed DRC and LVS but ran at 34.9 MHz at tt, against 54.3 MHz as a schematic and 43.4 MHz for the drawn single-ended cascode ring. Its stages stood in the order 0..6, and between the PMOS and NMOS rows ran a channel of 141 m3 tracks: one full-width track for each of the 70 nets with a VSS shield on either side. Every internal net therefore crossed the whole 91 um channel and ran 122 um along it, and every phase net crossed it three times (the drains' m2 column and the two inner gates' m1 columns). Each phase net carried 77 fF of wiring and each internal net 47 fF, against 37.5 fF a phase in the single-ended ring.

## Attempts

Every row below was made with `make -B build/layout/ring_ff.mag` and `signoff run signoff/ring_ff.toml -j 2`, and every one ended SIGNOFF PASS with the planted fault caught. The wiring of a net is the sum of every capacitor on it in the extracted netlist of that run (device gate and junction capacitance is in the device models and not counted here). The columns give the mean over both sides of the seven stages, and "a phase" is the sum of a side's five nets (PH, MU, ML, AU, AL) with the lowest and highest of the 14.

| Attempt | Change | PH | MU | ML | AU | AL | A phase (min to max) | f0 at tt |
|---|---|---|---|---|---|---|---|---|
| first | as above | 77.3 fF | 47.2 | 47.5 | 47.6 | 47.4 | 267 (267 to 268) fF | 34.9 MHz |
| 1 | stages in the folded order 0 6 1 5 2 4 3, each track only over the columns it joins, nets with separate columns sharing a lane (21 lanes a side), shields kept | 49.0 | 23.7 | 22.8 | 27.7 | 28.0 | 151 (126 to 166) | 40.0 |
| 2 | no shields at 0.65 um pitch, P nets in the lower half and N nets in the upper half in mirror order about one VSS shield | 36.4 | 17.7 | 18.1 | 22.8 | 23.0 | 118 (93 to 136) | 43.0 |
| 3 | rows 8.5 um apart, the channel centred on them and running over them in m3 | 29.3 | 17.6 | 17.8 | 21.5 | 21.5 | 108 (85 to 125) | 44.5 |
| 4 | 1.0 um track pitch | 26.8 | 17.8 | 17.1 | 18.9 | 18.9 | 100 (84 to 112) | 45.0 |
| 5 | lanes stacked so that neighbouring lanes swing nearly together | 25.8 | 15.9 | 15.9 | 19.2 | 19.1 | 96 (78 to 116) | 45.3 |
| 6 | columns 16.75 um wide instead of 17.5 | 25.4 | 15.6 | 15.7 | 18.8 | 18.7 | 94 (77 to 114) | 45.5 |
| 7 | drains and internal nodes tapped at the rows' inner edges | 24.9 | 15.7 | 15.8 | 18.8 | 18.7 | 94 (77 to 114) | 45.6 |
| 8 (kept) | each track from its first tap to its last, the shorter of a P and N pair drawn as long as the other | 22.8 | 13.4 | 13.3 | 16.7 | 16.3 | 83 (65 to 104) | 46.2 |
| 9 (dropped) | 1.3 um track pitch | 22.5 | 14.1 | 13.9 | 16.5 | 16.1 | 83 (66 to 106) | 46.2 |

Attempt 9 gained 0.04 MHz for 3,000 um² more area, so the kept layout has the 1.0 um pitch of attempt 8.

The folded order matters less for the total than one would expect. Summed over all nets, every order of the seven stages spans the same 86 columns and needs 21 lanes, but the linear order gives the two wrap-around phases the full width while the folded one keeps every net within five columns. The large steps came from the channel's height, which every net crosses at least once: dropping the shields halved the tracks, and moving the rows together under the channel took the three crossings off each phase net.

Attempt 2 first put the P and N nets of a stage in different halves of the channel. In attempt 3 the two sides then differed by up to 12% on one net (AU of the P side against AU of the N side), though each stage's sum stayed within 1%. The cause was the taps. A node of the PMOS row was tapped at the row's middle, 4.25 um above the rows' middle line, while the gate it drives was tapped 0.85 um below it, so a track below the rows (the P half) cost 6.8 um more m2 than its mirror above them. Tapping every drain and internal node on an m1 finger at the row's inner edge (attempt 7) brought both ends of every internal net within 0.65 um of mirror positions, and the largest difference fell to 6%. In the kept layout it is 7.3% on one net and 2.7% on a stage's sum (N6 against P6), since the P and N tracks of a pair now end at different columns' taps.

Stacking the lanes by phase (attempt 5) uses the ring's own timing. Stage k swings 180 + 180/7 degrees after stage k - 1, so a stage's own nets swing together, nets two stages apart nearly so, and nets of neighbouring stages against each other. The script stacks each next lane where its nets' phases are nearest to the last lane's over the columns they share.

## Result

The kept layout is 484.3 x 129.7 um (62,833 um², against 58,369 um² before, since the channel now reaches below the mirror's bottom edge).

| Corner | f0 | Vring | f0 at 200 uA |
|---|---|---|---|
| tt | 46.2 MHz | 0.930 V | 73.1 MHz |
| ss_cold | 45.9 MHz | 1.011 V | 75.1 MHz |
| ff_hot | 43.7 MHz | 0.872 V | 67.4 MHz |

These come from `signoff run signoff/ring_ff.toml -j 2` on the kept script, which took 1.7 CPU minutes. The extracted ring is now faster than the drawn single-ended ring (43.4 MHz at tt) but still 15% below its own schematic. The phase loads spread from 65 to 104 fF, because the stages at the ends of the folded order join the longest tracks (stages 0, 1 and 4 span five columns, stages 2 and 6 three).
